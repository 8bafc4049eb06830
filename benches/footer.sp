Doolatch footer testbench: the whole array in sleep on the footer and clamp, then the wake

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.option method=gear reltol=1e-4 itl1=2000

* slice devices on each floating bitline in sleep: the off equaliser clamp, and the
* junctions and gate overlaps of the off nmos and pmos pass gates, whose far side is left out
.subckt bitline_sleep BL VDD VSS
XCL BL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG BL VSS BL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPP BL VDD BL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends

* supplies; the footer has its own branch
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VFOOTER vdda vfooter 0

* sleep_n from the sequencer, rising at 20 ns
VSTIM stim 0 pwl(0 0 20n 0 20.05n {vddd})
XBSLEEP sleep_n stim vddd 0 sg13g2_buf_2

* array in sleep: wordlines low, every column supply at VDDA
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vssc 0 doolatch_array
Xfooter sleep_n vssc vfooter 0 doolatch_footer

* floating bitlines
XBL0 bl0 vdda 0 bitline_sleep
XBLB0 blb0 vdda 0 bitline_sleep
XBL1 bl1 vdda 0 bitline_sleep
XBLB1 blb1 vdda 0 bitline_sleep
XBL2 bl2 vdda 0 bitline_sleep
XBLB2 blb2 vdda 0 bitline_sleep
XBL3 bl3 vdda 0 bitline_sleep
XBLB3 blb3 vdda 0 bitline_sleep
XBL4 bl4 vdda 0 bitline_sleep
XBLB4 blb4 vdda 0 bitline_sleep
XBL5 bl5 vdda 0 bitline_sleep
XBLB5 blb5 vdda 0 bitline_sleep
XBL6 bl6 vdda 0 bitline_sleep
XBLB6 blb6 vdda 0 bitline_sleep
XBL7 bl7 vdda 0 bitline_sleep
XBLB7 blb7 vdda 0 bitline_sleep
XBL8 bl8 vdda 0 bitline_sleep
XBLB8 blb8 vdda 0 bitline_sleep
XBL9 bl9 vdda 0 bitline_sleep
XBLB9 blb9 vdda 0 bitline_sleep
XBL10 bl10 vdda 0 bitline_sleep
XBLB10 blb10 vdda 0 bitline_sleep
XBL11 bl11 vdda 0 bitline_sleep
XBLB11 blb11 vdda 0 bitline_sleep
XBL12 bl12 vdda 0 bitline_sleep
XBLB12 blb12 vdda 0 bitline_sleep
XBL13 bl13 vdda 0 bitline_sleep
XBLB13 blb13 vdda 0 bitline_sleep
XBL14 bl14 vdda 0 bitline_sleep
XBLB14 blb14 vdda 0 bitline_sleep
XBL15 bl15 vdda 0 bitline_sleep
XBLB15 blb15 vdda 0 bitline_sleep

