Doolatch readpath sequencer: clock to SAE of one read, synthesised netlist at transistor level on its own loads

.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include benches/stimulus/readpath.inc
.option method=trap reltol=2e-3 klu

VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* inputs through the kit's buffers
.include benches/macro_inputs.inc

XSEQ CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY
+ ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE_SEQUENCER SLEEP_N DATA0 DATA1 DATA2 DATA3
+ VDDD 0 doolatch_sequencer
XLBUSY LBUSY BUSY VDDD 0 sg13g2_buf_1

* loads: the row decoder, the footer, the sense delay and the four slices as in the core, without the array;
* SAE is the sense delay's output, the slices' input
XROWDEC ROW0 ROW1 ROW2 ROW3 WLEN SLEEP_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA 0 doolatch_rowdec
XFOOTER SLEEP_N VSSC VDDA 0 doolatch_footer
CVSSC VSSC 0 1p
XSENSEDELAY SAE_SEQUENCER SAE VDDA 0 doolatch_sense_delay
XDP0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N DATA0 Q0 VDDA 0 doolatch_datapath
XDP1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 VDDC4 VDDC5 VDDC6 VDDC7 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N DATA1 Q1 VDDA 0 doolatch_datapath
XDP2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 VDDC8 VDDC9 VDDC10 VDDC11 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N DATA2 Q2 VDDA 0 doolatch_datapath
XDP3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 VDDC12 VDDC13 VDDC14 VDDC15 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N DATA3 Q3 VDDA 0 doolatch_datapath
* each line of 16 cells as the array estimates it: wire, gates and junctions
CWL0 WL0 0 30f
CWL1 WL1 0 30f
CWL2 WL2 0 30f
CWL3 WL3 0 30f
CWL4 WL4 0 30f
CWL5 WL5 0 30f
CWL6 WL6 0 30f
CWL7 WL7 0 30f
CWL8 WL8 0 30f
CWL9 WL9 0 30f
CWL10 WL10 0 30f
CWL11 WL11 0 30f
CWL12 WL12 0 30f
CWL13 WL13 0 30f
CWL14 WL14 0 30f
CWL15 WL15 0 30f
CBL0 BL0 0 27f
CBLB0 BLB0 0 27f
CVDDC0 VDDC0 0 30f
CBL1 BL1 0 27f
CBLB1 BLB1 0 27f
CVDDC1 VDDC1 0 30f
CBL2 BL2 0 27f
CBLB2 BLB2 0 27f
CVDDC2 VDDC2 0 30f
CBL3 BL3 0 27f
CBLB3 BLB3 0 27f
CVDDC3 VDDC3 0 30f
CBL4 BL4 0 27f
CBLB4 BLB4 0 27f
CVDDC4 VDDC4 0 30f
CBL5 BL5 0 27f
CBLB5 BLB5 0 27f
CVDDC5 VDDC5 0 30f
CBL6 BL6 0 27f
CBLB6 BLB6 0 27f
CVDDC6 VDDC6 0 30f
CBL7 BL7 0 27f
CBLB7 BLB7 0 27f
CVDDC7 VDDC7 0 30f
CBL8 BL8 0 27f
CBLB8 BLB8 0 27f
CVDDC8 VDDC8 0 30f
CBL9 BL9 0 27f
CBLB9 BLB9 0 27f
CVDDC9 VDDC9 0 30f
CBL10 BL10 0 27f
CBLB10 BLB10 0 27f
CVDDC10 VDDC10 0 30f
CBL11 BL11 0 27f
CBLB11 BLB11 0 27f
CVDDC11 VDDC11 0 30f
CBL12 BL12 0 27f
CBLB12 BLB12 0 27f
CVDDC12 VDDC12 0 30f
CBL13 BL13 0 27f
CBLB13 BLB13 0 27f
CVDDC13 VDDC13 0 30f
CBL14 BL14 0 27f
CBLB14 BLB14 0 27f
CVDDC14 VDDC14 0 30f
CBL15 BL15 0 27f
CBLB15 BLB15 0 27f
CVDDC15 VDDC15 0 30f
XLQ0 LQ0 Q0 VDDA 0 sg13g2_buf_1
CQ0 Q0 0 10f
XLQ1 LQ1 Q1 VDDA 0 sg13g2_buf_1
CQ1 Q1 0 10f
XLQ2 LQ2 Q2 VDDA 0 sg13g2_buf_1
CQ2 Q2 0 10f
XLQ3 LQ3 Q3 VDDA 0 sg13g2_buf_1
CQ3 Q3 0 10f

* the run ends two cycles after the edge that raises SAE, which the sense delay puts past the next edge at ss
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(sae)
tran 10p 8n 0 50p
wrdata readpath_sequencer.txt v(clk) v(sae)
.endc
.end
