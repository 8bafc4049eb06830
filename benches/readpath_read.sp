Doolatch readpath transistor read: one read of row 14, select 0 through the sequencer at transistor level

.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.include cells/doolatch_core.spice
.include cells/doolatch_macro.spice
.include benches/stimulus/array_ic_macro.inc
.include benches/stimulus/readpath.inc
* the same solver settings as the macro testbench, whose access time this read stands for
.option method=trap reltol=2e-3 klu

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
save v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
run
wrdata readpath_read.txt v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
.endc
.end
