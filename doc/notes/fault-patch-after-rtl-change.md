# Logic fault's patch after the sequencer change

## Symptom

The sign-off run of b9558e0 (2026-12-25, 6 cores) passed every row, but its check of the planted faults failed: the patch of the logic fault (BUSY low one edge early after a write) exited with "1 out of 1 hunk FAILED" on rtl/doolatch_sequencer.sv.

## Cause

The change that closed the slow-corner slack added a register, SELECT_READY, beside READY in the sequencer's state block. The patch's context lines were those of the file before it, so it no longer applied. The faults are checked only in the whole sign-off run, which came after the RTL change.

## Fix

The patch was made again against the new RTL with the same one-line slip and the same first lines. On a patched copy `signoff sim signoff/doolatch.toml seqbench` gave 1106 failed checks, and the run of 46e1f33 caught all four faults. A change to a file that a fault patches now needs `git apply --check` of that patch before the commit.
