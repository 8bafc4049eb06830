# Footer testbench gives no clamp level at -40 C and 1.32 V

## Finding

With the first clamp, the footer testbench gave no figure for clamp_mv (rows sleep_clamp_low and sleep_clamp_high) at two crossings, ff at 1.32 V and -40 C and fs at 1.32 V and -40 C. All 256 cells had lost their stored state in sleep (Q - QB below 2 pV in every cell), with VSSC at 598 mV at ff and 581 mV at fs and the supply drawing 110 uA and 33 uA. At ss, 1.32 V and -40 C the same testbench held every cell, with the clamp at 560.6 mV.

## Cause

At both failing crossings the direct operating point did not converge, and ngspice fell back to dynamic gmin stepping, which settled every cell at its symmetric point (Q = QB) with current through both inverters. The clamp's reference ladder carried well under 1 pA there, as at ss_cold (note "Operating point of the sleeping array at ss_cold").

The testbench also guessed each cell's low node and VSSC at 0 V, while in sleep they settle near 0.5 V. From that start the half-supply clamp needed gmin stepping at fs, 1.32 V, -40 C, and at sf, 1.32 V, 85 C the direct solution converged onto the metastable state itself. The absence of gmin stepping in the log is therefore not enough, and the post's check of every cell is needed.

## Fix

The clamp takes its reference from a string of three single 0.15/10 um pmos diodes and the mirror diode, with at least 15 pA in every branch at ss_cold, and the testbench guesses each low node and VSSC at 0.5 V. The direct operating point converged with every cell held at all three -40 C, 1.32 V crossings, and no log shows gmin or source stepping:

| Crossing | Options of `signoff sim signoff/doolatch.toml footer` | clamp_mv | wake_ns | sleep_na |
|---|---|---|---|---|
| ss, 1.32 V, -40 C | `--corner ss_cold --at vdd=1.32 --at vddd=1.32` | 512.8 | 0.326 | 1.625 |
| ff, 1.32 V, -40 C | `--corner ff_hot --at temp=-40` | 512.3 | 0.271 | 34.93 |
| fs, 1.32 V, -40 C | `--corner fs_hot --at vdd=1.32 --at vddd=1.32 --at temp=-40` | 515.5 | 0.301 | 12.13 |

The other corners and crossings are in the note "Operating point of the sleeping array at ss_cold". Sleep entry from the awake state was simulated at ss_cold and tt only (note "Clamp relaxation at sleep entry").
