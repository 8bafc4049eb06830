# Writes fail in some mismatch samples

## Finding

The first whole sign-off runs of 2026-12-24 ran the write testbench over all 16 mismatch samples at every corner; before, only fs_hot had been run that way. The worst rail gap at the wordline fall was 3.64 % at tt and 5.20 % at fs_hot (met), but 75.1 % at ss_cold, 66.9 % at ff_hot and 50.3 % at sf_cold. In 5 samples at ff_hot and 3 at sf_cold, the read-back added for review case S1 found a written cell holding the old value. Each of those writes was already between 33 and 67 % from the rails when the wordline fell.

## Cause

Not found yet. The static write trip of the cell sweep held over 30 samples (792 mV worst at ff_hot, below the lift of the data path), so the failing cells are slow to flip rather than unwritable, as in the note "Writes finish after the wordline falls", but only in some samples. Which device's mismatch sets the slow samples was not simulated.

## Fix

None yet: write_flip stands in `signoff/pending` with these figures. The column-supply write assist that the plan keeps in reserve is the next step.
