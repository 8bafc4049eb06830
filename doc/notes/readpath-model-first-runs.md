# First runs of the read-path model

## Sequencer netlist not found

The first sequencer run of readpath stopped in ngspice with "Could not find include file build/kit_stdcells.spice". The synthesised netlist includes the kit's cells by a path relative to the project, and readpath runs its decks in the run folder. The decks of readpath now take the sequencer netlist inline without its own include, as they already took the levels above the leaf cells, and include the kit's cells once by an absolute path.

## Regeneration run too short at ss_cold

At ss_cold the third read of the regeneration run (SAE at 6.2 ns) had not moved Q by the end of the 7.6 ns run, and the measurement stopped with "no fall crossing within 1.50 ns of 7.475 ns". SAE to Q takes up to 1.4 ns at ss_cold with 0.4 times the mean cell current (buffer 0.17 ns, regeneration 0.77 ns, SR latch 0.30 ns, driver 0.13 ns), against 0.8 ns at tt. The run now ends at 8.4 ns.

## Figures of the first runs

At tt (`signoff sim signoff/doolatch.toml readpath --corner tt`, two samples) the model gave 3.031 to 3.032 ns against 3.078 to 3.085 ns from the transistor read, 1.5 to 1.7 % apart. At ss_cold (scratch runs of the same decks on the headers of an earlier sign-off run) it gave 3.63 ns against 3.75 ns. In both the model is short by 50 to 120 ps, because the regeneration run holds its input current for 1.2 ns before SAE, while in a read the cell current starts with the wordline, about 0.7 ns before SAE.
