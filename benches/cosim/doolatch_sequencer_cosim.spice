* doolatch_sequencer_cosim
* The sequencer RTL in Icarus, behind the ports of the synthesised netlist.
* Inputs switch at half of vddd, and outputs leave the dac bridges at 0 and
* vddd with 50 ps edges, then pass a kit buffer on VDD (which the macro ties
* to VDDD). The RTL has no delays, so clock to output is the bridge edge and
* the buffer only, 0.2 to 0.4 ns shorter than the netlist's.
* The .model line must name the .vvp as $ROOT/build/sequencer_cosim.vvp:
* signoff puts the project's path in for $ROOT, in this file too, and links
* the file into the run folder because ngspice lowers the case of sim_args.
.include build/kit_stdcells.spice

.subckt doolatch_sequencer_cosim CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY ROW0 ROW1 ROW2 ROW3 WLEN
+ EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N DATA0 DATA1 DATA2 DATA3 VDD VSS

ASAMPLE [CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3]
+ [clk_d rst_n_d cen_d wen_d sleep_d a0_d a1_d a2_d a3_d a4_d a5_d d0_d d1_d d2_d d3_d] sequencer_input
.model sequencer_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

ARTL [clk_d rst_n_d cen_d wen_d sleep_d a0_d a1_d a2_d a3_d a4_d a5_d d0_d d1_d d2_d d3_d]
+ [busy_d row0_d row1_d row2_d row3_d wlen_d eq0_d eq1_d eq2_d eq3_d csel0_d csel1_d csel2_d csel3_d we_d wa_d sae_d
+ sleep_n_d data0_d data1_d data2_d data3_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=1p

ADRIVE [busy_d row0_d row1_d row2_d row3_d wlen_d eq0_d eq1_d eq2_d eq3_d csel0_d csel1_d csel2_d csel3_d we_d wa_d sae_d
+ sleep_n_d data0_d data1_d data2_d data3_d]
+ [busy_a row0_a row1_a row2_a row3_a wlen_a eq0_a eq1_a eq2_a eq3_a csel0_a csel1_a csel2_a csel3_a we_a wa_a sae_a
+ sleep_n_a data0_a data1_a data2_a data3_a] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* output buffers
XBUSY BUSY busy_a VDD VSS sg13g2_buf_2
XROW0 ROW0 row0_a VDD VSS sg13g2_buf_2
XROW1 ROW1 row1_a VDD VSS sg13g2_buf_2
XROW2 ROW2 row2_a VDD VSS sg13g2_buf_2
XROW3 ROW3 row3_a VDD VSS sg13g2_buf_2
XWLEN WLEN wlen_a VDD VSS sg13g2_buf_2
XEQ0 EQ0 eq0_a VDD VSS sg13g2_buf_2
XEQ1 EQ1 eq1_a VDD VSS sg13g2_buf_2
XEQ2 EQ2 eq2_a VDD VSS sg13g2_buf_2
XEQ3 EQ3 eq3_a VDD VSS sg13g2_buf_2
XCSEL0 CSEL0 csel0_a VDD VSS sg13g2_buf_2
XCSEL1 CSEL1 csel1_a VDD VSS sg13g2_buf_2
XCSEL2 CSEL2 csel2_a VDD VSS sg13g2_buf_2
XCSEL3 CSEL3 csel3_a VDD VSS sg13g2_buf_2
XWE WE we_a VDD VSS sg13g2_buf_2
XWA WA wa_a VDD VSS sg13g2_buf_2
XSAE SAE sae_a VDD VSS sg13g2_buf_2
XSLEEP_N SLEEP_N sleep_n_a VDD VSS sg13g2_buf_2
XDATA0 DATA0 data0_a VDD VSS sg13g2_buf_2
XDATA1 DATA1 data1_a VDD VSS sg13g2_buf_2
XDATA2 DATA2 data2_a VDD VSS sg13g2_buf_2
XDATA3 DATA3 data3_a VDD VSS sg13g2_buf_2

.ends doolatch_sequencer_cosim
