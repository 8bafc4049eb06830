# Offset search near the threshold

## Symptom

The first offset search treated any output left between 0.3 and 0.7 of the supply as a fault. At ss_cold, with 16 mismatch copies, seed 1 and Q sampled 1.9 ns after SAE, one copy was left unresolved three times (last at 0.398 V) and the search stopped.

## Cause

In the last steps of a binary search the applied current lies within 0.1 uA of the copy's own threshold, so the flip-flop starts from a very small imbalance and regenerates slowly, most of all at ss_cold.

## Fix

An unresolved output now counts as a 0, which moves that copy's estimate by less than the step. A copy that stays unresolved more than four times of the eight steps still fails the search, so a flip-flop that never regenerates is not taken for one with an offset. The rerun at ss_cold finished with a sigma of 0.70 uA.
