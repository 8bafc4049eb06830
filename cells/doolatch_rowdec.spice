* doolatch_rowdec
* Every nmos is at the kit's minimum length: its off current rises with length
* (reverse short-channel effect), from 1.9 nA/um at 0.13 um to 5.4 nA/um at
* 0.2 um (ff, 85 C). Only a pmos that is off in standby and not behind the
* wordline header gets a longer channel.

* address input buffer
.subckt doolatch_rowdec_input A A_B A_BUF VDD VSS
* smallest load on the sequencer output
XN1 A_B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* off in standby for one address state, not timed
XP1 A_B A VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* two nand3 inputs that settle a cycle before wlen
XN2 A_BUF A_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* as XP1
XP2 A_BUF A_B VDD VDD sg13_lv_pmos w=0.8u l=0.2u ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends doolatch_rowdec_input

* predecode line: nand3 of wlen and two address bits, then the line driver
* WLEN is at the top of the stack because it arrives last.
.subckt doolatch_rowdec_predecode EN X Y LINE VDRV VDD VSS
* stack of three into the line driver gate
XN1 LINE_B EN MID1 VSS sg13_lv_nmos w=1.7u l=0.13u ad=0.578p as=0.578p pd=4.08u ps=4.08u
XN2 MID1 X MID2 VSS sg13_lv_nmos w=1.7u l=0.13u ad=0.578p as=0.578p pd=4.08u ps=4.08u
XN3 MID2 Y VSS VSS sg13_lv_nmos w=1.7u l=0.13u ad=0.578p as=0.578p pd=4.08u ps=4.08u
* on in standby; sets the line fall at the end of an access
XP1 LINE_B EN VDD VDD sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
XP2 LINE_B X VDD VDD sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
XP3 LINE_B Y VDD VDD sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u
* discharges four nand2 inputs and the line wire
XN4 LINE LINE_B VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* charges the same from the gated rail, so minimum length
XP4 LINE LINE_B VDRV VDD sg13_lv_pmos w=5.6u l=0.13u ad=1.904p as=1.904p pd=11.88u ps=11.88u
* line along the 16 rows, estimated
CLINE LINE VSS 10f
.ends doolatch_rowdec_predecode

* row: nand2 and wordline driver
.subckt doolatch_rowdec_row LOW HIGH WL VDRV VDD VSS
* pulls the driver gate (about 25 fF) down for the wordline rise
XN1 WL_B LOW MID VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN2 MID HIGH VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* on in standby; raises the driver gate for the wordline fall
XP1 WL_B LOW VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 WL_B HIGH VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wordline fall under 100 ps at ss_cold into 60 fF
XN3 WL WL_B VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wordline rise near 110 ps at ss_cold into 60 fF; gated rail, so minimum length
XP3 WL WL_B VDRV VDD sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
.ends doolatch_rowdec_row

.subckt doolatch_rowdec A0 A1 A2 A3 WLEN SLEEP_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* wlen buffer
* about 7 fF on the sequencer output, estimated from the gate area
XN1 WLEN_B WLEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* on in standby; its rise starts the wordline fall
XP1 WLEN_B WLEN VDD VDD sg13_lv_pmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
* eight nand3 inputs and their wire, for the wordline fall
XN2 WLEN_BUF WLEN_B VSS VSS sg13_lv_nmos w=3.3u l=0.13u ad=1.122p as=1.122p pd=7.28u ps=7.28u
* off in standby: 0.2 um leaks a quarter of 0.13 um at ff_hot
XP2 WLEN_BUF WLEN_B VDD VDD sg13_lv_pmos w=4.5u l=0.2u ad=1.53p as=1.53p pd=9.68u ps=9.68u
CWLEN WLEN_BUF VSS 5f

