# Share capacitor reset at wake

## Finding

The column periphery's NMOS share switches (2/0.13 um, gate on assist0 to assist3) are off in sleep with the column supply on one side and the share capacitor on the other, and leaked 17.6 nA a slice into it at ff_hot, because the reset device XAR (1/0.13 um, gate on wab) held the capacitor at ground in sleep.

A 1/0.13 um NMOS in series with XAR, gated by the column periphery's awake line (note "Sleep current of the data path slice"), cuts the path in sleep, and the capacitor floats up towards the column supply. At wake the pair must then bring 296 fF from up to the supply back under 50 mV before the first assist. In a testbench run by hand on the schematic slice at ss_cold, with the capacitor starting at the supply, the 1 um pair took 4.08 ns from the rise of SLEEP_N, longer than the two wake cycles.

## Sizing

Widening the pair showed two further faults, each seen in the same hand-run testbench at ss_cold. The first three rows below have XSLN1 at 0.3 um and XSLP2 at 0.75/0.2 um.

| Pair | Gate of the series device | SLEEP_N to share under 50 mV (ns) |
|---|---|---|
| XAR 1 um, series 1 um | awake | 4.08 |
| XAR 3 um, series 3 um | awake | 1.60 |
| XAR 3 um, series 3 um | SLEEP_N | 1.13 |
| XAR 3 um, series 3 um | awake, with XSLN1 0.5 um and XSLP2 1.2/0.2 um | 1.43 |

A 3 um XAR on wab adds 3 um of gate to the node that starts the assist. With CSEL0 and WA rising together on the slice without the sleep gating, WA to assist0 at 90 % went from 406 to 456 ps. XAR therefore has its own driver on WA (XWN3, XWP3, output war), which also turns it off before the share switches turn on, since the assist follows WA through three stages.

With the series device XAW on SLEEP_N itself the reset starts at the wake edge, but in the standby testbench at ff_hot (extracted slice) the four slices' XAW and sleep buffer inputs, 15 um of gate width, slowed SLEEP_N's rise from 96 to 309 ps (10 to 90 %), and VSSC then fell under 50 mV 370 ps after SLEEP_N's mid-point instead of 331 ps, because the footer's gate is on the same line.

## Fix

XAW is on the column periphery's awake line, and the sleep buffer drives it faster: XSLN1 is 0.5 um, and XSLP2 is 1.2/0.2 um in two fingers. At ss_cold awake reaches 90 % 0.38 ns after SLEEP_N, and the capacitor is under 50 mV 1.43 ns after it, from the supply. The series pair gives the reset about 1.5 um of effective width while awake, more than the single 1 um XAR before. The write testbench's figures with the pair are in the note "Sleep gating of the column periphery".

On the extracted slice the same testbench at ss_cold gives 1.59 ns from SLEEP_N to the capacitor under 50 mV, and 0.43 ns to awake at 90 %. That leaves the capacitor back within the two wake cycles after SLEEP_N, with the first assist at least a cycle later.

The capacitor's level at the end of a long sleep was not measured. It settles where the share switches' leakage equals XAW's, and starting from the supply bounds it.
