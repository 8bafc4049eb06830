# Doolatch

Doolatch is a 256-bit current-mode SRAM macro for IHP SG13G2, meant as a low-energy scratchpad in a microcontroller's always-on domain. It holds 64 words of 4 bits in a 16 by 16 array with a 4:1 column mux, and its main figure is the read energy per access at 1.2 V. Bitlines rest at ground and the cell's PMOS act as drivers, a separated flip-flop current-mode sense amplifier reads, and a current-mode write driver writes with a small lift of one data line while the selected column's cell supply is lowered. A sleep mode releases the cells' load sources to a clamped rail for standby. Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, and a SystemVerilog sequencer turns the clock into the access phases. The datasheet is in `doc/datasheet.md`.

```
            A[5:2]            A[1:0], D[3:0], WEN, CEN, SLEEP, RST_N
              |                              |
 CLK ---> +----------------- doolatch_sequencer (VDDD) ---------------+--> BUSY
          | ROW[3:0] WLEN  EQ[3:0] CSEL[3:0] WE WA SAE SLEEP_N DATA   |
          +----+------------------------------+-----------------------+
               |                              |
       +-------v------+  WL[15:0]  +----------v----------------------------+
       | rowdec       |----------->| array 16 x 16, bitcell = 2 halfcells  |
       +--------------+            | VDDC per column, VSSC to the footer   |
                                   +---+-----------+-----------+-------+---+
                                       | BL/BLB 0-3| 4-7       | 8-11  | 12-15
                                    +--v--+     +--v--+     +--v--+ +--v--+
                                    | dp0 |     | dp1 |     | dp2 | | dp3 |   datapath slice (drawn):
                                    +--+--+     +--+--+     +--+--+ +--+--+   colmux and assist, sense, write
                                       Q0          Q1          Q2      Q3
```

## Results

The data path slice is drawn, and every row that uses it simulates its extracted layout (capacitance only). The cells, row decoder, sleep footer and sequencer are still schematics with estimated wire loads and the kit's junction areas. Every figure below comes from one run of `.ci/run` (which runs `make check`, both sign-off configurations) on a fresh clone of commit 067a3f3, on 2026-12-24, on 8 cores. The macro configuration `signoff/doolatch.toml` ended SIGNOFF OPEN and the slice's configuration `signoff/datapath.toml` ended SIGNOFF PASS. Every row that is missed or not built yet stands in `signoff/pending`.