* Stored pattern as starting guesses, so that the operating point holds every cell in its state.
* Typed out by scripts/gen_array_ic.py xarray --seed 1, with .ic turned into .nodeset and each
* cell's low node moved from 0 to vssc_guess. With the low nodes and VSSC guessed at 0, the solver
* fell onto the cells' metastable solution at the hot and the high-supply crossings.
.param vssc_guess=0.5
.nodeset v(vssc)={vssc_guess}
.nodeset v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)={vssc_guess}
.nodeset v(xarray.xr0c1.q)={vssc_guess} v(xarray.xr0c1.qb)={vdd}
.nodeset v(xarray.xr0c2.q)={vssc_guess} v(xarray.xr0c2.qb)={vdd}
.nodeset v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)={vssc_guess}
.nodeset v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)={vssc_guess}
.nodeset v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)={vssc_guess}
.nodeset v(xarray.xr0c6.q)={vssc_guess} v(xarray.xr0c6.qb)={vdd}
.nodeset v(xarray.xr0c7.q)={vssc_guess} v(xarray.xr0c7.qb)={vdd}
.nodeset v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)={vssc_guess}
.nodeset v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)={vssc_guess}
.nodeset v(xarray.xr0c10.q)={vssc_guess} v(xarray.xr0c10.qb)={vdd}
.nodeset v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)={vssc_guess}
.nodeset v(xarray.xr0c12.q)={vssc_guess} v(xarray.xr0c12.qb)={vdd}
.nodeset v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)={vssc_guess}
.nodeset v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)={vssc_guess}
.nodeset v(xarray.xr0c15.q)={vssc_guess} v(xarray.xr0c15.qb)={vdd}
.nodeset v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)={vssc_guess}
.nodeset v(xarray.xr1c1.q)={vssc_guess} v(xarray.xr1c1.qb)={vdd}
.nodeset v(xarray.xr1c2.q)={vssc_guess} v(xarray.xr1c2.qb)={vdd}
.nodeset v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)={vssc_guess}
.nodeset v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)={vssc_guess}
.nodeset v(xarray.xr1c5.q)={vssc_guess} v(xarray.xr1c5.qb)={vdd}
.nodeset v(xarray.xr1c6.q)={vssc_guess} v(xarray.xr1c6.qb)={vdd}
.nodeset v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)={vssc_guess}
.nodeset v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)={vssc_guess}
.nodeset v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)={vssc_guess}
.nodeset v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)={vssc_guess}
.nodeset v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)={vssc_guess}
.nodeset v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)={vssc_guess}
.nodeset v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)={vssc_guess}
.nodeset v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)={vssc_guess}
.nodeset v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)={vssc_guess}
.nodeset v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)={vssc_guess}
.nodeset v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)={vssc_guess}
.nodeset v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)={vssc_guess}
.nodeset v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)={vssc_guess}
.nodeset v(xarray.xr2c4.q)={vssc_guess} v(xarray.xr2c4.qb)={vdd}
.nodeset v(xarray.xr2c5.q)={vssc_guess} v(xarray.xr2c5.qb)={vdd}
.nodeset v(xarray.xr2c6.q)={vssc_guess} v(xarray.xr2c6.qb)={vdd}
.nodeset v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)={vssc_guess}
.nodeset v(xarray.xr2c8.q)={vssc_guess} v(xarray.xr2c8.qb)={vdd}
.nodeset v(xarray.xr2c9.q)={vssc_guess} v(xarray.xr2c9.qb)={vdd}
.nodeset v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)={vssc_guess}
.nodeset v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)={vssc_guess}
.nodeset v(xarray.xr2c12.q)={vssc_guess} v(xarray.xr2c12.qb)={vdd}
.nodeset v(xarray.xr2c13.q)={vssc_guess} v(xarray.xr2c13.qb)={vdd}
.nodeset v(xarray.xr2c14.q)={vssc_guess} v(xarray.xr2c14.qb)={vdd}
.nodeset v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)={vssc_guess}
.nodeset v(xarray.xr3c0.q)={vssc_guess} v(xarray.xr3c0.qb)={vdd}
.nodeset v(xarray.xr3c1.q)={vssc_guess} v(xarray.xr3c1.qb)={vdd}
.nodeset v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)={vssc_guess}
.nodeset v(xarray.xr3c3.q)={vssc_guess} v(xarray.xr3c3.qb)={vdd}
.nodeset v(xarray.xr3c4.q)={vssc_guess} v(xarray.xr3c4.qb)={vdd}
.nodeset v(xarray.xr3c5.q)={vssc_guess} v(xarray.xr3c5.qb)={vdd}
.nodeset v(xarray.xr3c6.q)={vssc_guess} v(xarray.xr3c6.qb)={vdd}
.nodeset v(xarray.xr3c7.q)={vssc_guess} v(xarray.xr3c7.qb)={vdd}
.nodeset v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)={vssc_guess}
.nodeset v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)={vssc_guess}
.nodeset v(xarray.xr3c10.q)={vssc_guess} v(xarray.xr3c10.qb)={vdd}
.nodeset v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)={vssc_guess}
.nodeset v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)={vssc_guess}
.nodeset v(xarray.xr3c13.q)={vssc_guess} v(xarray.xr3c13.qb)={vdd}
.nodeset v(xarray.xr3c14.q)={vssc_guess} v(xarray.xr3c14.qb)={vdd}
.nodeset v(xarray.xr3c15.q)={vssc_guess} v(xarray.xr3c15.qb)={vdd}
.nodeset v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)={vssc_guess}
.nodeset v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)={vssc_guess}
.nodeset v(xarray.xr4c2.q)={vssc_guess} v(xarray.xr4c2.qb)={vdd}
.nodeset v(xarray.xr4c3.q)={vssc_guess} v(xarray.xr4c3.qb)={vdd}
.nodeset v(xarray.xr4c4.q)={vssc_guess} v(xarray.xr4c4.qb)={vdd}
.nodeset v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)={vssc_guess}
.nodeset v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)={vssc_guess}
.nodeset v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)={vssc_guess}
.nodeset v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)={vssc_guess}
.nodeset v(xarray.xr4c9.q)={vssc_guess} v(xarray.xr4c9.qb)={vdd}
.nodeset v(xarray.xr4c10.q)={vssc_guess} v(xarray.xr4c10.qb)={vdd}
.nodeset v(xarray.xr4c11.q)={vssc_guess} v(xarray.xr4c11.qb)={vdd}
.nodeset v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)={vssc_guess}
.nodeset v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)={vssc_guess}
.nodeset v(xarray.xr4c14.q)={vssc_guess} v(xarray.xr4c14.qb)={vdd}
.nodeset v(xarray.xr4c15.q)={vssc_guess} v(xarray.xr4c15.qb)={vdd}
.nodeset v(xarray.xr5c0.q)={vssc_guess} v(xarray.xr5c0.qb)={vdd}
.nodeset v(xarray.xr5c1.q)={vssc_guess} v(xarray.xr5c1.qb)={vdd}
.nodeset v(xarray.xr5c2.q)={vssc_guess} v(xarray.xr5c2.qb)={vdd}
.nodeset v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)={vssc_guess}
.nodeset v(xarray.xr5c4.q)={vssc_guess} v(xarray.xr5c4.qb)={vdd}
.nodeset v(xarray.xr5c5.q)={vssc_guess} v(xarray.xr5c5.qb)={vdd}
.nodeset v(xarray.xr5c6.q)={vssc_guess} v(xarray.xr5c6.qb)={vdd}
.nodeset v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)={vssc_guess}
.nodeset v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)={vssc_guess}
.nodeset v(xarray.xr5c9.q)={vssc_guess} v(xarray.xr5c9.qb)={vdd}
.nodeset v(xarray.xr5c10.q)={vssc_guess} v(xarray.xr5c10.qb)={vdd}
.nodeset v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)={vssc_guess}
.nodeset v(xarray.xr5c12.q)={vssc_guess} v(xarray.xr5c12.qb)={vdd}
.nodeset v(xarray.xr5c13.q)={vssc_guess} v(xarray.xr5c13.qb)={vdd}
.nodeset v(xarray.xr5c14.q)={vssc_guess} v(xarray.xr5c14.qb)={vdd}
.nodeset v(xarray.xr5c15.q)={vssc_guess} v(xarray.xr5c15.qb)={vdd}
.nodeset v(xarray.xr6c0.q)={vssc_guess} v(xarray.xr6c0.qb)={vdd}
.nodeset v(xarray.xr6c1.q)={vssc_guess} v(xarray.xr6c1.qb)={vdd}
.nodeset v(xarray.xr6c2.q)={vssc_guess} v(xarray.xr6c2.qb)={vdd}
.nodeset v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)={vssc_guess}
.nodeset v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)={vssc_guess}
.nodeset v(xarray.xr6c5.q)={vssc_guess} v(xarray.xr6c5.qb)={vdd}
.nodeset v(xarray.xr6c6.q)={vssc_guess} v(xarray.xr6c6.qb)={vdd}
.nodeset v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)={vssc_guess}
.nodeset v(xarray.xr6c8.q)={vssc_guess} v(xarray.xr6c8.qb)={vdd}
.nodeset v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)={vssc_guess}
.nodeset v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)={vssc_guess}
.nodeset v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)={vssc_guess}
.nodeset v(xarray.xr6c12.q)={vssc_guess} v(xarray.xr6c12.qb)={vdd}
.nodeset v(xarray.xr6c13.q)={vssc_guess} v(xarray.xr6c13.qb)={vdd}
.nodeset v(xarray.xr6c14.q)={vssc_guess} v(xarray.xr6c14.qb)={vdd}
.nodeset v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)={vssc_guess}
.nodeset v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)={vssc_guess}
.nodeset v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)={vssc_guess}
.nodeset v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)={vssc_guess}
.nodeset v(xarray.xr7c3.q)={vssc_guess} v(xarray.xr7c3.qb)={vdd}
.nodeset v(xarray.xr7c4.q)={vssc_guess} v(xarray.xr7c4.qb)={vdd}
.nodeset v(xarray.xr7c5.q)={vssc_guess} v(xarray.xr7c5.qb)={vdd}
.nodeset v(xarray.xr7c6.q)={vssc_guess} v(xarray.xr7c6.qb)={vdd}
.nodeset v(xarray.xr7c7.q)={vssc_guess} v(xarray.xr7c7.qb)={vdd}
.nodeset v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)={vssc_guess}
.nodeset v(xarray.xr7c9.q)={vssc_guess} v(xarray.xr7c9.qb)={vdd}
.nodeset v(xarray.xr7c10.q)={vssc_guess} v(xarray.xr7c10.qb)={vdd}
.nodeset v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)={vssc_guess}
.nodeset v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)={vssc_guess}
.nodeset v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)={vssc_guess}
.nodeset v(xarray.xr7c14.q)={vssc_guess} v(xarray.xr7c14.qb)={vdd}
.nodeset v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)={vssc_guess}
.nodeset v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)={vssc_guess}
.nodeset v(xarray.xr8c1.q)={vssc_guess} v(xarray.xr8c1.qb)={vdd}
.nodeset v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)={vssc_guess}
.nodeset v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)={vssc_guess}
.nodeset v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)={vssc_guess}
.nodeset v(xarray.xr8c5.q)={vssc_guess} v(xarray.xr8c5.qb)={vdd}
.nodeset v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)={vssc_guess}
.nodeset v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)={vssc_guess}
.nodeset v(xarray.xr8c8.q)={vssc_guess} v(xarray.xr8c8.qb)={vdd}
.nodeset v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)={vssc_guess}
.nodeset v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)={vssc_guess}
.nodeset v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)={vssc_guess}
.nodeset v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)={vssc_guess}
.nodeset v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)={vssc_guess}
.nodeset v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)={vssc_guess}
.nodeset v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)={vssc_guess}
.nodeset v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)={vssc_guess}
.nodeset v(xarray.xr9c1.q)={vssc_guess} v(xarray.xr9c1.qb)={vdd}
.nodeset v(xarray.xr9c2.q)={vssc_guess} v(xarray.xr9c2.qb)={vdd}
.nodeset v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)={vssc_guess}
.nodeset v(xarray.xr9c4.q)={vssc_guess} v(xarray.xr9c4.qb)={vdd}
.nodeset v(xarray.xr9c5.q)={vssc_guess} v(xarray.xr9c5.qb)={vdd}
.nodeset v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)={vssc_guess}
.nodeset v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)={vssc_guess}
.nodeset v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)={vssc_guess}
.nodeset v(xarray.xr9c9.q)={vssc_guess} v(xarray.xr9c9.qb)={vdd}
.nodeset v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)={vssc_guess}
.nodeset v(xarray.xr9c11.q)={vssc_guess} v(xarray.xr9c11.qb)={vdd}
.nodeset v(xarray.xr9c12.q)={vssc_guess} v(xarray.xr9c12.qb)={vdd}
.nodeset v(xarray.xr9c13.q)={vssc_guess} v(xarray.xr9c13.qb)={vdd}
.nodeset v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)={vssc_guess}
.nodeset v(xarray.xr9c15.q)={vssc_guess} v(xarray.xr9c15.qb)={vdd}
.nodeset v(xarray.xr10c0.q)={vssc_guess} v(xarray.xr10c0.qb)={vdd}
.nodeset v(xarray.xr10c1.q)={vssc_guess} v(xarray.xr10c1.qb)={vdd}
.nodeset v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)={vssc_guess}
.nodeset v(xarray.xr10c3.q)={vssc_guess} v(xarray.xr10c3.qb)={vdd}
.nodeset v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)={vssc_guess}
.nodeset v(xarray.xr10c5.q)={vssc_guess} v(xarray.xr10c5.qb)={vdd}
.nodeset v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)={vssc_guess}
.nodeset v(xarray.xr10c7.q)={vssc_guess} v(xarray.xr10c7.qb)={vdd}
.nodeset v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)={vssc_guess}
.nodeset v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)={vssc_guess}
.nodeset v(xarray.xr10c10.q)={vssc_guess} v(xarray.xr10c10.qb)={vdd}
.nodeset v(xarray.xr10c11.q)={vssc_guess} v(xarray.xr10c11.qb)={vdd}
.nodeset v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)={vssc_guess}
.nodeset v(xarray.xr10c13.q)={vssc_guess} v(xarray.xr10c13.qb)={vdd}
.nodeset v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)={vssc_guess}
.nodeset v(xarray.xr10c15.q)={vssc_guess} v(xarray.xr10c15.qb)={vdd}
.nodeset v(xarray.xr11c0.q)={vssc_guess} v(xarray.xr11c0.qb)={vdd}
.nodeset v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)={vssc_guess}
.nodeset v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)={vssc_guess}
.nodeset v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)={vssc_guess}
.nodeset v(xarray.xr11c4.q)={vssc_guess} v(xarray.xr11c4.qb)={vdd}
.nodeset v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)={vssc_guess}
.nodeset v(xarray.xr11c6.q)={vssc_guess} v(xarray.xr11c6.qb)={vdd}
.nodeset v(xarray.xr11c7.q)={vssc_guess} v(xarray.xr11c7.qb)={vdd}
.nodeset v(xarray.xr11c8.q)={vssc_guess} v(xarray.xr11c8.qb)={vdd}
.nodeset v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)={vssc_guess}
.nodeset v(xarray.xr11c10.q)={vssc_guess} v(xarray.xr11c10.qb)={vdd}
.nodeset v(xarray.xr11c11.q)={vssc_guess} v(xarray.xr11c11.qb)={vdd}
.nodeset v(xarray.xr11c12.q)={vssc_guess} v(xarray.xr11c12.qb)={vdd}
.nodeset v(xarray.xr11c13.q)={vssc_guess} v(xarray.xr11c13.qb)={vdd}
.nodeset v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)={vssc_guess}
.nodeset v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)={vssc_guess}
.nodeset v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)={vssc_guess}
.nodeset v(xarray.xr12c1.q)={vssc_guess} v(xarray.xr12c1.qb)={vdd}
.nodeset v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)={vssc_guess}
.nodeset v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)={vssc_guess}
.nodeset v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)={vssc_guess}
.nodeset v(xarray.xr12c5.q)={vssc_guess} v(xarray.xr12c5.qb)={vdd}
.nodeset v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)={vssc_guess}
.nodeset v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)={vssc_guess}
.nodeset v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)={vssc_guess}
.nodeset v(xarray.xr12c9.q)={vssc_guess} v(xarray.xr12c9.qb)={vdd}
.nodeset v(xarray.xr12c10.q)={vssc_guess} v(xarray.xr12c10.qb)={vdd}
.nodeset v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)={vssc_guess}
.nodeset v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)={vssc_guess}
.nodeset v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)={vssc_guess}
.nodeset v(xarray.xr12c14.q)={vssc_guess} v(xarray.xr12c14.qb)={vdd}
.nodeset v(xarray.xr12c15.q)={vssc_guess} v(xarray.xr12c15.qb)={vdd}
.nodeset v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)={vssc_guess}
.nodeset v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)={vssc_guess}
.nodeset v(xarray.xr13c2.q)={vssc_guess} v(xarray.xr13c2.qb)={vdd}
.nodeset v(xarray.xr13c3.q)={vssc_guess} v(xarray.xr13c3.qb)={vdd}
.nodeset v(xarray.xr13c4.q)={vssc_guess} v(xarray.xr13c4.qb)={vdd}
.nodeset v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)={vssc_guess}
.nodeset v(xarray.xr13c6.q)={vssc_guess} v(xarray.xr13c6.qb)={vdd}
.nodeset v(xarray.xr13c7.q)={vssc_guess} v(xarray.xr13c7.qb)={vdd}
.nodeset v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)={vssc_guess}
.nodeset v(xarray.xr13c9.q)={vssc_guess} v(xarray.xr13c9.qb)={vdd}
.nodeset v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)={vssc_guess}
.nodeset v(xarray.xr13c11.q)={vssc_guess} v(xarray.xr13c11.qb)={vdd}
.nodeset v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)={vssc_guess}
.nodeset v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)={vssc_guess}
.nodeset v(xarray.xr13c14.q)={vssc_guess} v(xarray.xr13c14.qb)={vdd}
.nodeset v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)={vssc_guess}
.nodeset v(xarray.xr14c0.q)={vssc_guess} v(xarray.xr14c0.qb)={vdd}
.nodeset v(xarray.xr14c1.q)={vssc_guess} v(xarray.xr14c1.qb)={vdd}
.nodeset v(xarray.xr14c2.q)={vssc_guess} v(xarray.xr14c2.qb)={vdd}
.nodeset v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)={vssc_guess}
.nodeset v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)={vssc_guess}
.nodeset v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)={vssc_guess}
.nodeset v(xarray.xr14c6.q)={vssc_guess} v(xarray.xr14c6.qb)={vdd}
.nodeset v(xarray.xr14c7.q)={vssc_guess} v(xarray.xr14c7.qb)={vdd}
.nodeset v(xarray.xr14c8.q)={vssc_guess} v(xarray.xr14c8.qb)={vdd}
.nodeset v(xarray.xr14c9.q)={vssc_guess} v(xarray.xr14c9.qb)={vdd}
.nodeset v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)={vssc_guess}
.nodeset v(xarray.xr14c11.q)={vssc_guess} v(xarray.xr14c11.qb)={vdd}
.nodeset v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)={vssc_guess}
.nodeset v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)={vssc_guess}
.nodeset v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)={vssc_guess}
.nodeset v(xarray.xr14c15.q)={vssc_guess} v(xarray.xr14c15.qb)={vdd}
.nodeset v(xarray.xr15c0.q)={vssc_guess} v(xarray.xr15c0.qb)={vdd}
.nodeset v(xarray.xr15c1.q)={vssc_guess} v(xarray.xr15c1.qb)={vdd}
.nodeset v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)={vssc_guess}
.nodeset v(xarray.xr15c3.q)={vssc_guess} v(xarray.xr15c3.qb)={vdd}
.nodeset v(xarray.xr15c4.q)={vssc_guess} v(xarray.xr15c4.qb)={vdd}
.nodeset v(xarray.xr15c5.q)={vdd} v(xarray.xr15c5.qb)={vssc_guess}
.nodeset v(xarray.xr15c6.q)={vssc_guess} v(xarray.xr15c6.qb)={vdd}
.nodeset v(xarray.xr15c7.q)={vdd} v(xarray.xr15c7.qb)={vssc_guess}
.nodeset v(xarray.xr15c8.q)={vdd} v(xarray.xr15c8.qb)={vssc_guess}
.nodeset v(xarray.xr15c9.q)={vdd} v(xarray.xr15c9.qb)={vssc_guess}
.nodeset v(xarray.xr15c10.q)={vssc_guess} v(xarray.xr15c10.qb)={vdd}
.nodeset v(xarray.xr15c11.q)={vssc_guess} v(xarray.xr15c11.qb)={vdd}
.nodeset v(xarray.xr15c12.q)={vssc_guess} v(xarray.xr15c12.qb)={vdd}
.nodeset v(xarray.xr15c13.q)={vdd} v(xarray.xr15c13.qb)={vssc_guess}
.nodeset v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)={vssc_guess}
.nodeset v(xarray.xr15c15.q)={vssc_guess} v(xarray.xr15c15.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settled sleep from the operating point, which starts from the stored pattern. It needs more
* than the default 100 iterations, and its fallback, gmin stepping, leaves cells metastable.
op
let clamp = v(vssc)
let supply = -i(vvdda)
let footer = i(vfooter)
setplot new
let point = vector(1)
let clamp = op1.clamp
let supply = op1.supply
let footer = op1.footer
setscale point
wrdata footer_op.txt clamp supply footer
setplot op1

* each cell's Q - QB, in row order
let spread = vector(256)
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set cell = xarray.xr$&row
    set cell = {$cell}c$&column
    let spread[16 * row + column] = v({$cell}.q) - v({$cell}.qb)
    let column = column + 1
  end
  let row = row + 1
end
let cells = spread
setplot new
let cell = vector(256)
let spread = op1.cells
setscale cell
wrdata footer_cells.txt spread

* the same sleep in a transient, then the wake
save v(vssc) v(sleep_n)
tran 10p 24n 0 20p
wrdata footer_wake.txt v(sleep_n) v(vssc)
.endc
.end
