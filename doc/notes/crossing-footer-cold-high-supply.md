# Footer testbench gives no clamp level at -40 C and 1.32 V

## Finding

The footer testbench gives no figure for clamp_mv (rows sleep_clamp_low and sleep_clamp_high) at two crossings, ff at 1.32 V and -40 C and fs at 1.32 V and -40 C. Its measurement stops because all 256 cells have lost their stored state in sleep (Q - QB below 2 pV in every cell). VSSC is 598 mV at ff and 581 mV at fs, inside the 400 to 600 mV window, but the supply draws 110 uA at ff and 33 uA at fs, against about 1 nA at ss, 1.32 V and -40 C, where every cell holds 759 mV of spread and the clamp is at 560.6 mV.

## Cause

At both failing crossings the direct operating point in sleep did not converge and ngspice fell back to dynamic gmin stepping, which settled every cell at its symmetric point (Q = QB) with current flowing through both inverters. At ss, 1.32 V and -40 C no gmin stepping was needed and the cells kept the stored pattern. The testbench version run here takes its sleep state from one operating point with the stored pattern as nodesets, and the fallback loses those nodesets, as in the note "Operating point of the sleeping array at ss_cold". Whether the cells would hold their data at these conditions in a real sleep entry was therefore not measured. A transient sleep entry from the awake state, or a stepped approach to sleep, was not tried.

## Fix

Not fixed yet. The footer and clamp circuit were not changed.
