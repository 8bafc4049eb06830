.subckt doolatch_core ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N
+ DATA0 DATA1 DATA2 DATA3 Q0 Q1 Q2 Q3 VDDA VSS

* wordlines
Xrowdec ROW0 ROW1 ROW2 ROW3 WLEN SLEEP_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS doolatch_rowdec

* cells
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ VSSC VSS doolatch_array

* sleep rail
Xfooter SLEEP_N VSSC VDDA VSS doolatch_footer

* sense enable, behind the wordline
Xsensedelay SAE SAE_LATE VDDA VSS doolatch_sense_delay

* one slice per output bit, columns 4b to 4b+3
Xdp0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA0 Q0 VDDA VSS doolatch_datapath
Xdp1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 VDDC4 VDDC5 VDDC6 VDDC7 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA1 Q1 VDDA VSS doolatch_datapath
Xdp2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 VDDC8 VDDC9 VDDC10 VDDC11 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA2 Q2 VDDA VSS doolatch_datapath
Xdp3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 VDDC12 VDDC13 VDDC14 VDDC15 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA SAE_LATE WE SLEEP_N DATA3 Q3 VDDA VSS doolatch_datapath

.ends doolatch_core
