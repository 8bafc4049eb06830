# Hold margin at the floating bitline level

## Finding

The hold testbench took the margin of a cell in sleep with both bitlines grounded, while sleep releases every clamp and the bitlines float. A first version found the floating level with a 40 us transient of a sleeping column of 16 cells. At ff_hot the lines settled at 171.5 and 177.0 mV, but at tt the 1-side line still moved 7.2 mV over the last quarter of the run and the post script refused every sample, and at the cold corners the lines had risen only 1 to 6 mV from ground.

## Fix

The testbench now sweeps both bitlines of the sleeping column from ground to the top of the clamp window, each through its own current probe, and takes the level at which the line's net current falls through zero. Cell 0 of the column holds Q = 1 and the other 15 hold Q = 0, so cell 0's 1 side floats lowest and its 0 side highest. The open-loop cell is then swept with its bitlines at those levels for the Q-high state, and with them swapped for the Q-low state, and each state is judged by its own lobe. The cell under test is the first instance in the deck, so its mismatch draws are those of the testbench before the change.

At tt, ff_hot and fs_hot the lines float at 125 to 234 mV over the 30 samples. At ss_cold and sf_cold the line current stays positive up to 600 mV, because the leakage there is no larger than the solver's conductance floor, and the line is taken at the top of the window.

## Result

Worst of 30 samples at each corner, schematic, load sources at 600 mV:

| Corner | Bitlines grounded (mV) | Bitlines floating (mV) |
|---|---|---|
| tt | 250.2 | 250.2 |
| ss_cold | 207.1 | 207.1 |
| ff_hot | 260.9 | 260.8 |
| sf_cold | 198.2 | 198.2 |
| fs_hot | 175.7 | 175.6 |

The margin hardly depends on the bitline level. Without mismatch it is 268.8 mV at ff_hot with grounded lines, 268.7 mV with both lines anywhere from 0.1 to 0.6 V, and 268.4 mV with one line at 170 mV and the other grounded, and 215.8 mV at ss_cold over the same levels (decks run by hand from the testbench's own). The access device is off with a long channel, so its leakage moves neither node of the cell by much.

The post script fails when the sweeps' bitline sources are not at the levels that it finds in the column's sweep, and a copy of the deck with the bitlines left grounded failed so. A full run of the row takes about 220 CPU-s for its 150 runs.
