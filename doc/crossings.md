# Crossings

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat, which is where access time and leakage are worst. The specification's ranges (VDDA 1.08 to 1.32 V, -40 to 85 C) also allow the other pairings, in which a circuit that relies on one device being stronger than another can lose its margin. Each block's shortest testbench is therefore run once at each crossing below, outside CI. The crossings are the slow process hot at low supply and cold at high supply, the fast process hot at low supply and cold at high supply, the skewed processes at high supply with the opposite temperature of their corner, and the typical corner with every estimated wire capacitor at +30 % and -30 % of its value. The design has no kit resistor or capacitor, so its estimated wire capacitors are the passives that are moved against the transistors.

## Conditions

Every run takes its process models and passives from a sign-off corner and moves only the supply (VDDA and VDDD together) and the temperature. The header of every run deck is compared with the intended process, supply and temperature, and a run whose header differs is given no figure. The mismatch testbenches (snm, write) run 2 samples, the fewest that signoff accepts, and the table gives the worst of them.

For the wire-load cases every capacitor in the testbenches, in the row decoder and in the array netlist is scaled, including the gate share of the lumped wordline loads. The 10 fF output load is the specification's test load and is left as it is. The copies and their configurations are written under build/crossings/ and no product file is changed. The snm testbench contains no capacitor, so its wire-load figures repeat tt.

The snm, write, decode and footer figures come from the schematic. The slice figures come from the extracted layout of the data path slice (build/layout/doolatch_datapath.gds of 2026-12-24 22:01 UTC, SHA-256 e6a95ce86be5), which was copied once before the runs and passed LVS. In the wire-load cases only the testbench's bitline and column supply loads are scaled, while the slice's own wiring stays as extracted.

## Results

The table was made on 2026-12-24 by `.venv/bin/python scripts/crossings.py` (or `make crossings`). A missed row is marked MISSED in bold, and a run that failed or printed no figure is marked no figure, never as met.

| Crossing | snm.snm_mv (mV), read_snm at least 120 | write.rail_gap_pct (%), write_flip at most 10 | decode.rows_ok, decode_rows at least 16 | slice.reads_ok, slice_read at least 8 | footer.clamp_mv (mV), sleep_clamp_low at least 400, sleep_clamp_high at most 600 |
|---|---|---|---|---|---|
| ss 1.08 V 85 C | 244.1 | 3.411 | 16 | 8 | 469 |
| ss 1.32 V -40 C | 306.6 | 3.039 | 16 | 8 | 512.8 |
| ff 1.08 V 85 C | 228.1 | 3.918 | 16 | 8 | 471.7 |
| ff 1.32 V -40 C | 273.6 | 3.723 | 16 | 8 | 512.3 |
| sf 1.32 V 85 C | 318.2 | 3.638 | 16 | 8 | 554.2 |
| fs 1.32 V -40 C | 258.4 | 3.508 | 16 | 8 | 515.5 |
| tt 1.20 V 27 C, wire loads +30 % | 259 | 3.244 | 16 | 8 | 484.6 |
| tt 1.20 V 27 C, wire loads -30 % | 259 | 3.944 | 16 | 8 | 484.6 |

Each run leaves its deck, logs and signoff's own table under build/crossings/CROSSING/BENCH/.
