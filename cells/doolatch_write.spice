* doolatch write driver: p-type separated flip-flop current-mode write driver
.subckt doolatch_write DL DLB WE D VDD VSS

* input buffers
XWN1 web WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XWP1 web WE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN1
XDN1 dinv D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XDP1 dinv D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XDN1
XDN2 dbuf dinv VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one set gate
XDP2 dbuf dinv VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XDN2

* flip-flop: one is high when D is 1, zero when D is 0
XFN1 one zero VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds the flip-flop only, no timing load
XFP1 one zero VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, so that the set stack overrides it
XFN2 zero one VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XFN1
XFP2 zero one VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XFP1

* set by D while WE is low; the stack is open while WE is high, so D may change as WE falls
XSN1 one web sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair twice the flip-flop's pmos and more
XSN2 sn1 dinv VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XSN1
XSN3 zero web sn2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XSN1
XSN4 sn2 dbuf VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XSN1

* separated current sources, on the data lines only while WE is high
XPW1 ps1 web VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ separating switch, its drop small against XNS1
XNS1 ps1 one DL VSS sg13_lv_nmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ sets the lift of DL against R_in of the sense input; an nmos like R_in, so the lift follows the nmos corner (0.23 to 0.46 V)
XPW2 ps2 web VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XPW1
XNS2 ps2 zero DLB VSS sg13_lv_nmos w=0.4u l=0.5u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XNS1, for DLB
.ends doolatch_write
