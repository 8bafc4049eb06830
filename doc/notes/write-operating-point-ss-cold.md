# Operating point of the write testbench at ss_cold

## Finding

In the run of `.ci/run` pinned to two cores on a fresh clone of 2d73e5b, the write testbench gave no value at ss_cold, sample 1. Its starting operating point failed in every fallback (dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, "timestep too small" at node xba0.net1, the internal node of the address buffer), so the run had no waveform and the row write_flip was an error. The other 79 runs of that testbench gave values. The same sample solved in the sign-off runs of 067a3f3 (the old row decoder and the old clamp), 8b105c1 and 8fb2a04 (the new row decoder and the new clamp).

## Cause

Not analysed. 2d73e5b was the only commit that combined the row decoder whose header follows SLEEP_N with the old sleep clamp, whose reference carried about 0.05 pA at ss_cold and whose own testbench could not find an operating point there (note "Operating point of the sleeping array at ss_cold"). The write testbench holds the footer awake but carries the clamp, so the clamp's nodes are the likely part, but that was not shown.

## Fix

None beyond the new clamp, with which both later runs solved all 80 write runs. The testbench still reaches its operating point through dynamic gmin stepping in 79 of the 80 runs of 8fb2a04, which leaves it close to the edge; a starting guess for the clamp's nodes would make it firmer and was not tried.
