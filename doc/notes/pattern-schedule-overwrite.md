# Address-unique pass expected a word that had been overwritten

## Finding

In the first whole run of the sign-off with every testbench finishing (2026-12-24), the pattern testbench at tt read 59 of 60 words right. The miss was in the address-unique pass: the read of row 5, select 0 expected 5 (the row number) and the macro returned 1.

## Cause

The pass writes the row number at select 0 of every row and then a one-hot word at each select of row 5, so row 5, select 0 is written twice, 5 and then 1. The stimulus script took each read's expected word from the list of words it meant to write, not from what the array held, so one read expected the overwritten 5. The macro was right.

## Fix

`scripts/gen_stimulus.py` now takes each read's expected word from the array's content once the group's writes are done, so both reads of row 5, select 0 expect 1. The pass still reads 20 words, two of them at that address. `tests/test_stimulus.py` replays every schedule (macro, energy and the three pattern segments) against a plain model of the array; it fails on the old script.
