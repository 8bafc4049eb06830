* doolatch sense amplifier: separated flip-flop current-mode sense amplifier, rearranged for a 1.08 V supply
.subckt doolatch_sense DL DLB SAE SLEEP_N Q VDD VSS

* sae buffer
XBN1 saeb SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one small gate on the sequencer line
XBP1 saeb SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XBN1
XBN2 sael saeb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives 10 um of gate in under 50 ps
XBP2 sael saeb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XBN2

* sleep buffer
XSLN1 sleepb SLEEP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XSLP1 sleepb SLEEP_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSLN1
XSLN2 awake sleepb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the 9 um2 of input load gate, which only changes at sleep entry and exit
XSLP2 awake sleepb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSLN2

* input loads, on while awake: the data lines rest at ground and carry no current in standby.
* Their gates go low in sleep, because 9 um2 of thin oxide at the full supply tunnels about 70 nA at ff_hot
* (estimate from the kit's 8 nA/um2 at 1.32 V and 85 C).
XN1 DL awake VSS VSS sg13_lv_nmos w=1.4u l=3.2u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ R_in 6.9 kohm at tt (5.5 to 9.7k), 4.5 um2 for matching
XN2 DLB awake VSS VSS sg13_lv_nmos w=1.4u l=3.2u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ as XN1

* separating switches
XN7 sa sael DL VSS sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 mV at 150 uA of regeneration current; 1 um2 keeps its mismatch out of the offset
XN8 sb sael DLB VSS sg13_lv_nmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XN7

* flip-flop
XN5 A B sa VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2 for the offset; the shortest length at that area, 0.93 ns at ss_cold
XN6 B A sb VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XN5
XP1 A B VDD VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 um2 for the offset
XP2 B A VDD VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XP1

* precharge
XP3 A sael VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores the losing output within 0.3 ns of SAE falling
XP4 B sael VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XP3

* output isolation
* The latch state would otherwise load A and B unequally and shift the offset with the previous data.
XIN1 setin B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong nmos puts the trip below the dip of the winning output
XIP1 setin B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XIN1
XIN2 rstin A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XIN1
XIP2 rstin A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XIN1

* nor sr latch
XLN1 held rstin VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ latch, no timing load
XLN2 held heldb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XLN1
XLP1 lp1 rstin VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair of two, twice the nmos
XLP2 held heldb lp1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XLP1
XLN3 heldb setin VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XLN1
XLN4 heldb held VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XLN1
XLP3 lp2 setin VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XLP1
XLP4 heldb held lp2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XLP1

* q driver
XQN Q heldb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one sg13g2_buf_1 and 10 fF in about 50 ps
XQP Q heldb VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XQN
.ends doolatch_sense
