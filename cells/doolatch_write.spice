* doolatch write driver: separated current-mode write driver, p-type
.subckt doolatch_write DL DLB WE D VDD VSS

* input buffers
XWN1 web WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XWP1 web WE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN1
XWN2 wel web VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives 2 um of gate
XWP2 wel web VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XWN2
XDN1 dinv D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XDP1 dinv D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XDN1
XDN2 dbuf dinv VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives 2.5 um of gate, settles a cycle before WE
XDP2 dbuf dinv VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XDN2

* data-selected current sources, separated from the data lines by the WE switches
XP5 ps1 dinv VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ lifts DL to 0.73 to 0.88 of the supply against R_in
XP7 DL web ps1 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XP5
XP6 ps0 dbuf VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XP5, for DLB
XP8 DLB web ps0 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as XP5, for DLB

* opposite line held low
* The WE switch sits on the data line, so that with WE low neither line sees a device that D turns on.
XN11 DLB wel ns1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds DLB under 30 mV against the old 1 node of the cell
XN9 ns1 dbuf VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN11
XN12 DL wel ns0 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN11, for DL
XN10 ns0 dinv VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN11, for DL
.ends doolatch_write
