# Drawn slice reads 1 at -40 C and 1.32 V

## Finding

The slice testbench on the extracted data path slice reads 4 of 8 (row slice_read, at least 8) at two crossings, ff at 1.32 V and -40 C and fs at 1.32 V and -40 C. Every read gives Q high, so the four reads of a 0 fail. The GDS used was the one of 2026-12-24 17:51 UTC (SHA-256 1aa67b96935a). An earlier drawing of the same day also missed at ss, 1.32 V and -40 C (4 of 8), which the 17:51 drawing meets, so that case sits at the edge. The extracted slice reads 8 of 8 at the same processes warm or at 1.08 V (ff at 1.08 V and -40 C was run once by hand for this), and the schematic slice reads 8 of 8 at ff, 1.32 V and -40 C.

## Cause

In a read that should give 0 (the second read, column 0), the latch outputs of the sense amplifier are 0.687 V on A and 0.669 V on B 0.3 ns after SAE rises, and A then wins as in every other read. In the extracted netlist the latch node A carries about 9.3 to 9.5 fF of wiring capacitance against 8.1 fF on B (sum of every extracted capacitor on each node). The heavier node falls more slowly, which favours A high whatever the input. At -40 C and 1.32 V the input's share of the early split is the smallest, so the imbalance decides. A scratch copy of the extracted netlist (earlier drawing) with 1.43 fF added from B to ground read 8 of 8 at ff, 1.32 V and -40 C, which points to the drawn imbalance of A and B as the cause.

## Fix

The wiring of the two latch outputs in the slice layout was rebalanced, and the sense amplifier circuit was not changed. No device was moved in the flip-flop row.

- The gates of P2 continue the poly of the N6 gates across the gap, so A no longer needs a metal3 run above the pmos pair beside the VDD rail.
- A and B change gap tracks at the middle of the nmos pairs. A takes the upper track on the left and the lower one on the right, B the reverse, so each has half its run on the lower track beside the data line tracks.
- Each node reaches its own pmos track through a metal2 riser on its side (A on the strips of P1, B on its drain and the gates of P1). A takes the lower pmos track and B the upper one.
- The precharge pair is placed about 1 um further right, so the metal2 spines of A and B sit on either side of the DL trunk.

Extraction (`signoff extract signoff/datapath.toml doolatch_datapath`, sum of every capacitor on the node) gives the following, in fF.

| Node | Total | VSS | VDD | DL | DLB | sael | own side source | isolation output | heldb |
|------|-------|-----|-----|----|-----|------|-----------------|------------------|-------|
| A | 9.01 | 1.82 | 1.45 | 0.28 | 0.22 | 0.38 | 0.23 (sa) | 0.16 (rstin) | 0.29 |
| B | 8.88 | 1.73 | 1.44 | 0.30 | 0.36 | 0.35 | 0.22 (sb) | 0.16 (setin) | 0.04 |

The totals differ by 1.4 %, against 9.3 to 8.1 fF before. Two couplings are still unequal. B carries 0.14 fF more to DLB, mostly from its drain riser under the DLB link of the middle pair and its spine nearer the DLB trunk. A carries 0.25 fF more to heldb, because its isolation inverter sits beside the q driver. Neither could be removed without moving devices.

The slice testbench on the extracted slice reads 8 of 8 at both crossings and at ss, 1.32 V and -40 C, and signoff passes with the planted open source still caught by LVS.

| Case | Reads |
|------|-------|
| ff, 1.32 V, -40 C | 8 |
| fs, 1.32 V, -40 C | 8 |
| ss, 1.32 V, -40 C | 8 |
| tt, ff_hot, fs_hot, sf_cold, ss_cold | 8 at each |

The commands were:

    signoff sim signoff/datapath.toml slice --corner ff_hot,fs_hot --at temp=-40 --at vdd=1.32 --at vddd=1.32
    signoff sim signoff/datapath.toml slice --corner ss_cold --at vdd=1.32 --at vddd=1.32
    signoff run signoff/datapath.toml

The other crossings of the slice were not rerun.
