# Latch node coupled to the complement data line

## Finding

With the column periphery drawn, the slice read testbench on the extracted slice gave Q high in all eight reads at ss_cold (4 of 8 right), while the schematic read all eight at the same corner. The other four corners read all eight.

## Cause

The metal3 link of latch node A ran 0.44 um beside the metal3 run that took DLB from the middle N6/N8 pair to its trunk, over 6.7 um, and the drains of N5 sat beside the DLB strips of the middle pair. Extraction gave 1.26 fF from A to DLB against 0.18 fF from B to DL. After SAE rises both latch nodes fall, A drags DLB down with it, B's pair then discharges faster, and the latch resolves with A high whatever the input. Removing only the A to DLB capacitor from the extracted netlist restored all eight reads at ss_cold.

## Fix

The outer N5/N7 pairs are mirrored, so the drains of N5 are at the outer ends beside the dummies and the DL strips face the DLB strips. DLB now leaves the middle pair at the height of the sb track, away from A's link. Extraction gives A 0.40 fF to DL and 0.41 fF to DLB, and B 0.20 fF and 0.12 fF. The extracted slice then read all eight at every corner.

The latch wiring was balanced further after the 1.32 V, -40 C crossings missed (Drawn slice reads 1 at -40 C and 1.32 V, section Fix), so the figures above are those of this fix only.
