# Offset asymmetry of the drawn slice

## Finding

On the extracted data path slice the sense offset had a mean of -1.3 to -2.3 uA in every readpath sample, against about -0.05 uA on the schematic slice, with about the same sigma. The drawn slice therefore favoured reading a 1. A scratch configuration that runs `python -m doolatch.offset --copies 32 --steps 8` as a command testbench on the slice (two mismatch samples of 32 copies, seeds 1 and 2) gave the following before the fix.

| Slice | Corner | Mean, sample 1 (uA) | Sigma, sample 1 (uA) | Mean, sample 2 (uA) | Sigma, sample 2 (uA) |
|---|---|---|---|---|---|
| Schematic | tt | +0.16 | 0.50 | not run | not run |
| Extracted | tt | -1.44 | 0.54 | -1.60 | 0.62 |
| Extracted | ss_cold | -2.21 | 0.72 | -2.41 | 1.01 |

## Cause

The drain junction of latch node B was smaller than that of A. In the flip-flop row the N5 fingers have A on the two outer end strips of the ABBA pattern, while the two N6 fingers shared one strip for B in the middle. The cross-coupled PMOS pair had the same arrangement. A heavier A falls more slowly after SAE, so A wins at zero input. Summed over the devices of the extracted netlist the drain diffusion was as follows.

| Node | NMOS area (um2) | NMOS perimeter (um) | PMOS area (um2) | PMOS perimeter (um) | Wiring (fF) |
|---|---|---|---|---|---|
| A | 1.36 | 9.36 | 1.02 | 8.04 | 9.01 |
| B | 0.76 | 4.76 | 0.72 | 5.44 | 8.88 |

The wiring couplings were not the cause. BL0 carried 2.39 fF to cselb0 and 1.13 fF to pass0 against 0.18 fF and 0.17 fF on BLB0, but both nets are static during a read and the bitline has 27 fF of its own. Removing every bitline capacitor from the extracted netlist moved the threshold the wrong way. The threshold of one copy without mismatch, found by the same search at tt, shows the split.

| Netlist | Threshold (uA) |
|---|---|
| Schematic slice | -0.03 |
| Extracted slice | -1.53 |
| Extracted, every capacitor removed | -2.22 |
| Extracted, every bitline capacitor removed | -1.84 |
| Extracted, the B drains given the junction of the A end strips | +0.03 |
| Extracted, 0.8 fF added from B to VSS | -0.09 |
| Schematic, N6 and P2 given the drawn B junction | -1.78 |

## Fix

The middle N8/N6 pair and the P1/P2 pair are each split at the B strip into two devices, so B also sits on two end strips, and a metal1 bridge joins the two B strips of each row. Everything to the right of the split moves 0.55 um right within the slice width, so the area stays at 930.09 um2.

The split alone put the threshold at +0.78 uA, because it lengthened the sb link, which ran beside the DL link over 2.3 um. sb then carried 0.49 fF to DL against 0.30 fF from sa to DLB, and the search moved by about 3.5 uA for each femtofarad of that difference. The metal3 tracks over the pairs now run DL, sa, sb, DLB from the bottom, and all four start at the left sa strip and run at least to the right sa strip, with stubs on sb and on both data lines where a net has no via. The extracted slice then gives the following, in fF.

| Node | Total | Own data line | Other data line | Other source | sael |
|---|---|---|---|---|---|
| sa | 3.22 | 1.48 (DL) | 0.03 (DLB) | 1.14 (sb) | 0.10 |
| sb | 3.28 | 1.53 (DLB) | 0.03 (DL) | 1.14 (sa) | 0.13 |
| A | 9.06 | 0.15 (DL) | 0.47 (DLB) | 0.23 (sa) | 0.37 |
| B | 9.03 | 0.52 (DLB) | 0.27 (DL) | 0.24 (sb) | 0.43 |

A and B carry exactly the same drain diffusion. Each source now couples to its own data line (1.48 and 1.53 fF) and hardly to the other one (0.03 fF each). Before the fix sa carried 0.44 fF to DL and 0.29 fF to DLB, and sb 0.43 fF to DLB and 0.39 fF to DL.

## Results

The scratch offset testbench on the fixed slice gave the following.

| Corner | Mean, sample 1 (uA) | Sigma, sample 1 (uA) | Mean, sample 2 (uA) | Sigma, sample 2 (uA) |
|---|---|---|---|---|
| tt | +0.15 | 0.67 | +0.13 | 0.53 |
| ss_cold | -0.92 | 0.92 | -0.81 | 0.84 |

readpath on the fixed slice (`signoff sim signoff/doolatch.toml readpath --corner tt`, two samples) gave an offset mean of +0.14 uA in both samples, a sigma of 0.67 and 0.52 uA, and a margin ratio of 22.8 and 29.3. The other corners were not rerun.

`signoff run signoff/datapath.toml` passes, with slice_read 8 of 8 at every corner and at the 1.32 V, -40 C crossing, and the planted open sense source still caught by LVS.

## Open points

A and B still couple unequally to the data lines (A 0.15 fF to DL and 0.47 fF to DLB, B 0.52 fF to DLB and 0.27 fF to DL), and A still carries 0.29 fF to heldb against 0.03 fF from B to held. DL, now on the lowest track, carries 0.28 fF to sael against 0.13 fF on DLB. At tt these terms cancel to within 0.2 uA, with each of them worth 0.4 to 0.6 uA on its own.

At ss_cold the mean is still -0.8 to -0.9 uA, and a large part of it appears to come from the measurement. Near its threshold a copy resolves too slowly for the sample 1.9 ns after SAE. A copy without mismatch at zero input has A at 0.47 V and B at 0.53 V there, and the latch inputs setin and rstin are at 0.20 V and 0.38 V, so the NOR latch keeps the state in which the operating point left it. With D low, as the search drives it, that state is Q high, so an unresolved read counts as a 1. With D tied high the operating point leaves Q low, and the threshold of the same copy moves from -1.03 to +0.72 uA, while the schematic slice gives +0.28 uA either way. The dependence on D stays when every capacitor of each pair is replaced by the mean of the pair (-1.09 and +0.66 uA) and nearly vanishes when the capacitors of the sense amplifier's own nets are removed (+0.16 and +0.34 uA). The wiring load of the drawn flip-flop slows its regeneration, which widens the range of inputs left unresolved. The figure before the fix contains the same term, because its operating point also left Q high.
