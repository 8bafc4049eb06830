Doolatch sequencer testbench: the synthesised netlist with its estimated wire load, driven as the macro testbench drives it

* Two copies of the sequencer's transistor netlist, each net with the wire
* load of the fan-out model in rtl/sequencer.mk, take the macro testbench's
* stimulus. Copy A gets CLK through an sg13g2_buf_2, as in the macro
* testbench; copy B through an sg13g2_buf_4, whose faster edge reaches the
* registers earlier and so leaves the half-cycle input paths less time. Every
* other input of each copy has its own sg13g2_buf_2, and every output drives
* 20 fF. doolatch.post.seqwire steps the phase-table model with the inputs at
* each CLK pin edge and compares every output before the next edge.
.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include benches/stimulus/macro.inc
.option method=trap reltol=2e-3 klu

VVDDD VDDD 0 {vddd}

* copy A: the macro testbench's input buffers
.include benches/macro_inputs.inc

* copy B: CLK through an sg13g2_buf_4, the other inputs through buffers of its own
XBB_CLK B_CLK STIM_CLK VDDD 0 sg13g2_buf_4
XBB_RST_N B_RST_N STIM_RST_N VDDD 0 sg13g2_buf_2
XBB_CEN B_CEN STIM_CEN VDDD 0 sg13g2_buf_2
XBB_WEN B_WEN STIM_WEN VDDD 0 sg13g2_buf_2
XBB_SLEEP B_SLEEP STIM_SLEEP VDDD 0 sg13g2_buf_2
XBB_A0 B_A0 STIM_A0 VDDD 0 sg13g2_buf_2
XBB_A1 B_A1 STIM_A1 VDDD 0 sg13g2_buf_2
XBB_A2 B_A2 STIM_A2 VDDD 0 sg13g2_buf_2
XBB_A3 B_A3 STIM_A3 VDDD 0 sg13g2_buf_2
XBB_A4 B_A4 STIM_A4 VDDD 0 sg13g2_buf_2
XBB_A5 B_A5 STIM_A5 VDDD 0 sg13g2_buf_2
XBB_D0 B_D0 STIM_D0 VDDD 0 sg13g2_buf_2
XBB_D1 B_D1 STIM_D1 VDDD 0 sg13g2_buf_2
XBB_D2 B_D2 STIM_D2 VDDD 0 sg13g2_buf_2
XBB_D3 B_D3 STIM_D3 VDDD 0 sg13g2_buf_2

XSEQA CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1
+ EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N DATA0 DATA1 DATA2 DATA3 VDDD 0
+ doolatch_sequencer
XSEQB B_CLK B_RST_N B_CEN B_WEN B_SLEEP B_A0 B_A1 B_A2 B_A3 B_A4 B_A5 B_D0 B_D1 B_D2 B_D3 B_BUSY
+ B_ROW0 B_ROW1 B_ROW2 B_ROW3 B_WLEN B_EQ0 B_EQ1 B_EQ2 B_EQ3 B_CSEL0 B_CSEL1 B_CSEL2 B_CSEL3 B_WE
+ B_WA B_SAE B_SLEEP_N B_DATA0 B_DATA1 B_DATA2 B_DATA3 VDDD 0 doolatch_sequencer

