# Writes fail in some mismatch samples

## Finding

The first whole sign-off runs of 2026-12-24 ran the write testbench over all 16 mismatch samples at every corner; before, only fs_hot had been run that way. The worst rail gap at the wordline fall was 3.64 % at tt and 5.20 % at fs_hot (met), but 75.1 % at ss_cold, 66.9 % at ff_hot and 50.3 % at sf_cold. In 5 samples at ff_hot and 3 at sf_cold, the read-back added for review case S1 found a written cell holding the old value. Each of those writes was already between 33 and 67 % from the rails when the wordline fell.

## Cause

The waveforms of the failing samples show a ratio fight. The 0 node, raised through the access device from the lifted bitline, stops near 0.5 V, below the trip of the opposite inverter, so the flip rests on pulling the 1 node down through the access device against its PMOS driver, the same beta_P/beta_A that keeps the read stable. At ss_cold the lifted bitline also stayed 0.2 V under its data line, because both devices of the pass gate are weak near mid-supply at 1.08 V and -40 C. A first reading of this note took the cells to be slow rather than unwritable. The static write trip of the cell sweep held over 30 samples (792 mV worst at ff_hot, below the lift of the data path), so the failing cells are slow to flip rather than unwritable, as in the note "Writes finish after the wordline falls", but only in some samples. Which device's mismatch sets the slow samples was not simulated.

## Fix

The column-supply write assist (note "Column-supply write assist"). The write testbench also started every cell metastable (Q = QB = 0.55 V), so half of its first writes did not flip a cell; every written cell now starts from the state opposite to its first write.
