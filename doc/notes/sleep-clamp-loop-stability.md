# Sleep clamp loop stability

## Finding

The follower clamp (note "Operating point of the sleeping array at ss_cold") had a phase margin of 15 to 31 degrees at every corner, against the 45 degrees that the project's row sleep_clamp_phase_margin asks for. The figures come from the clamp loop testbench on the schematic, run by hand with that clamp in place of the present one:

| Corner | Level (mV) | Loop gain at 1 Hz (dB) | Crossover (kHz) | Phase margin (degrees) | Peak after entry (mV) | Overshoot (mV) |
|---|---|---|---|---|---|---|
| tt | 484.6 | 29.0 | 121.9 | 30.7 | 485.8 | 1.2 |
| ss_cold | 435.0 | 47.6 | 7.2 | 15.1 | 450.5 | 15.5 |
| ff_hot | 566.7 | 35.0 | 1624 | 20.5 | 576.0 | 9.3 |
| sf_cold | 413.1 | 30.0 | 38.3 | 26.7 | 415.4 | 2.3 |
| fs_hot | 481.2 | 35.3 | 416.3 | 20.2 | 485.2 | 3.9 |

The peaks are from the sleep entry testbench with the same clamp. They stay under 600 mV at every corner, and the ringing after them is what the small margins predict.

## Cause

The loop has two high-impedance nodes. VSSC carries the array's 1 to 1.3 pF, and the node follow sat between two current sources, the drain of the follower XS and the mirror XC3, with only some 10 fF. Both poles lay far below the crossover, so the phase at crossover was close to 180 degrees. The loop gain was set by the currents of XK and XS, and XS's bias was about as large as XK's current at tt and sf_cold (4 and 1 nA), but a sixth to a sixteenth of it at the other corners.

Two changes that kept the follower were simulated first, on the loop testbench:

| Change | Phase margin (degrees) | Why it was dropped |
|---|---|---|
| mim capacitor of 10 by 10 um from VSSC to follow | 59 to 66 at ss_cold, ff_hot and fs_hot, 24 and 31 at sf_cold and tt | the zero it adds lies at XS's transconductance over the capacitor, above the crossover where XS's bias is as large as XK's current; a larger capacitor limits the slew of VSSC at entry to XS's bias over the capacitor, so a capacitor as large as the rail would slow the ff_hot entry to some 20 us by estimate, past the standby testbench's 12 us of sleep |
| diode at follow, mirrored by XK at 10 to 27 times its width | 44 to 58 at sf_cold, over 90 at ff_hot | the diode's current runs through XS, which is in moderate inversion at ff_hot (about 127 mV a factor e), so a mirror ratio that keeps sf_cold above 45 degrees lifts ff_hot to 615 mV |

## Fix

The clamp is now a level-shifted diode. XH, a diode-connected pmos in its own well, carries the mirrored string current from VSSC to the node shifted, which drives XK. VSSC settles where XK sinks the array's leakage with its gate one string diode's voltage below VSSC. The node shifted is held by a diode, so VSSC is the only slow node, and the loop gain at 1 Hz is at most 12.4 dB. The pmos shift and the nmos shunt move in opposite directions over the process skews. The string, its mirror and the footer are unchanged.

| Device | Size (W/L, um) | Connection | Role |
|---|---|---|---|
| XC3 | 1.5/10 | mirror of XC2, drain on shifted | XH's bias, 29 pA at ss_cold and 35 nA at ff_hot |
| XH | 0.15/10 | pmos diode from VSSC to shifted, well on VSSC | the shift, the same device as a string diode |
| XK | 1.2/1 | drain VSSC, gate shifted | sinks the array's leakage; its width sets the level |

Each figure below is from `taskset -c 0,1 signoff sim signoff/doolatch.toml BENCH --corner CORNER` on the schematic.

| Corner | clamp_mv | wake_ns | sleep_na | footer_na | phase_margin_deg | entry_peak_mv | startup_mv |
|---|---|---|---|---|---|---|---|
| tt | 478.1 | 0.323 | 12.10 | 2.577 | 180 | 478.1 | 478.1 |
| ss_cold | 503.4 | 0.522 | 0.356 | 0.019 | 109.3 | 503.4 | 503.4 |
| ff_hot | 574.7 | 0.311 | 360.8 | 31.47 | 104.9 | 575.7 | 574.7 |
| sf_cold | 462.1 | 0.421 | 1.829 | 0.542 | 180 | 462.1 | 462.1 |
| fs_hot | 479.0 | 0.412 | 89.87 | 2.460 | 110.7 | 481.4 | 479.0 |

