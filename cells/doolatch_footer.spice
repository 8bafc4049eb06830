* doolatch sleep rail: footer for the cell loads' sources, and the clamp that holds VSSC in sleep
.subckt doolatch_footer SLEEP_N VSSC VDD VSS

* sleep_n buffer
XBN1 sleepb SLEEP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XBP1 sleepb SLEEP_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XBN1
XBN2 awake sleepb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the footer off in about 0.1 ns; only 0.13 um2 of gate at VDD in sleep
XBP2 awake sleepb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ charges the 20 um footer gate in about 0.1 ns at ss_cold

* footer
XF VSSC awake VSS VSS sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ about 100 ohm at ss_cold by hand, so a write's load current should move VSSC by a few mV (not simulated); wake 0.52 ns at ss_cold in the footer testbench; minimum length, since a longer nmos leaks more in sleep

* Bias string. Three pmos diodes, each in its own well, and the nmos mirror diode XC2 share VDD,
* so each pmos sits near a third of VDD less XC2's 0.04 to 0.18 V. That deep the string still
* carries 15 pA at ss_cold, well above the solver's tolerances and junction leakage. The pmos are
* single 10 um gates, because stacks of them found no direct operating point in ngspice.
XR1 r2 r2 VDD VDD sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ least width over the PCell's longest gate: 15 pA at ss_cold, 23 nA at ff_hot (simulated)
XR2 r1 r1 r2 r2 sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XR1
XR3 mirror mirror r1 r1 sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XR1

* shift bias
XC2 mirror mirror VSS VSS sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide, so it takes little of the string's voltage and the string keeps 15 pA at ss_cold (simulated)
XC3 shifted mirror VSS VSS sg13_lv_nmos w=1.5u l=10u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5 of XC2 by width: XH's bias, 29 pA at ss_cold and 35 nA at ff_hot (simulated)

* Clamp. XH, a pmos diode in its own well, carries the shift bias from VSSC down to the node
* shifted, so XK's gate sits one string diode's voltage below VSSC, and VSSC settles where XK
* sinks the array's leakage at that gate voltage. The pmos shift and the nmos shunt move in
* opposite directions over the process skews, which keeps the level within 462 to 575 mV over
* the five corners and 457 to 579 mV over the crossings of supply and temperature. The node
* shifted is held by a diode and not by a current source, so VSSC is the clamp's only slow node
* and nothing has to slew at sleep entry (note "Sleep clamp loop stability").
XH shifted shifted VSSC VSSC sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same device as the string's, well on its source: with the well on VDD its body effect rose with the supply and put VSSC at 629 mV at ss, 1.32 V, -40 C
XK VSSC shifted VSS VSS sg13_lv_nmos w=1.2u l=1u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ sets the level, 575 mV at ff_hot, where a lower rail would raise the array's standby leakage; 1.2 um2 of gate for matching; a longer gate is stronger here (reverse short-channel effect)
.ends
