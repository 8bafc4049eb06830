# Write trip follows the supply

## Finding

The static write trip of the bitcell is the bitline lift that flips a cell holding 0 on Q, with BLB at ground and the wordline on. It was expected to be worst at sf_cold, where the access NMOS is weak and the PMOS drivers strong. For the chosen cell (access 0.2/1.3 um, driver 0.6/0.22 um, load 0.15/6 um) it is in fact highest at the high-supply corners.

| Condition | Trip, nominal (mV) | Trip, worst of 30 (mV) |
|---|---|---|
| ss_cold, 1.08 V, -40 C | 273.8 | 295.9 |
| fs_hot, 1.08 V, 85 C | 320.9 | 344.3 |
| sf_cold, 1.08 V, -40 C | 340.3 | 364.5 |
| tt, 1.2 V, 27 C | 403.4 | 430.2 |
| ff_hot, 1.32 V, 85 C | 549.1 | 579.8 |
| sf, 1.32 V, 85 C (not a locked corner) | 597.1 | 630.3 |

The corner rows come from `sizing/cell_sweep.py` (table `sizing/cell_chosen.csv`, seed 1). The last row was a separate call of the same script's `write_trip` with process sf at 1.32 V and 85 C, and is not in the committed tables.

## Cause

The cell flips once the PMOS driver of the 1 node, whose gate is the rising 0 node, can no longer outrun the access NMOS that pulls that node towards the grounded BLB. That happens at a gate voltage of about VDD - |Vtp| - Vov, so the trip rises almost one for one with the supply. Process and temperature move it by less than 100 mV at a given supply.

## Consequence

No sizing of the cell removes the supply dependence, and a weaker driver would cost read margin at fs_hot. The write driver must therefore be able to lift the bitline to about 0.63 V at 1.32 V, or more usefully, to push enough current to reach it. Because the load is weak, the current drawn at the trip is small, and a p-type driver at 1.32 V has far more headroom than at 1.08 V. A column-supply write assist is not needed for sf_cold, where the worst sample trips at 364.5 mV.
