* doolatch column periphery: equalisers, 4:1 pass-gate mux and column-supply write assist of one slice
.subckt doolatch_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA DL DLB SLEEP_N VDD VSS

* assist window buffer
XWN1 wab WA vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XWP1 wab WA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN1
XWN2 wal wab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives four nand inputs
XWP2 wal wab vddg VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XWN2
XWN3 war WA vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the reset switch apart from wab, whose 3 um of gate would add 50 ps to the assist at ss_cold
XWP3 war WA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN3

* sleep gating
* In sleep every first stage holds its output high and every second stage its output low, so only the
* device that is off in sleep sits behind the gate and each output keeps its level.
XSLN1 sleepb SLEEP_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one small gate on the sequencer line; turns the 8 um header on 0.24 ns after SLEEP_N at ss_cold
XSLP1 sleepb SLEEP_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only moves at sleep entry
XSLN2 awake sleepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only moves at sleep entry
XSLP2 awake sleepb VDD VDD sg13_lv_pmos w=1.2u l=0.2u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ off in sleep, so 0.2 um long; drives 6 um of footer and reset gate, awake at 90 % 0.38 ns after SLEEP_N at ss_cold
XSH vddg sleepb VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ header of the 12.6 um of second-stage pmos; 8 um holds CSEL to pass within 15 ps of the ungated stage at ss_cold
XSF vssg awake VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ footer of the 3.8 um of first-stage nmos

* column 0
XEN0a eqb0 EQ0 vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XEP0a eqb0 EQ0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XEN0a
XEN0b clamp0 eqb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives 1.2 um of clamp gate
XEP0b clamp0 eqb0 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XEN0b
XCL0 BL0 clamp0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clamp: cell current of an unselected column under 40 mV
XCLB0 BLB0 clamp0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XCL0
XSN0a cselb0 CSEL0 vssg VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives XSN0b and XSP0b
XSP0a cselb0 CSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XSN0a
XSN0b pass0 cselb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives 3 um of nmos pass gate and the assist nand
XSP0b pass0 cselb0 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XSN0b
XPG0 BL0 pass0 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ read path: under 1 kohm against the 7 kohm sense input
XPGB0 BLB0 pass0 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XPG0; the write's lift stays under 0.5 V, so no pmos beside it
XAN0a assistb0 wal an0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nand of WA and the column select, series pair twice the single
XAN0b an0 pass0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAP0a assistb0 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAP0b assistb0 pass0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAN0c assist0 assistb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives 8 um of header and switch gate; assist0 follows wal by 0.19 ns at ss_cold
XAP0c assist0 assistb0 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XAN0c
XH0 VDDC0 assist0 VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ header: 6 um keeps VDDC within 12 mV of VDDA at the wordline fall against the written cell's current into its lifted bitline (3 um left 23 mV at fs_hot); its drop under read current is not measured
XAS0 VDDC0 assist0 share VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ share switch, gate at VDDA: conducts down to the collapse level, where a pmos stops near |Vtp|

* column 1
XEN1a eqb1 EQ1 vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP1a eqb1 EQ1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN1b clamp1 eqb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP1b clamp1 eqb1 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL1 BL1 clamp1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB1 BLB1 clamp1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN1a cselb1 CSEL1 vssg VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP1a cselb1 CSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN1b pass1 cselb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP1b pass1 cselb1 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG1 BL1 pass1 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB1 BLB1 pass1 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN1a assistb1 wal an1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN1b an1 pass1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1a assistb1 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1b assistb1 pass1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN1c assist1 assistb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1c assist1 assistb1 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH1 VDDC1 assist1 VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as column 0
XAS1 VDDC1 assist1 share VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as column 0

* column 2
XEN2a eqb2 EQ2 vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP2a eqb2 EQ2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN2b clamp2 eqb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP2b clamp2 eqb2 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL2 BL2 clamp2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB2 BLB2 clamp2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN2a cselb2 CSEL2 vssg VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP2a cselb2 CSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN2b pass2 cselb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP2b pass2 cselb2 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG2 BL2 pass2 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB2 BLB2 pass2 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN2a assistb2 wal an2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN2b an2 pass2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2a assistb2 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2b assistb2 pass2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN2c assist2 assistb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2c assist2 assistb2 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH2 VDDC2 assist2 VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as column 0
XAS2 VDDC2 assist2 share VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as column 0

* column 3
XEN3a eqb3 EQ3 vssg VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP3a eqb3 EQ3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN3b clamp3 eqb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP3b clamp3 eqb3 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL3 BL3 clamp3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB3 BLB3 clamp3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN3a cselb3 CSEL3 vssg VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP3a cselb3 CSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN3b pass3 cselb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP3b pass3 cselb3 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG3 BL3 pass3 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB3 BLB3 pass3 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN3a assistb3 wal an3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN3b an3 pass3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3a assistb3 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3b assistb3 pass3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN3c assist3 assistb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3c assist3 assistb3 vddg VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH3 VDDC3 assist3 VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as column 0
XAS3 VDDC3 assist3 share VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as column 0
* share capacitor, one a slice: one column of a slice is written at a time
XAR share war reset VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ resets the capacitor to ground while WA is low and the slice is awake; 3 um takes it from the supply under 50 mV 1.4 ns after SLEEP_N at ss_cold
XAW reset awake VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ lets the capacitor float up in sleep, where the off share switches leak 17.6 nA into it; on SLEEP_N itself its gate slowed that line's rise from 96 to 309 ps in the macro
XAC share VSS cap_cmim w=14u l=14u $ mim, keeps its value at low bias: 296 fF against about 104 fF of column supply takes VDDC to 0.15 to 0.33 V over the corners and samples (write testbench), set at ff_hot
.ends doolatch_colmux
