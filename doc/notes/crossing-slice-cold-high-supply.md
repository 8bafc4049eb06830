# Drawn slice reads 1 at -40 C and 1.32 V

## Finding

The slice testbench on the extracted data path slice reads 4 of 8 (row slice_read, at least 8) at two crossings, ff at 1.32 V and -40 C and fs at 1.32 V and -40 C. Every read gives Q high, so the four reads of a 0 fail. The GDS used was the one of 2026-12-24 17:51 UTC (SHA-256 1aa67b96935a). An earlier drawing of the same day also missed at ss, 1.32 V and -40 C (4 of 8), which the 17:51 drawing meets, so that case sits at the edge. The extracted slice reads 8 of 8 at the same processes warm or at 1.08 V (ff at 1.08 V and -40 C was run once by hand for this), and the schematic slice reads 8 of 8 at ff, 1.32 V and -40 C.

## Cause

In a read that should give 0 (the second read, column 0), the latch outputs of the sense amplifier are 0.687 V on A and 0.669 V on B 0.3 ns after SAE rises, and A then wins as in every other read. In the extracted netlist the latch node A carries about 9.3 to 9.5 fF of wiring capacitance against 8.1 fF on B (sum of every extracted capacitor on each node). The heavier node falls more slowly, which favours A high whatever the input. At -40 C and 1.32 V the input's share of the early split is the smallest, so the imbalance decides. A scratch copy of the extracted netlist (earlier drawing) with 1.43 fF added from B to ground read 8 of 8 at ff, 1.32 V and -40 C, which points to the drawn imbalance of A and B as the cause.

## Fix

Not fixed yet. The wiring of the two latch outputs in the slice layout must be balanced. The sense amplifier circuit was not changed.
