* doolatch data path slice: four columns of one output bit
.include doolatch_colmux.spice
.include doolatch_sense.spice
.include doolatch_write.spice

.subckt doolatch_datapath BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE WE SLEEP_N D Q VDD VSS
Xcolmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WA
+ DL DLB SLEEP_N VDD VSS doolatch_colmux
Xsense DL DLB SAE SLEEP_N Q VDD VSS doolatch_sense
Xwrite DL DLB WE D VDD VSS doolatch_write

.ends doolatch_datapath
