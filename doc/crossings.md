# Crossings

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat, which is where access time and leakage are worst. The specification's ranges (VDDA 1.08 to 1.32 V, -40 to 85 C) also allow the other pairings, in which a circuit that relies on one device being stronger than another can lose its margin. Each block's shortest testbench is therefore run once at each crossing below, outside CI. The crossings are the slow process hot at low supply and cold at high supply, the fast process hot at low supply and cold at high supply, the skewed processes at high supply with the opposite temperature of their corner, and the typical corner with every estimated wire capacitor at +30 % and -30 % of its value. The design has no kit resistor or capacitor, so its estimated wire capacitors are the passives that are moved against the transistors.

## Conditions

Every run takes its process models and passives from a sign-off corner and moves only the supply (VDDA and VDDD together) and the temperature. The header of every run deck is compared with the intended process, supply and temperature, and a run whose header differs is given no figure. The mismatch testbenches (snm, write) run 2 samples, the fewest that signoff accepts, and the table gives the worst of them.

For the wire-load cases every capacitor in the testbenches, in the row decoder and in the array netlist is scaled, including the gate share of the lumped wordline loads. The 10 fF output load is the specification's test load and is left as it is. The copies and their configurations are written under build/crossings/ and no product file is changed. The snm testbench contains no capacitor and the footer's clamp level is an operating point, so their wire-load figures repeat tt.

The snm, write, decode and footer figures come from the schematic. The slice figures come from the extracted layout of the data path slice (build/layout/doolatch_datapath.gds of 2026-12-26 08:04 UTC, SHA-256 6dc39c0c8b0a), which was copied once before the runs and passed LVS. In the wire-load cases only the testbench's bitline and column supply loads are scaled, while the slice's own wiring stays as extracted.

## Results

The table was made on 2026-12-26 by `.venv/bin/python scripts/crossings.py` (or `make crossings`). A missed row is marked MISSED in bold, and a run that failed or printed no figure is marked no figure, never as met.

| Crossing | snm.snm_mv (mV), read_snm at least 120 | write.rail_gap_pct (%), write_flip at most 10 | decode.rows_ok, decode_rows at least 16 | slice.reads_ok, slice_read at least 8 | footer.clamp_mv (mV), sleep_clamp_low at least 400, sleep_clamp_high at most 600 |
|---|---|---|---|---|---|
| ss 1.08 V 85 C | 244.1 | 6.865 | 16 | 8 | 456.6 |
| ss 1.32 V -40 C | 306.6 | 6.844 | 16 | 8 | 579.1 |
| ff 1.08 V 85 C | 228.1 | 8.202 | 16 | 8 | 506.4 |
| ff 1.32 V -40 C | 273.6 | 8.595 | 16 | 8 | 531.4 |
| sf 1.32 V 85 C | 318.2 | 7.03 | 16 | 8 | 570.2 |
| fs 1.32 V -40 C | 258.4 | 8.33 | 16 | 8 | 568.7 |
| tt 1.20 V 27 C, wire loads +30 % | 259 | 7.143 | 16 | 8 | 478.1 |
| tt 1.20 V 27 C, wire loads -30 % | 259 | 8.915 | 16 | 8 | 478.1 |

Each run leaves its deck, logs and signoff's own table under build/crossings/CROSSING/BENCH/.
