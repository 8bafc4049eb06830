# Crossing runs of a testbench with a conditioned row

## Finding

The first crossing run after the slice's row slice_read_cold_high_supply was added gave no figure for the slice at any of the eight crossings: "wrong conditions" at five and "not in table" at three, although the slice read 8 of 8 in every run.

## Cause

That row carries conditions of its own (1.32 V, -40 C), so `signoff sim` ran the slice testbench a second time at each crossing in a folder named for the combined conditions, and printed a second table row with the same limit, at least 8. `scripts/crossings.py` checked the header of every run folder against the crossing, and took a row by its limit alone, so it found a foreign folder or two rows.

## Fix

The script now checks only the run folder named for the crossing's own conditions (keys in signoff's sorted order, the temperature as a float) and takes a row by its limit and its text together. Tests in `tests/test_crossings.py` cover the folder name and a table of two rows with the same limit in both orders. The rerun gave 8 of 8 at every crossing (doc/crossings.md).
