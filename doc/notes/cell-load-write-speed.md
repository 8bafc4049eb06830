# Cell load and write speed

## Finding

The joint sweep first led to a 0.15/6 um load. It gave the lowest static write trip (364.5 mV for the worst sample at sf_cold), but in the write testbench (four columns, row decoder and the data path slice) the cells that flip missed the 10 % rail gap at every corner. At tt the gap was 16.8 % with that load, and the other corners were worse.

## Cause

The node that must rise carries the gate of the other half's load, 0.9 um2 at 6 um, and charges through the 0.2/1.3 um access device. The new 0 node is still near 0.3 V when the wordline falls, and from then on only the weak load discharges it. The static trip says how far the bitline must be lifted, but not how fast the cell then flips, and the data path lifts the bitline to 756 mV (ss_cold) to 1166 mV (ff_hot) anyway.

## Fix

The load is now 0.15/2 um (beta_N/beta_A 0.47). It puts a third of the gate on the rising node and pulls the new 0 node down three times harder.

| Load (um) | tt | ss_cold | ff_hot | sf_cold | fs_hot | fs_hot, 16 samples |
|---|---|---|---|---|---|---|
| 0.15/6 | 16.8 | | | | | |
| 0.15/3 | 3.68 | 3.41 | 4.70 | 2.87 | 5.35 | 5.57 to 7.98 |
| 0.15/2 | 3.19 | 2.67 | 4.42 | 2.42 | 3.63 | 3.55 to 5.20 |

The table gives rail_gap_pct in % from `signoff sim` of the write testbench with each load in place of the committed one (access 0.2/1.3 um and driver 0.6/0.22 um throughout). The 0.15/3 um load also gave 4.81 to 6.52 % at ff_hot over 16 samples. Only tt was run with the 6 um load here. The other corners of that load are given in the note "Writes finish after the wordline falls".

## Cost

The static write trip rises. For the worst of 30 samples it is 463.8 mV at sf_cold and 792.4 mV at ff_hot, against 364.5 and 579.8 mV with the 6 um load. Both stay well below the lift that the data path reaches at the same corner. The read margins improve slightly and the standby leakage falls, because the load's gate is smaller.
