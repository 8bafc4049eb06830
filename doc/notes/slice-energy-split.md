# Read and write energy of the slice by sub-block

The energy testbench gives the four extracted slices 0.857 pJ of a read and 2.307 pJ of a write at tt, but the extracted slice has one supply. The slice_energy testbench splits it on the schematic slice (`python -m doolatch.slicesplit energy`, or `make slice-split`). It uses the split copy of the slice described in note "Sleep current of the data path slice", on four columns of 16 cells and the row decoder on its own supply, driven by the write testbench's stimulus through the kit's buffers. The energy of a group is VDDA times the charge that its own source delivers over the first write (row 0, column 0) and over the first read of the same cell, each from its capture edge to the next request. The output latch starts opposite to the word that the read returns, so that the read moves Q as every read of the macro testbench does, and the run fails unless the write flips the cell and the read moves Q to it. In this split the charge of a gate goes with the buffer that drives it, because a gate's probe carries no net charge over a window.

| Sub-block and group | Read (pJ) | Write (pJ) |
|---|---|---|
| column periphery | 0.035 | 0.125 |
| of which CSEL buffers, EQ buffers | 0.023, 0.012 | 0.023, 0.012 |
| of which share, assist logic, WA buffer | 0.000 | 0.055, 0.021, 0.014 |
| sense amplifier | 0.169 | -0.006 |
| of which SAE buffer, precharge, flip-flop | 0.054, 0.038, 0.028 | 0.000 |
| of which Q driver, SR latch, isolation inverters, input loads | 0.026, 0.009, 0.008, 0.005 | 0.000 |
| write driver | 0.000 | 0.410 |
| of which current sources, buffers | 0.000 | 0.396, 0.013 |
| slice | 0.203 | 0.528 |
| cells, through the column supplies | 0.176 | 0.218 |

These figures are for the schematic sub-blocks of commit fa2a54f and the write testbench's stimulus of the same commit, run at tt by hand through the module with `--cells` and `--stimulus` on copies. Against a quarter of the energy testbench's extracted slices (0.214 pJ read, 0.577 pJ write) the schematic slice gives 95 % of the read and 92 % of the write. The sense amplifier's negative share in the write is charge that the data lines' lift couples back through the input loads' gates into the SLEEP_N buffer.

The voltage-mode write driver's current sources take three quarters of the slice's write energy, and the sense amplifier four fifths of its read energy, of which the SAE buffer, the precharge and the flip-flop take 0.120 pJ. On the sub-blocks being rebuilt for the small-swing write, with that work's stimulus, the same testbench gave 0.231 pJ for the read and 0.343 pJ for the write, of which the share devices took 0.141 pJ and the write driver 0.148 pJ. The run takes 70 to 95 CPU-s at tt.