* wordline header
* The line and wordline drivers take their supply VDRV through one header that
* follows SLEEP_N, so it is on whenever the macro is awake and its gate does not
* switch on an access. In sleep the drivers' leakage sees the header in series,
* and VDRV settles below VDD (35 mV at ss_cold, 230 mV at ff_hot).
* VDRV within 10 mV of VDD 0.33 ns after SLEEP_N rises at ss_cold, simulated
XN3 HEADER_B SLEEP_N VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* header turn-off at sleep entry is not timed
XP3 HEADER_B SLEEP_N VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* one wordline and two predecode lines at a time, VDRV dips 83 mV at ss_cold (rowdec_check)
XP4 VDRV HEADER_B VDD VDD sg13_lv_pmos w=60u l=0.13u ad=20.4p as=20.4p pd=120.7u ps=120.7u
* rail along the 16 rows, estimated
CVDRV VDRV VSS 10f

* address buffers
XI0 A0 A0_B A0_BUF VDD VSS doolatch_rowdec_input
XI1 A1 A1_B A1_BUF VDD VSS doolatch_rowdec_input
XI2 A2 A2_B A2_BUF VDD VSS doolatch_rowdec_input
XI3 A3 A3_B A3_BUF VDD VSS doolatch_rowdec_input

* predecoders, LOW from A1 A0 and HIGH from A3 A2
XL0 WLEN_BUF A0_B A1_B LOW0 VDRV VDD VSS doolatch_rowdec_predecode
XL1 WLEN_BUF A0_BUF A1_B LOW1 VDRV VDD VSS doolatch_rowdec_predecode
XL2 WLEN_BUF A0_B A1_BUF LOW2 VDRV VDD VSS doolatch_rowdec_predecode
XL3 WLEN_BUF A0_BUF A1_BUF LOW3 VDRV VDD VSS doolatch_rowdec_predecode
XH0 WLEN_BUF A2_B A3_B HIGH0 VDRV VDD VSS doolatch_rowdec_predecode
XH1 WLEN_BUF A2_BUF A3_B HIGH1 VDRV VDD VSS doolatch_rowdec_predecode
XH2 WLEN_BUF A2_B A3_BUF HIGH2 VDRV VDD VSS doolatch_rowdec_predecode
XH3 WLEN_BUF A2_BUF A3_BUF HIGH3 VDRV VDD VSS doolatch_rowdec_predecode

* rows
XR0 LOW0 HIGH0 WL0 VDRV VDD VSS doolatch_rowdec_row
XR1 LOW1 HIGH0 WL1 VDRV VDD VSS doolatch_rowdec_row
XR2 LOW2 HIGH0 WL2 VDRV VDD VSS doolatch_rowdec_row
XR3 LOW3 HIGH0 WL3 VDRV VDD VSS doolatch_rowdec_row
XR4 LOW0 HIGH1 WL4 VDRV VDD VSS doolatch_rowdec_row
XR5 LOW1 HIGH1 WL5 VDRV VDD VSS doolatch_rowdec_row
XR6 LOW2 HIGH1 WL6 VDRV VDD VSS doolatch_rowdec_row
XR7 LOW3 HIGH1 WL7 VDRV VDD VSS doolatch_rowdec_row
XR8 LOW0 HIGH2 WL8 VDRV VDD VSS doolatch_rowdec_row
XR9 LOW1 HIGH2 WL9 VDRV VDD VSS doolatch_rowdec_row
XR10 LOW2 HIGH2 WL10 VDRV VDD VSS doolatch_rowdec_row
XR11 LOW3 HIGH2 WL11 VDRV VDD VSS doolatch_rowdec_row
XR12 LOW0 HIGH3 WL12 VDRV VDD VSS doolatch_rowdec_row
XR13 LOW1 HIGH3 WL13 VDRV VDD VSS doolatch_rowdec_row
XR14 LOW2 HIGH3 WL14 VDRV VDD VSS doolatch_rowdec_row
XR15 LOW3 HIGH3 WL15 VDRV VDD VSS doolatch_rowdec_row

.ends doolatch_rowdec
