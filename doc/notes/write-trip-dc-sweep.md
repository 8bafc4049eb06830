# Write trip from a shared DC sweep

## Symptom

The first version of `sizing/cell_sweep.py` found the static write trip with a DC sweep of one bitline source shared by 30 mismatch samples of the bitcell. At sf_cold, for the cell with access 0.15/1 um, driver 0.46/0.22 um and load 0.15/6 um, 28 of the 30 samples flipped at exactly 286 mV, while the nominal cell alone flipped at 304 mV.

## Cause

When the first sample flips, the solver fails to continue from the previous point and restarts from a fresh operating point. The samples that have not yet reached their own trip lose their state in that restart, so every later trip is the trip of the weakest sample.

## Fix

The bitline now rises in a slow transient ramp, 0 V to the supply in 10 us, with each cell started by `.ic`. A transient keeps the state of every other cell while one flips. The same nominal cell then trips at 304.4 mV (a 1 us ramp gave 312.4 mV and a 16 us ramp 304.0 mV), and the 30 samples spread from 282 to 335 mV. `.option method=gear reltol=1e-4` is needed in that deck, because one sweep candidate stopped with "timestep too small" without it.

The same hazard applies to any testbench that puts several bistable cells under one DC sweep.
