# Writes finish after the wordline falls

## Finding

The write testbench (`benches/write.sp`, eight writes in rows 0 and 15 of four columns, committed slice, row decoder and bitcell) misses the specification's 10 % rail gap at every corner. Every write reads back right afterwards, and the writes that do not change the cell leave gaps of 3 to 5 %. The writes that flip the cell are the ones that miss.

| Corner | rail_gap_pct, nominal | write_swing_mv |
|---|---|---|
| tt | 16.8 | 998 |
| ss_cold | 38.3 | 756 |
| ff_hot | 31.2 | 1166 |
| sf_cold | 19.3 | 881 |
| fs_hot | 48.3 | 903 |

These are single runs without mismatch through the deck and the post script at reltol 1e-3. `signoff sim` with 16 samples gave 19.1 to 36.4 % at tt (reltol 1e-4) and 25.1 to 51.7 % at sf_cold (reltol 1e-3).

## Cause

The data line is up within about 0.6 ns of WE, but the cell flips slowly. At tt the node that must rise follows the bitline through the 0.2/1.3 um access device and reaches only 0.45 V after 1.4 ns, because it carries the 0.9 um2 gate of the other half's 6 um load. The 1 node crosses the rising node about 2 ns after WE, just before the wordline falls, and the new 0 node is then left near 0.3 V. With the wordline off it discharges only through the 6 um load, so it is still far from ground at the 50 % point of the wordline. At ss_cold and fs_hot the crossing comes later still.

A higher lift does not help: the access device already limits the rising node to about VDD - Vtn, and the opposite data line is held under 30 mV.

## Consequence

The data path cannot close the row alone. The cell has to flip within about 1.5 ns of WE, through a lighter node (a shorter load) or a stronger access device, or the write needs the column-supply assist that the architecture keeps in reserve. The write window of two clock cycles is fixed by the sequencer.
