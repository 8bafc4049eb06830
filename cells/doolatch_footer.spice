* doolatch sleep rail: footer for the cell loads' sources, and the clamp that holds VSSC in sleep
.subckt doolatch_footer SLEEP_N VSSC VDD VSS

* sleep_n buffer
XBN1 sleepb SLEEP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XBP1 sleepb SLEEP_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XBN1
XBN2 awake sleepb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the footer off in about 0.1 ns; only 0.13 um2 of gate at VDD in sleep
XBP2 awake sleepb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ charges the 20 um footer gate in about 0.1 ns at ss_cold

* footer
XF VSSC awake VSS VSS sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ about 100 ohm at ss_cold by hand, so a write's load current should move VSSC by a few mV; not simulated; minimum length, since a longer nmos leaks more in sleep

* Reference ladder. Seven equal pmos diodes, each in its own well with its bulk on its source,
* share VDD equally at every corner, so r2 sits at 2/7 of VDD and each diode at 1/7.
XR1 r6 r6 VDD VDD sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1/7 of VDD in weak inversion: 2.7 nA at ff_hot, 8 um2 for matching
XR2 r5 r5 r6 r6 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1
XR3 r4 r4 r5 r5 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1
XR4 r3 r3 r4 r4 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1
XR5 r2 r2 r3 r3 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1
XR6 r1 r1 r2 r2 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1
XR7 VSS VSS r1 r1 sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XR1

* follower bias, four ladder currents
XC1 mirror r6 VDD VDD sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ four times XR1 at the same gate voltage
XC2 mirror mirror VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length: a long nmos leaks more than the 0.8 nA it must mirror at fs_hot
XC3 follow mirror VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XC2

* Clamp. XS follows r2 one ladder step up at half the ladder's current density, and drives the
* shunt XK through its drain, so the array's leakage flows in XK and not in XS.
XS follow r2 VSSC VSSC sg13_lv_pmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ twice XC1 for half its density, about 20 mV below 3/7 of VDD to centre the window; own well on VSSC
XK VSSC follow VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ sinks 1 uA with its gate 0.3 V below VSSC at ff_hot and a few nA at the cold corners
.ends
