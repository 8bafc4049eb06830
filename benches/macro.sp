Doolatch macro testbench: checkerboard and inverse on rows 0 and 15 across all selects, sequencer at transistor level

.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.include cells/doolatch_core.spice
.include cells/doolatch_macro.spice
.include benches/stimulus/array_ic_macro.inc
.include benches/stimulus/macro.inc
* KLU: the sparse solver's factor time dominated at ss_cold (note "Simulation time of the whole macro")
* Trapezoidal steps at reltol 2e-3 took a third less CPU than gear at 1e-3 on the whole deck at tt,
* and moved the access time by 8 ps at tt and 11 ps at ss_cold and the swing by 0.5 mV
* (note "Simulation time of the whole macro").
.option method=trap reltol=2e-3 klu

* supplies
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* inputs through the kit's buffers
.include benches/macro_inputs.inc

XDUT CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 BUSY VDDA VDDD 0 doolatch_macro

* output loads
.include benches/macro_loads.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(busy) v(q0) v(q1) v(q2) v(q3) i(vvdda)
+ v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
+ v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
+ v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
+ v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
+ v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
+ v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
+ v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
+ v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)
+ v(xdut.xcore.xdp0.dl) v(xdut.xcore.xdp0.dlb) v(xdut.xcore.xdp1.dl) v(xdut.xcore.xdp1.dlb)
+ v(xdut.xcore.xdp2.dl) v(xdut.xcore.xdp2.dlb) v(xdut.xcore.xdp3.dl) v(xdut.xcore.xdp3.dlb)
run
wrdata macro.txt v(clk) v(busy) v(q0) v(q1) v(q2) v(q3) i(vvdda)
+ v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3)
+ v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7)
+ v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11)
+ v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
+ v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3)
+ v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7)
+ v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11)
+ v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)
+ v(xdut.xcore.xdp0.dl) v(xdut.xcore.xdp0.dlb) v(xdut.xcore.xdp1.dl) v(xdut.xcore.xdp1.dlb)
+ v(xdut.xcore.xdp2.dl) v(xdut.xcore.xdp2.dlb) v(xdut.xcore.xdp3.dl) v(xdut.xcore.xdp3.dlb)
.endc
.end
