# Write interrupted by reset

RST_N resets every output register of the sequencer at once, so a write cut short by reset drops WLEN, WA, WE and CSEL and raises EQ in the same instant, whatever its phase. The cocotb testbench asserts RST_N at every edge of a write and between edges (cases reset_during_access and the random traffic) and compares every output with the reset state of the phase model, so the logic side is covered there.

The cell side was run once at transistor level. The write testbench's deck at the nominal sample of tt, ss_cold and ff_hot (run folders of `signoff sim signoff/doolatch.toml write --corner C --samples 0`, extracted slice) was copied, and its stimulus replaced by that of the first write (row 0, column 0, data 0, written over a 1) with every sequencer line forced to its reset level at one of three instants. The copies ran by hand in ngspice to 14 ns and were not committed.

| Reset at | Phase of the write | Written cell after reset (tt, ss_cold, ff_hot) |
|---|---|---|
| 3.6 ns | clamped step, both nodes pulled together, VDDC lowered | keeps its old 1 at all three corners |
| 4.5 ns | driver on, VDDC lowered | holds the new 0 at all three corners |
| 5.5 ns | VDDC restored, wordline on | holds the new 0 at all three corners |

In all nine runs every simulated cell (the 50 of the testbench, of which 18 share the written column or row) ended at a rail, and no cell other than the written one changed. A reset in the clamped step leaves the written cell with either value, which is valid data, because the header restores VDDC as WA falls and the cell resolves from nodes that are only pulled together, never equal. A write cut short by reset must be repeated.
