# Standby leakage of the bitcell

## Finding

In standby every wordline is low and the equalisers clamp every bitline to ground. At process ff, 1.32 V and 85 C the chosen cell then draws 15.5 nA from its supply (16.9 nA for the worst of 30 samples), so the 256 cells alone draw about 4.0 uA. The specification allows 1 uA for the array and the analog periphery together, and the plan gave the array 380 nA, or 1.5 nA per cell. At tt the same cell draws 0.94 nA.

The figures come from `sizing/cell_sweep.py` (column leak of `sizing/cell_chosen.csv`). The split by device and the other sizes below were ad hoc runs with the same functions, at ff, 1.32 V and 85 C.

| Path in a cell holding 1 on Q | Current (nA) |
|---|---|
| access on the Q side, off, from Q into BL | 5.05 |
| load on the Q side, off, subthreshold | 2.40 |
| load on the QB side, gate tunnelling from Q | 7.31 |
| driver on the QB side, off | 0.60 |

## Cause

The sg13_lv NMOS at ff and 85 C leaks 15 to 25 nA per um of width at zero gate voltage, almost independently of channel length above 1 um, and its thin oxide passes about 8 nA per um2 of gate with 1.32 V across it. The long load, chosen for the write, is the largest single gate.

## What sizing can do

Sizing moves the total only between 12.5 and 16.4 nA. A 0.15/2 um load saves 2.6 nA (17%) but raises the write trip by about 80 mV, and a 0.15/2 um access saves 0.4 nA at about half the W/L, and so about half the read current. Lowering the cell supply in standby does not reach the limit either: at 0.5 V the cell still draws 6.9 nA, because the subthreshold current hardly depends on drain voltage at these lengths.

## Status

The standby leakage row cannot be met by the cell with grounded bitlines. A standby scheme outside the cell is needed, such as releasing the bitline clamps in standby so that the bitlines float up to the stored data and the access leakage stops, together with a lower cell supply. Either changes the column periphery and the sequencer, and neither has been simulated here.
