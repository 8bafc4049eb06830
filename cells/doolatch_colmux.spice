* doolatch column periphery: equalisers, 4:1 pass-gate mux and column-supply write assist of one slice
.subckt doolatch_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3
+ CSEL0 CSEL1 CSEL2 CSEL3 WA DL DLB VDD VSS

* assist window buffer
XWN1 wab WA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XWP1 wab WA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN1
XWN2 wal wab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives four nand inputs
XWP2 wal wab VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XWN2

* column 0
XEN0a eqb0 EQ0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XEP0a eqb0 EQ0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XEN0a
XEN0b clamp0 eqb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives 1.2 um of clamp gate
XEP0b clamp0 eqb0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XEN0b
XCL0 BL0 clamp0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clamp: cell current of an unselected column under 40 mV
XCLB0 BLB0 clamp0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XCL0
XSN0a cselb0 CSEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the pmos pass gates and XSN0b
XSP0a cselb0 CSEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XSN0a
XSN0b pass0 cselb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives 3 um of nmos pass gate and the assist nand
XSP0b pass0 cselb0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XSN0b
XPG0 BL0 pass0 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ read path: under 1 kohm against the 7 kohm sense input
XPGB0 BLB0 pass0 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XPG0
XPP0 BL0 cselb0 DL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ write path: passes the lift that the nmos stops near 0.5 V at sf_cold
XPPB0 BLB0 cselb0 DLB VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XPP0
XAN0a assistb0 wal an0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nand of WA and the column select, series pair twice the single
XAN0b an0 pass0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAP0a assistb0 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAP0b assistb0 pass0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAN0a
XAN0c assist0 assistb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ turns the header off within 50 ps
XAP0c assist0 assistb0 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XAN0c
XH0 VDDC0 assist0 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ header: back within 8 mV of VDDA one cycle after WA falls at every corner (write testbench); its drop under read current is not measured
XAS0 VDDC0 assistb0 share0 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ share switch: connects the discharged capacitor to the column supply during the assist
XAR0 share0 assistb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ resets the capacitor to ground outside the assist
XAC0 VSS share0 VSS VSS sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ share capacitor against about 60 fF of column supply: VDDC falls by 0.30 to 0.43 V over the corners (write testbench)

* column 1
XEN1a eqb1 EQ1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP1a eqb1 EQ1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN1b clamp1 eqb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP1b clamp1 eqb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL1 BL1 clamp1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB1 BLB1 clamp1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN1a cselb1 CSEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP1a cselb1 CSEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN1b pass1 cselb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP1b pass1 cselb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG1 BL1 pass1 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB1 BLB1 pass1 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPP1 BL1 cselb1 DL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPPB1 BLB1 cselb1 DLB VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN1a assistb1 wal an1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN1b an1 pass1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1a assistb1 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1b assistb1 pass1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN1c assist1 assistb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP1c assist1 assistb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH1 VDDC1 assist1 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0
XAS1 VDDC1 assistb1 share1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XAR1 share1 assistb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XAC1 VSS share1 VSS VSS sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0

* column 2
XEN2a eqb2 EQ2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP2a eqb2 EQ2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN2b clamp2 eqb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP2b clamp2 eqb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL2 BL2 clamp2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB2 BLB2 clamp2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN2a cselb2 CSEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP2a cselb2 CSEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN2b pass2 cselb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP2b pass2 cselb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG2 BL2 pass2 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB2 BLB2 pass2 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPP2 BL2 cselb2 DL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPPB2 BLB2 cselb2 DLB VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN2a assistb2 wal an2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN2b an2 pass2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2a assistb2 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2b assistb2 pass2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN2c assist2 assistb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP2c assist2 assistb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH2 VDDC2 assist2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0
XAS2 VDDC2 assistb2 share2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XAR2 share2 assistb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XAC2 VSS share2 VSS VSS sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0

* column 3
XEN3a eqb3 EQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XEP3a eqb3 EQ3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEN3b clamp3 eqb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XEP3b clamp3 eqb3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XCL3 BL3 clamp3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XCLB3 BLB3 clamp3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as column 0
XSN3a cselb3 CSEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP3a cselb3 CSEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XSN3b pass3 cselb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XSP3b pass3 cselb3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XPG3 BL3 pass3 DL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPGB3 BLB3 pass3 DLB VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPP3 BL3 cselb3 DL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XPPB3 BLB3 cselb3 DLB VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as column 0
XAN3a assistb3 wal an3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN3b an3 pass3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3a assistb3 wal VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3b assistb3 pass3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAN3c assist3 assistb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as column 0
XAP3c assist3 assistb3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XH3 VDDC3 assist3 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0
XAS3 VDDC3 assistb3 share3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as column 0
XAR3 share3 assistb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as column 0
XAC3 VSS share3 VSS VSS sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as column 0
.ends doolatch_colmux
