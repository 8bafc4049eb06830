Doolatch write testbench: every cell that the accesses can disturb in four columns of 16, row decoder, one data path slice and the sleep footer, eight writes then four reads

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.include benches/stimulus/write.inc

* Run at the default reltol: against 1e-4 it halves the run time and moved the worst rail gap
* at tt by 0.5 % of the supply (16.8 against 16.3 %). KLU took 12 to 15 % less CPU at tt and
* ss_cold and gave the same rail gaps (note "Simulation time of the whole macro").
.option method=gear reltol=1e-3 klu

* supplies
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* sequencer outputs through the kit's buffers
XBA0 A0 STIM_A0 VDDD 0 sg13g2_buf_2
XBA1 A1 STIM_A1 VDDD 0 sg13g2_buf_2
XBA2 A2 STIM_A2 VDDD 0 sg13g2_buf_2
XBA3 A3 STIM_A3 VDDD 0 sg13g2_buf_2
XBWLEN WLEN STIM_WLEN VDDD 0 sg13g2_buf_2
XBEQ0 EQ0 STIM_EQ0 VDDD 0 sg13g2_buf_2
XBEQ1 EQ1 STIM_EQ1 VDDD 0 sg13g2_buf_2
XBEQ2 EQ2 STIM_EQ2 VDDD 0 sg13g2_buf_2
XBEQ3 EQ3 STIM_EQ3 VDDD 0 sg13g2_buf_2
XBCS0 CSEL0 STIM_CSEL0 VDDD 0 sg13g2_buf_2
XBCS1 CSEL1 STIM_CSEL1 VDDD 0 sg13g2_buf_2
XBCS2 CSEL2 STIM_CSEL2 VDDD 0 sg13g2_buf_2
XBCS3 CSEL3 STIM_CSEL3 VDDD 0 sg13g2_buf_2
XBWE WE STIM_WE VDDD 0 sg13g2_buf_2
XBD D STIM_D VDDD 0 sg13g2_buf_2
XBSAE SAE STIM_SAE VDDD 0 sg13g2_buf_2
XBWA WA STIM_WA VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP_N VDDD VDDD 0 sg13g2_buf_2

* row decoder
XROW A0 A1 A2 A3 WLEN SLEEP_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA 0 doolatch_rowdec

* wordline load of the other twelve columns (wire and two access gates, 6 fF each), bitline wire of 16 rows (1.68 fF each)
CWL0 WL0 0 73f
CWL1 WL1 0 73f
CWL2 WL2 0 73f
CWL3 WL3 0 73f
CWL4 WL4 0 73f
CWL5 WL5 0 73f
CWL6 WL6 0 73f
CWL7 WL7 0 73f
CWL8 WL8 0 73f
CWL9 WL9 0 73f
CWL10 WL10 0 73f
CWL11 WL11 0 73f
CWL12 WL12 0 73f
CWL13 WL13 0 73f
CWL14 WL14 0 73f
CWL15 WL15 0 73f
CBL0 BL0 0 27f
CBLB0 BLB0 0 27f
CBL1 BL1 0 27f
CBLB1 BLB1 0 27f
CBL2 BL2 0 27f
CBLB2 BLB2 0 27f
CBL3 BL3 0 27f
CBLB3 BLB3 0 27f

* column supply wire and n-well of 16 rows (1.88 fF each), sleep rail of the whole array (0.76 fF a cell)
CVDDC0 VDDC0 0 30f
CVDDC1 VDDC1 0 30f
CVDDC2 VDDC2 0 30f
CVDDC3 VDDC3 0 30f
CVSSC VSSC 0 195f

* cells, and loads that stand in for the cells no access can disturb: in the stimulus file

XDP BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3
+ WA SAE WE SLEEP_N D Q VDDA 0 doolatch_datapath

* sleep rail, awake
XFOOT SLEEP_N VSSC VDDA 0 doolatch_footer

* output load
XLQ LQ Q VDDD 0 sg13g2_buf_1
CQ Q 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDA) v(WL0) v(WL15) v(Q) v(WA) v(xdp.dl) v(xdp.dlb) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL3) v(BLB3)
+ v(VDDC0) v(VDDC1) v(VDDC2) v(VDDC3) v(VSSC) v(xr0c0.qb) v(xr0c1.qb) v(xr15c0.qb) v(xr15c3.qb) v(xr0c0.q)
+ v(xr0c1.q) v(xr0c2.q) v(xr0c3.q) v(xr1c0.q) v(xr1c1.q) v(xr1c3.q) v(xr2c0.q) v(xr2c1.q) v(xr2c3.q)
+ v(xr3c0.q) v(xr3c1.q) v(xr3c3.q) v(xr4c0.q) v(xr4c1.q) v(xr4c3.q) v(xr5c0.q) v(xr5c1.q) v(xr5c3.q)
+ v(xr6c0.q) v(xr6c1.q) v(xr6c3.q) v(xr7c0.q) v(xr7c1.q) v(xr7c3.q) v(xr8c0.q) v(xr8c1.q) v(xr8c3.q)
+ v(xr9c0.q) v(xr9c1.q) v(xr9c3.q) v(xr10c0.q) v(xr10c1.q) v(xr10c3.q) v(xr11c0.q) v(xr11c1.q) v(xr11c3.q)
+ v(xr12c0.q) v(xr12c1.q) v(xr12c3.q) v(xr13c0.q) v(xr13c1.q) v(xr13c3.q) v(xr14c0.q) v(xr14c1.q) v(xr14c3.q)
+ v(xr15c0.q) v(xr15c1.q) v(xr15c2.q) v(xr15c3.q)
tran 100p 59n
wrdata write.txt v(VDDA) v(WL0) v(WL15) v(Q) v(WA) v(xdp.dl) v(xdp.dlb) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL3)
+ v(BLB3) v(VDDC0) v(VDDC1) v(VDDC2) v(VDDC3) v(VSSC) v(xr0c0.qb) v(xr0c1.qb) v(xr15c0.qb) v(xr15c3.qb)
+ v(xr0c0.q) v(xr0c1.q) v(xr0c2.q) v(xr0c3.q) v(xr1c0.q) v(xr1c1.q) v(xr1c3.q) v(xr2c0.q) v(xr2c1.q)
+ v(xr2c3.q) v(xr3c0.q) v(xr3c1.q) v(xr3c3.q) v(xr4c0.q) v(xr4c1.q) v(xr4c3.q) v(xr5c0.q) v(xr5c1.q)
+ v(xr5c3.q) v(xr6c0.q) v(xr6c1.q) v(xr6c3.q) v(xr7c0.q) v(xr7c1.q) v(xr7c3.q) v(xr8c0.q) v(xr8c1.q)
+ v(xr8c3.q) v(xr9c0.q) v(xr9c1.q) v(xr9c3.q) v(xr10c0.q) v(xr10c1.q) v(xr10c3.q) v(xr11c0.q) v(xr11c1.q)
+ v(xr11c3.q) v(xr12c0.q) v(xr12c1.q) v(xr12c3.q) v(xr13c0.q) v(xr13c1.q) v(xr13c3.q) v(xr14c0.q) v(xr14c1.q)
+ v(xr14c3.q) v(xr15c0.q) v(xr15c1.q) v(xr15c2.q) v(xr15c3.q)
.endc
.end
