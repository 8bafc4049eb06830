Doolatch slice read: a 1 and a 0 through each of the four columns of one data path slice, 5 uA cell stand-ins

.include build/kit_stdcells.spice
.option method=gear reltol=1e-4

* supplies
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* read k (0 to 7) uses column k/2 and reads 1 when k is even; its phases open at 3 + 4k ns,
* SAE rises at 4 + 4k ns and every phase closes at 5 + 4k ns
VEQ0 seq_eq0 0 pulse({vddd} 0 3n 50p 50p 1.95n 4n 2)
VEQ1 seq_eq1 0 pulse({vddd} 0 11n 50p 50p 1.95n 4n 2)
VEQ2 seq_eq2 0 pulse({vddd} 0 19n 50p 50p 1.95n 4n 2)
VEQ3 seq_eq3 0 pulse({vddd} 0 27n 50p 50p 1.95n 4n 2)
VCS0 seq_csel0 0 pulse(0 {vddd} 3n 50p 50p 1.95n 4n 2)
VCS1 seq_csel1 0 pulse(0 {vddd} 11n 50p 50p 1.95n 4n 2)
VCS2 seq_csel2 0 pulse(0 {vddd} 19n 50p 50p 1.95n 4n 2)
VCS3 seq_csel3 0 pulse(0 {vddd} 27n 50p 50p 1.95n 4n 2)
VSAE seq_sae 0 pulse(0 {vddd} 4n 50p 50p 0.95n 4n 8)
VLOW seq_low 0 0

* stand-in wordlines, active low: the true side of column c at read 2c, the complement side at read 2c + 1.
* Each opens 0.85 ns before SAE, just under the lead of the wordline on SAE at the slices in the macro
* testbench behind the sense delay (0.89 ns at ss_cold, 0.95 ns at tt), and closes with the phases.
VON0 on0_n 0 pulse({vddd} 0 3.15n 50p 50p 1.8n 8n 1)
VONB0 onb0_n 0 pulse({vddd} 0 7.15n 50p 50p 1.8n 8n 1)
VON1 on1_n 0 pulse({vddd} 0 11.15n 50p 50p 1.8n 8n 1)
VONB1 onb1_n 0 pulse({vddd} 0 15.15n 50p 50p 1.8n 8n 1)
VON2 on2_n 0 pulse({vddd} 0 19.15n 50p 50p 1.8n 8n 1)
VONB2 onb2_n 0 pulse({vddd} 0 23.15n 50p 50p 1.8n 8n 1)
VON3 on3_n 0 pulse({vddd} 0 27.15n 50p 50p 1.8n 8n 1)
VONB3 onb3_n 0 pulse({vddd} 0 31.15n 50p 50p 1.8n 8n 1)

* inputs through the kit's buffers
XBEQ0 EQ0 seq_eq0 VDDD 0 sg13g2_buf_2
XBEQ1 EQ1 seq_eq1 VDDD 0 sg13g2_buf_2
XBEQ2 EQ2 seq_eq2 VDDD 0 sg13g2_buf_2
XBEQ3 EQ3 seq_eq3 VDDD 0 sg13g2_buf_2
XBCS0 CSEL0 seq_csel0 VDDD 0 sg13g2_buf_2
XBCS1 CSEL1 seq_csel1 VDDD 0 sg13g2_buf_2
XBCS2 CSEL2 seq_csel2 VDDD 0 sg13g2_buf_2
XBCS3 CSEL3 seq_csel3 VDDD 0 sg13g2_buf_2
XBSAE SAE seq_sae VDDD 0 sg13g2_buf_2
XBWE WE seq_low VDDD 0 sg13g2_buf_2
XBWA WA seq_low VDDD 0 sg13g2_buf_2
XBD D seq_low VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP_N VDDD VDDD 0 sg13g2_buf_2
XBON0 ON0 on0_n VDDD 0 sg13g2_buf_2
XBONB0 ONB0 onb0_n VDDD 0 sg13g2_buf_2
XBON1 ON1 on1_n VDDD 0 sg13g2_buf_2
XBONB1 ONB1 onb1_n VDDD 0 sg13g2_buf_2
XBON2 ON2 on2_n VDDD 0 sg13g2_buf_2
XBONB2 ONB2 onb2_n VDDD 0 sg13g2_buf_2
XBON3 ON3 on3_n VDDD 0 sg13g2_buf_2
XBONB3 ONB3 onb3_n VDDD 0 sg13g2_buf_2

* cell stand-ins: a pmos mirror of a 5 uA reference, switched onto one bitline
IREF BIAS 0 5u
XREF BIAS BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XS0 s0 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XW0 BL0 ON0 s0 VDDA sg13_lv_pmos w=1u l=0.13u
XSB0 sb0 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XWB0 BLB0 ONB0 sb0 VDDA sg13_lv_pmos w=1u l=0.13u
XS1 s1 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XW1 BL1 ON1 s1 VDDA sg13_lv_pmos w=1u l=0.13u
XSB1 sb1 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XWB1 BLB1 ONB1 sb1 VDDA sg13_lv_pmos w=1u l=0.13u
XS2 s2 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XW2 BL2 ON2 s2 VDDA sg13_lv_pmos w=1u l=0.13u
XSB2 sb2 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XWB2 BLB2 ONB2 sb2 VDDA sg13_lv_pmos w=1u l=0.13u
XS3 s3 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XW3 BL3 ON3 s3 VDDA sg13_lv_pmos w=1u l=0.13u
XSB3 sb3 BIAS VDDA VDDA sg13_lv_pmos w=1u l=2u
XWB3 BLB3 ONB3 sb3 VDDA sg13_lv_pmos w=1u l=0.13u

* bitline and column supply loads of 16 rows
CBL0 BL0 0 27f
CBLB0 BLB0 0 27f
CBL1 BL1 0 27f
CBLB1 BLB1 0 27f
CBL2 BL2 0 27f
CBLB2 BLB2 0 27f
CBL3 BL3 0 27f
CBLB3 BLB3 0 27f
CVDDC0 VDDC0 0 30f
CVDDC1 VDDC1 0 30f
CVDDC2 VDDC2 0 30f
CVDDC3 VDDC3 0 30f

XDP BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3
+ WA SAE WE SLEEP_N D Q VDDA 0 doolatch_datapath

* output load
XLQ LQ Q VDDD 0 sg13g2_buf_1
CQ Q 0 10f

.control
set num_threads=1
save v(VDDA) v(Q) v(BL0) v(BLB0) v(BL3) v(BLB3)
tran 20p 35n

* read k is sampled at 6.9 + 4k ns, just before the next SAE; even reads expect 1
let half = 0.5 * v(VDDA)[0]
meas tran q0 find v(Q) at=6.9n
meas tran q1 find v(Q) at=10.9n
meas tran q2 find v(Q) at=14.9n
meas tran q3 find v(Q) at=18.9n
meas tran q4 find v(Q) at=22.9n
meas tran q5 find v(Q) at=26.9n
meas tran q6 find v(Q) at=30.9n
meas tran q7 find v(Q) at=34.9n
let reads_ok = (q0 gt half) + (q1 lt half) + (q2 gt half) + (q3 lt half)
let reads_ok = reads_ok + (q4 gt half) + (q5 lt half) + (q6 gt half) + (q7 lt half)
print q0 q1 q2 q3 q4 q5 q6 q7
print reads_ok

* sense input level on the true side of column 0 just before the SAE of read 0
meas tran standin_bl find v(BL0) at=3.95n
.endc
.end
