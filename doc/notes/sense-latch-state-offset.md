# Sense offset followed the previous read

## Symptom

The first sense amplifier drove a NAND SR latch straight from the flip-flop outputs A and B. An offset search of one nominal slice (no mismatch, 8 uA common-mode current into BL0 and BLB0 at tt) put the threshold between +0.5 and +1 uA in one run and between -1.5 and -1 uA in another. The two runs differed only in the level of D, which changed the operating point that ngspice found for the SR latch: metastable in the first, holding Q = 1 in the second. Sixteen mismatch copies at tt had a mean offset of +1.61 uA and a sigma of 1.15 uA.

## Cause

The NAND inputs load A and B with gate capacitance that depends on the latch state. With Q = 1 held, the input transistor on A sits in a conducting stack and B's does not, so A carries more capacitance than B while both discharge after SAE. The flip-flop then favours the output that held before, an offset of roughly plus or minus 1 uA that follows the previous data. Moving the write driver's D-controlled transistors off the data lines (its WE switches now sit on DL and DLB) did not change the threshold, so the write driver was not the cause.

## Fix

A and B now drive two inverters with a strong NMOS (1 um against a 0.6 um PMOS), whose input is the same in every latch state because A and B are precharged high. The inverters set a NOR SR latch. The nominal threshold became -0.1 to -0.2 uA whatever the level of D. With the committed slice and 16 copies, seed 1, the offset search (`python -m doolatch.offset --copies 16`) gives:

| Corner | Mean (uA) | Sigma (uA) |
|---|---|---|
| ss_cold | -0.05 | 0.70 |

The inverters trip below the dip of the winning output. In `benches/slice_read.sp` at the five corners that output falls no lower than 0.63 V (fs_hot), and the two latch inputs are never high together (the lower of the two stays under 20 mV).