At tt and sf_cold the loop gain stays under 1 (-5.9 and -8.5 dB at 1 Hz), so there is no crossover and the row reads 180 degrees. VSSC now approaches its level from below at entry and overshoots by at most 2.4 mV (fs_hot). XK is 1.2/1 um so that ff_hot sits at 575 mV, above the 566.7 mV at which the array's standby leakage was last taken, and the sleep current of the footer testbench at ff_hot fell from 367.0 to 360.8 nA. The wake takes 0.522 ns at ss_cold, against 0.461 ns before, because the rail starts 68 mV higher there.

The first sizing had XH's well on VDD (0.3/3 um, XK 0.6/1 um). It met every row at the five corners (494 to 571 mV), but its body effect grew with the supply, and the clamp loop testbench gave 629.4 mV at ss, 1.32 V, -40 C and 617.1 mV at fs, 1.32 V, -40 C. The string's current, and with it the shift, still grows with the supply at the cold crossings, so XH's well is now on its source and XK sets the level. The crossings below are from the clamp loop testbench with `--at` as in the document "Crossings", section "Conditions":

| Crossing | Options | clamp_mv | phase_margin_deg |
|---|---|---|---|
| ss, 1.32 V, -40 C | `--corner ss_cold --at vdd=1.32 --at vddd=1.32` | 579.1 | 180 |
| ff, 1.32 V, -40 C | `--corner ff_hot --at temp=-40` | 531.4 | 180 |
| fs, 1.32 V, -40 C | `--corner fs_hot --at vdd=1.32 --at vddd=1.32 --at temp=-40` | 568.7 | 114.9 |
| ss, 1.08 V, 85 C | `--corner ss_cold --at temp=85` | 456.6 | 118.8 |
| ff, 1.08 V, 85 C | `--corner ff_hot --at vdd=1.08 --at vddd=1.08` | 506.4 | 100.2 |
| sf, 1.32 V, 85 C | `--corner sf_cold --at vdd=1.32 --at vddd=1.32 --at temp=85` | 570.2 | 108.6 |

## Loop gain

The clamp's loop runs inside the footer cell, and no wire of it is a port, so it cannot be broken with a series source. The loop testbench instead drives a 1 A test current into VSSC and then into the node shifted, and reads the impedance matrix Z of the two nodes, every other node included. With Y = Z^-1, det Y = y11 y22 (1 - T) with T = y12 y21 / (y11 y22) = z12 z21 / (z11 z22). The closed loop's poles are the zeros of det Y. y11 and y22 are each node's admittance with the other held, both stable, so the Nyquist criterion applies to T and the loop gain is -T. T includes XH's own conduction between the two nodes, which is why the loop gain at 1 Hz is negative (under 1) at sf_cold. The post takes the phase margin at every unity crossing and prints the least.

## Mismatch

`make clamp-mismatch` runs the clamp loop testbench over 30 mismatch samples at sf_cold and ff_hot (`signoff sim signoff/doolatch.toml clamp_loop --corner CORNER --samples 30`, schematic), about 15 CPU minutes a corner. It is not a row, because its cost would double the clamp's share of the CI budget.

| Corner | Samples with a figure | clamp_mv, least to most (mV) | Mean (mV) | Sigma (mV) | phase_margin_deg, least |
|---|---|---|---|---|---|
| sf_cold | 30 | 453.9 to 468.8 | 461.1 | 3.17 | 180 |
| ff_hot | 29 | 566.8 to 586.0 | 575.3 | 4.89 | 103.6 |

Under mismatch the direct operating point of the whole array sometimes fails from the cells' first guess (vssc_guess 0.5), and gmin stepping then leaves cells metastable, so the testbench tries 0.6 and 0.4 as well and its post refuses a metastable cell. Samples 3 and 6 at sf_cold needed the second guess. Sample 22 at ff_hot found no direct solution from any guess, nor from 0.57 V or with looser tolerances, and its run was stopped after 10 minutes, so the target fails as it stands. A transient of that sample from the stored pattern (by hand, `.ic` in place of `.nodeset`, 30 us) held every cell and settled at 579.0 mV.

## Open

No extracted layout was simulated, and the standby testbench was not run again with this clamp.
