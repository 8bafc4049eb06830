* doolatch data path slice: four columns of one output bit
.include doolatch_colmux.spice
.include doolatch_sense.spice
.include doolatch_write.spice

.subckt doolatch_datapath BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N D Q VDD VSS
Xcolmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA
+ DL DLB VDD VSS doolatch_colmux
Xsense DL DLB SAE SLEEP_N Q VDD VSS doolatch_sense
Xwrite DL DLB WE D VDD VSS doolatch_write

* data line wire estimate: 30 um of metal2 at 0.2 fF/um across four 3.8 um columns and down to the sense amplifier
CDL DL VSS 6f
CDLB DLB VSS 6f
.ends doolatch_datapath
