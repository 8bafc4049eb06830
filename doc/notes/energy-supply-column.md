# Energy testbench read no supply current

The first whole run of the sign-off stopped in the energy testbench's post script: it asked for the column `i(vdda)`, while ngspice names the current of the source `VVDDA` as `i(vvdda)` in the `wrdata` file. The unit test of `read_energy` built its waveform under the same wrong name, so it passed.

Fix: `read_energy` reads `i(vvdda)` by default, and its test uses the column name that ngspice writes. Run on the waveform file of that first run (tt, 10 ps step cap), the post gives 2.22 pJ for the worse of the two read windows, with 394 nA idle current.
