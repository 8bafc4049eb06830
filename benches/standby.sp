Doolatch standby testbench: whole macro, one write and one read, then sleep with the clock stopped; leakage of each block from its own VDDA branch

.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.include benches/stimulus/array_ic_standby.inc
* KLU: the sparse solver's factor time dominated at ss_cold (note "Simulation time of the whole macro")
.option method=gear reltol=1e-3 klu

* supplies: VDDA is one source a block, because 0 V sense sources in series with the
* supply made every operating-point method fail
VVDDD VDDD 0 {vddd}
VROWDEC VDDA_ROWDEC 0 {vdd}
VFOOTER VDDA_FOOTER 0 {vdd}
VSENSEDELAY VDDA_SENSEDELAY 0 {vdd}
VSLICE0 VDDA_SLICE0 0 {vdd}
VSLICE1 VDDA_SLICE1 0 {vdd}
VSLICE2 VDDA_SLICE2 0 {vdd}
VSLICE3 VDDA_SLICE3 0 {vdd}

* column supplies from the slice headers into the array
VCOLUMN0 VDDC_SLICE0 VDDC0 0
VCOLUMN1 VDDC_SLICE1 VDDC1 0
VCOLUMN2 VDDC_SLICE2 VDDC2 0
VCOLUMN3 VDDC_SLICE3 VDDC3 0
VCOLUMN4 VDDC_SLICE4 VDDC4 0
VCOLUMN5 VDDC_SLICE5 VDDC5 0
VCOLUMN6 VDDC_SLICE6 VDDC6 0
VCOLUMN7 VDDC_SLICE7 VDDC7 0
VCOLUMN8 VDDC_SLICE8 VDDC8 0
VCOLUMN9 VDDC_SLICE9 VDDC9 0
VCOLUMN10 VDDC_SLICE10 VDDC10 0
VCOLUMN11 VDDC_SLICE11 VDDC11 0
VCOLUMN12 VDDC_SLICE12 VDDC12 0
VCOLUMN13 VDDC_SLICE13 VDDC13 0
VCOLUMN14 VDDC_SLICE14 VDDC14 0
VCOLUMN15 VDDC_SLICE15 VDDC15 0

* reset, a write at the edge of 6 ns (row 9, select 2, data 1010) and a read of it at 12 ns;
* SLEEP rises before the idle edge at 16 ns, and the clock stops low after its edge at 18 ns;
* it runs again from 12001 ns, and SLEEP falls before that edge, which wakes the macro
VSCLK STIM_CLK_SLEEP 0 pulse(0 {vddd} 1n 50p 50p 450p 1n 18)
VSWAKE STIM_CLK STIM_CLK_SLEEP pulse(0 {vddd} 12001n 50p 50p 450p 1n 5)
VSRST STIM_RST_N 0 pwl(0 0 2.5n 0 2.55n {vddd})
VSCEN STIM_CEN 0 pwl(0 0 5.5n 0 5.55n {vddd} 6.5n {vddd} 6.55n 0 11.5n 0 11.55n {vddd} 12.5n {vddd} 12.55n 0)
VSWEN STIM_WEN 0 pwl(0 0 5.5n 0 5.55n {vddd} 11.5n {vddd} 11.55n 0)
VSSLEEP STIM_SLEEP 0 pwl(0 0 15.5n 0 15.55n {vddd} 12000.5n {vddd} 12000.55n 0)
VSA2 STIM_A2 0 pwl(0 0 5.5n 0 5.55n {vddd})
VSA5 STIM_A5 0 pwl(0 0 5.5n 0 5.55n {vddd})
VSA1 STIM_A1 0 pwl(0 0 5.5n 0 5.55n {vddd})
VSD1 STIM_D1 0 pwl(0 0 5.5n 0 5.55n {vddd})
VSD3 STIM_D3 0 pwl(0 0 5.5n 0 5.55n {vddd})
XBCLK CLK STIM_CLK VDDD 0 sg13g2_buf_2
XBRST RST_N STIM_RST_N VDDD 0 sg13g2_buf_2
XBCEN CEN STIM_CEN VDDD 0 sg13g2_buf_2
XBWEN WEN STIM_WEN VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP STIM_SLEEP VDDD 0 sg13g2_buf_2
XBA0 A0 0 VDDD 0 sg13g2_buf_2
XBA1 A1 STIM_A1 VDDD 0 sg13g2_buf_2
XBA2 A2 STIM_A2 VDDD 0 sg13g2_buf_2
XBA3 A3 0 VDDD 0 sg13g2_buf_2
XBA4 A4 0 VDDD 0 sg13g2_buf_2
XBA5 A5 STIM_A5 VDDD 0 sg13g2_buf_2
XBD0 D0 0 VDDD 0 sg13g2_buf_2
XBD1 D1 STIM_D1 VDDD 0 sg13g2_buf_2
XBD2 D2 0 VDDD 0 sg13g2_buf_2
XBD3 D3 STIM_D3 VDDD 0 sg13g2_buf_2