| Row | Limit | Worst figure (corner) | Met |
|---|---|---|---|
| read_access | at most 5 ns | 3.797 ns (ss_cold); tt 3.083, ff_hot 2.824, sf_cold 3.335, fs_hot 3.514 | yes |
| read_swing | at most 500 mV | 393.7 mV (ff_hot); tt 309.1, ss_cold 221.6, sf_cold 242.8, fs_hot 345.1 | yes |
| write_flip | at most 10 %, 16 mismatch samples | 4.342 % (ff_hot); tt 3.685, ss_cold 2.733, sf_cold 2.766, fs_hot 4.164 | yes |
| read_energy | at most 2.5 pJ | 2.324 pJ (tt), 7 % of margin where the plan asks for 10 % | yes |
| standby_leakage | at most 1000 nA | 988.7 nA (ff_hot, sleep, clock stopped) | yes |
| read_margin | at least 6, 2 samples | 12.5 (ss_cold); the extracted slice's offset has a mean of -1.3 to -2.3 uA (datasheet) | yes |
| read_snm | at least 120 mV, 30 samples | 209.9 mV (fs_hot) | yes |
| function_typical | at least 60 words | 60 (tt) | yes |
| function_corners | at least 16 words | 16 at every corner, with a sleep and wake between the read passes | yes |
| slice_read (slice configuration) | at least 8 reads | 8 at every corner, extracted slice | yes |
| slice_read_cold_high_supply (the project's own row) | at least 8 reads | 8 at ff and fs, 1.32 V, -40 C | yes |
| decode_rows (the project's own row) | at least 16 rows | 16 at every corner | yes |
| hold_snm (the project's own row) | at least 100 mV, 30 samples | 250.2 mV (tt); the run covered tt only, and the row now runs at every corner (198.2 mV worst of ss_cold, ff_hot and sf_cold, 175.7 mV at fs_hot, from `signoff sim`) | yes |
| sleep_clamp_low, sleep_clamp_high (the project's own rows) | 400 to 600 mV | 450.7 to 543.8 mV at four corners; no figure at ss_cold, where the clamp's reference carries almost no current | no |
| model_access | at most 15 % | no figure: the model is not built | no |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack_slow, sequencer_slack_fast | | no figure: the cocotb testbench and the sequencer's flow are not built | no |
| read_access_stretch (printed, gates nothing) | at most 3 ns at tt | 3.083 ns (tt) | no |
| standby_leakage_stretch (printed, gates nothing) | at most 500 nA | 988.7 nA (ff_hot) | no |

The planted faults were caught in the same run: row-address input A0 of the decoder tied to VSS turned decode_rows into a miss, and a missing via stack on the sense amplifier's source node failed the slice's LVS.

### CPU time

The plan allows 200 CPU minutes for the whole CI run, so that it ends within 100 minutes on a two-core machine. The run above took 351 CPU minutes (user plus system time of `/usr/bin/time -v .ci/run`) and 56 minutes of wall time on 8 cores, so it misses that budget, and on two cores it would need at least about 176 minutes. No run pinned to two cores was made. The table gives each testbench's CPU time as the wall time of its runs, each of which is one single-threaded ngspice, with eight running side by side, which makes each run slower than it would be alone.

| Testbench | Runs | Measured CPU, all runs | Longest run |
|---|---|---|---|
| macro | 5 | 153 min | 35 min (ss_cold) |
| readpath | 10 | 78 min | 8.3 min |
| write | 80 | 65 min | 1.2 min |
| pattern | 1 (3 segments side by side) | about 60 min | 20 min |
| energy | 1 | 11 min | 11 min |
| footer | 5 | 11 min | 7.6 min (ss_cold, whose operating point fails) |
| standby | 1 (12 us of sleep) | 4 min | 4 min |
| snm | 150 | 2 min | under 0.1 min |
| decode | 5 | 0.9 min | 0.2 min |
| hold | 30 | 0.5 min | under 0.1 min |
| slice configuration (DRC, LVS, extraction, 7 slice runs, layout fault) | | under 1 min | |

A whole-macro testbench costs 5 to 7 CPU-s for each simulated ns. The macro deck cannot reach the plan's 163 ns, because its 16 writes of six cycles and 32 reads of four cycles alone take 224 ns, and it now also sleeps and wakes between its two read passes (254 ns). On the first 40 ns of the macro at tt, with five runs side by side, a reltol of 2e-3 saved 16 % and the trapezoidal method 23 % against the gear method at 1e-3, and relaxing abstol and vntol saved nothing; neither was adopted, because their effect on the access time was not measured. The CPU budget stands in `signoff/pending`.

## Use

Two commands do all set-up on a fresh machine (Debian packages, the Python environment in `.venv`, the sequencer netlist and its co-simulation build). The first runs the main job, the whole-macro pattern at the typical corner, and prints its figures. The second runs the tests: the unit tests (including the project's own measure of two kit rules on the drawn slice), the sequencer self-check, and the whole sign-off of both configurations, after which it prints `signoff/pending`.

```
make pattern
make check
```

The sign-off is the `signoff` command, which this project needs on the machine and does not ship. `make check` runs `signoff run signoff/doolatch.toml` (the macro, kind models) and then `signoff run signoff/datapath.toml` (the drawn slice alone, kind analog: DRC, LVS, extraction and its rows), and prints both verdicts. The last line of each run's output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its figure and every part not built yet.

The flow uses ngspice with the kit's compiled models, Icarus Verilog (including ngspice's `d_cosim` bridge to it), Yosys, and Python with numpy, gdstk, klayout and pytest. The runs at the crossings of supply, temperature and process outside the corners are made by `make crossings` and kept in `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block; `doolatch_array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the sequencer, its synthesis makefile and its self-check |
| `benches/` | the ngspice testbenches; `benches/stimulus/` is typed out by the scripts in `scripts/` |
| `doolatch/` | measurement code, the post scripts of the testbenches, the pattern and read-path commands |
| `sizing/` | sizing sweeps and the tables they write |
| `layout/` | the drawing script of the data path slice, its picture and the project's own measure of two kit rules |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, review table, crossing runs and notes on design failures |
| `tests/` | unit tests of the measurement code, their inputs, and the planted fault |
