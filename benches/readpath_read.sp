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
save v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
run
wrdata readpath_read.txt v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3)
.endc
.end
