* doolatch sense timing: delays SAE behind the wordline, so that the data lines build the cell's difference
.subckt doolatch_sense_delay SAE SAE_LATE VDD VSS

* input
XN1 s1 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one small gate on the sequencer line
XP1 s1 SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XN1

* delay
* Long channels set the delay, 0.57 ns at ss, 1.08 V and 85 C and 0.31 ns at ff_hot. Like the data lines'
* settling through the sense input's long nmos, it is slowest at the slow corner and hot.
XN2 s2 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3 um: the window at ss, 1.08 V and 85 C grows from 0.56 to 1.10 ns, the data lines' difference at the decision from 27-46 to 51-62 mV
XP2 s2 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XN2, twice the nmos for equal edges
XN3 s3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN2
XP3 s3 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XP2
XN4 s4 s3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XN2
XP4 s4 s3 VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XP2

* driver
XN5 s5 s4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ fan-out of four into the last stage
XP5 s5 s4 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XN5
XN6 SAE_LATE s5 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ four slices' SAE inputs and the line, about 20 fF
XP6 SAE_LATE s5 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XN6

* SAE line along the four slices, about 61 um, estimated
CLINE SAE_LATE VSS 10f
.ends doolatch_sense_delay