* each output's load
CL_BUSY BUSY 0 20f
CL_ROW0 ROW0 0 20f
CL_ROW1 ROW1 0 20f
CL_ROW2 ROW2 0 20f
CL_ROW3 ROW3 0 20f
CL_WLEN WLEN 0 20f
CL_EQ0 EQ0 0 20f
CL_EQ1 EQ1 0 20f
CL_EQ2 EQ2 0 20f
CL_EQ3 EQ3 0 20f
CL_CSEL0 CSEL0 0 20f
CL_CSEL1 CSEL1 0 20f
CL_CSEL2 CSEL2 0 20f
CL_CSEL3 CSEL3 0 20f
CL_WE WE 0 20f
CL_WA WA 0 20f
CL_SAE SAE 0 20f
CL_SLEEP_N SLEEP_N 0 20f
CL_DATA0 DATA0 0 20f
CL_DATA1 DATA1 0 20f
CL_DATA2 DATA2 0 20f
CL_DATA3 DATA3 0 20f
CL_B_BUSY B_BUSY 0 20f
CL_B_ROW0 B_ROW0 0 20f
CL_B_ROW1 B_ROW1 0 20f
CL_B_ROW2 B_ROW2 0 20f
CL_B_ROW3 B_ROW3 0 20f
CL_B_WLEN B_WLEN 0 20f
CL_B_EQ0 B_EQ0 0 20f
CL_B_EQ1 B_EQ1 0 20f
CL_B_EQ2 B_EQ2 0 20f
CL_B_EQ3 B_EQ3 0 20f
CL_B_CSEL0 B_CSEL0 0 20f
CL_B_CSEL1 B_CSEL1 0 20f
CL_B_CSEL2 B_CSEL2 0 20f
CL_B_CSEL3 B_CSEL3 0 20f
CL_B_WE B_WE 0 20f
CL_B_WA B_WA 0 20f
CL_B_SAE B_SAE 0 20f
CL_B_SLEEP_N B_SLEEP_N 0 20f
CL_B_DATA0 B_DATA0 0 20f
CL_B_DATA1 B_DATA1 0 20f
CL_B_DATA2 B_DATA2 0 20f
CL_B_DATA3 B_DATA3 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(cen) v(wen) v(sleep) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0) v(d1) v(d2)
+ v(d3) v(busy) v(row0) v(row1) v(row2) v(row3) v(wlen) v(eq0) v(eq1) v(eq2) v(eq3) v(csel0)
+ v(csel1) v(csel2) v(csel3) v(we) v(wa) v(sae) v(sleep_n) v(data0) v(data1) v(data2) v(data3)
+ v(b_clk) v(b_rst_n) v(b_cen) v(b_wen) v(b_sleep) v(b_a0) v(b_a1) v(b_a2) v(b_a3) v(b_a4) v(b_a5)
+ v(b_d0) v(b_d1) v(b_d2) v(b_d3) v(b_busy) v(b_row0) v(b_row1) v(b_row2) v(b_row3) v(b_wlen)
+ v(b_eq0) v(b_eq1) v(b_eq2) v(b_eq3) v(b_csel0) v(b_csel1) v(b_csel2) v(b_csel3) v(b_we) v(b_wa)
+ v(b_sae) v(b_sleep_n) v(b_data0) v(b_data1) v(b_data2) v(b_data3)
run
wrdata seqwire.txt v(clk) v(rst_n) v(cen) v(wen) v(sleep) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(d0)
+ v(d1) v(d2) v(d3) v(busy) v(row0) v(row1) v(row2) v(row3) v(wlen) v(eq0) v(eq1) v(eq2) v(eq3)
+ v(csel0) v(csel1) v(csel2) v(csel3) v(we) v(wa) v(sae) v(sleep_n) v(data0) v(data1) v(data2)
+ v(data3) v(b_clk) v(b_rst_n) v(b_cen) v(b_wen) v(b_sleep) v(b_a0) v(b_a1) v(b_a2) v(b_a3) v(b_a4)
+ v(b_a5) v(b_d0) v(b_d1) v(b_d2) v(b_d3) v(b_busy) v(b_row0) v(b_row1) v(b_row2) v(b_row3)
+ v(b_wlen) v(b_eq0) v(b_eq1) v(b_eq2) v(b_eq3) v(b_csel0) v(b_csel1) v(b_csel2) v(b_csel3) v(b_we)
+ v(b_wa) v(b_sae) v(b_sleep_n) v(b_data0) v(b_data1) v(b_data2) v(b_data3)
.endc
.end