* the macro with the core laid out flat, so that each block has its own supply branch
Xsequencer CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY
+ ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N DATA0 DATA1 DATA2 DATA3
+ VDDD 0 doolatch_sequencer
Xrowdec ROW0 ROW1 ROW2 ROW3 WLEN SLEEP_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA_ROWDEC 0 doolatch_rowdec
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5
+ BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9
+ BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9
+ VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15 VSSC 0 doolatch_array
Xfooter SLEEP_N VSSC VDDA_FOOTER 0 doolatch_footer
Xsensedelay SAE SAE_LATE VDDA_SENSEDELAY 0 doolatch_sense_delay
Xdp0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC_SLICE0 VDDC_SLICE1 VDDC_SLICE2 VDDC_SLICE3 EQ0 EQ1 EQ2
+ EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA0 Q0 VDDA_SLICE0 0 doolatch_datapath
Xdp1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 VDDC_SLICE4 VDDC_SLICE5 VDDC_SLICE6 VDDC_SLICE7 EQ0 EQ1 EQ2
+ EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA1 Q1 VDDA_SLICE1 0 doolatch_datapath
Xdp2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 VDDC_SLICE8 VDDC_SLICE9 VDDC_SLICE10 VDDC_SLICE11 EQ0
+ EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA2 Q2 VDDA_SLICE2 0 doolatch_datapath
Xdp3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 VDDC_SLICE12 VDDC_SLICE13 VDDC_SLICE14 VDDC_SLICE15
+ EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA3 Q3 VDDA_SLICE3 0 doolatch_datapath

* output loads
.include benches/macro_loads.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(busy) v(q0) v(q1) v(q2) v(q3) v(sleep_n) v(vssc) v(wlen) i(vrowdec) i(vfooter) i(vsensedelay)
+ i(vslice0) i(vslice1) i(vslice2) i(vslice3)
+ i(vcolumn0) i(vcolumn1) i(vcolumn2) i(vcolumn3) i(vcolumn4) i(vcolumn5) i(vcolumn6) i(vcolumn7) i(vcolumn8) i(vcolumn9) i(vcolumn10) i(vcolumn11) i(vcolumn12) i(vcolumn13) i(vcolumn14) i(vcolumn15)
* Steps of up to 10 ns: the sleep rail rises through the array's leakage and reaches its clamp
* level a few us after entry at ff_hot, with no more than a few mV of overshoot (sleep_entry
* testbench), while the access before it only needs its edges resolved.
tran 10p 12006n 0 10n
wrdata standby.txt v(clk) v(busy) v(q0) v(q1) v(q2) v(q3) v(sleep_n) v(vssc) v(wlen) i(vrowdec) i(vfooter) i(vsensedelay)
+ i(vslice0) i(vslice1) i(vslice2) i(vslice3)
+ i(vcolumn0) i(vcolumn1) i(vcolumn2) i(vcolumn3) i(vcolumn4) i(vcolumn5) i(vcolumn6) i(vcolumn7) i(vcolumn8) i(vcolumn9) i(vcolumn10) i(vcolumn11) i(vcolumn12) i(vcolumn13) i(vcolumn14) i(vcolumn15)
.endc
.end
