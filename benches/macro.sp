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
XBCLK CLK STIM_CLK VDDD 0 sg13g2_buf_2
XBRST RST_N STIM_RST_N VDDD 0 sg13g2_buf_2
XBCEN CEN STIM_CEN VDDD 0 sg13g2_buf_2
XBWEN WEN STIM_WEN VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP STIM_SLEEP VDDD 0 sg13g2_buf_2
XBA0 A0 STIM_A0 VDDD 0 sg13g2_buf_2
XBA1 A1 STIM_A1 VDDD 0 sg13g2_buf_2
XBA2 A2 STIM_A2 VDDD 0 sg13g2_buf_2
XBA3 A3 STIM_A3 VDDD 0 sg13g2_buf_2
XBA4 A4 STIM_A4 VDDD 0 sg13g2_buf_2
XBA5 A5 STIM_A5 VDDD 0 sg13g2_buf_2
XBD0 D0 STIM_D0 VDDD 0 sg13g2_buf_2
XBD1 D1 STIM_D1 VDDD 0 sg13g2_buf_2
XBD2 D2 STIM_D2 VDDD 0 sg13g2_buf_2
XBD3 D3 STIM_D3 VDDD 0 sg13g2_buf_2

XDUT CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 BUSY VDDA VDDD 0 doolatch_macro

* output loads
XLQ0 LQ0 Q0 VDDD 0 sg13g2_buf_1
XLQ1 LQ1 Q1 VDDD 0 sg13g2_buf_1
XLQ2 LQ2 Q2 VDDD 0 sg13g2_buf_1
XLQ3 LQ3 Q3 VDDD 0 sg13g2_buf_1
XLBUSY LBUSY BUSY VDDD 0 sg13g2_buf_1
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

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
