* the whole array in sleep, with the slice devices on its floating bitlines; the deck gives
* the nets vdda and vssc

* slice devices on each floating bitline in sleep: the off equaliser clamp, and the
* junctions and gate overlaps of the off nmos and pmos pass gates, whose far side is left out
.subckt bitline_sleep BL VDD VSS
XCL BL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG BL VSS BL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPP BL VDD BL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends

* array in sleep: wordlines low, every column supply at VDDA
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vssc 0 doolatch_array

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
