# Doolatch

Doolatch is a 256-bit current-mode SRAM macro for IHP SG13G2, meant as a low-energy scratchpad in a microcontroller's always-on domain. It holds 64 words of 4 bits in a 16 by 16 array with a 4:1 column mux, and its main figure is the read energy per access at 1.2 V. Bitlines rest at ground and the cell's PMOS act as drivers, a separated flip-flop current-mode sense amplifier reads, and a current-mode write driver writes with a small lift of one data line. Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, and a SystemVerilog sequencer turns the clock into the access phases. The datasheet is in `doc/datasheet.md`.

```
            A[5:2]                 A[1:0], D[3:0], WEN, CEN, RST_N
              |                              |
 CLK ---> +----------------- doolatch_sequencer (VDDD) ---------------+--> BUSY
          | ROW[3:0] WLEN     EQ[3:0] CSEL[3:0] WE SAE DATA[3:0]      |
          +----+------------------------------+-----------------------+
               |                              |
       +-------v------+  WL[15:0]  +----------v----------------------------+
       | rowdec       |----------->| array 16 x 16, bitcell = 2 halfcells  |
       +--------------+            +---+-----------+-----------+-------+---+
                                       | BL/BLB 0-3| 4-7       | 8-11  | 12-15
                                    +--v--+     +--v--+     +--v--+ +--v--+
                                    | dp0 |     | dp1 |     | dp2 | | dp3 |   datapath slice:
                                    +--+--+     +--+--+     +--+--+ +--+--+   colmux, sense, write
                                       Q0          Q1          Q2      Q3
```

## Results

Every figure here comes from the schematic: hand-written cells with estimated wire loads and the kit's junction areas, since nothing is drawn yet. All of them come from one run of `.ci/run` (which runs `make check`) on a fresh clone of commit 7517cb1, on 2026-12-24, on 8 cores. It ended SIGNOFF OPEN, not SIGNOFF PASS: every row that is missed or not built yet stands in `signoff/pending`.

| Row | Limit | Worst figure (corner) | Met |
|---|---|---|---|
| read_access | at most 5 ns | 3.618 ns (ss_cold); tt 3.007, ff_hot 2.779, sf_cold 3.241, fs_hot 3.378 | yes |
| read_swing | at most 500 mV | 396.3 mV (ff_hot); tt 312.5, ss_cold 226.2, sf_cold 245.9, fs_hot 292.1 | yes |
| write_flip | at most 10 %, 16 mismatch samples | 75.1 % (ss_cold), 66.9 % (ff_hot), 50.3 % (sf_cold); tt 3.64, fs_hot 5.20. At ff_hot 5 samples and at sf_cold 3 samples read a written cell back wrong and give no figure | no |
| read_energy | at most 2.5 pJ | 2.216 pJ (tt) | yes |
| standby_leakage | at most 1000 nA | 4183 nA (ff_hot) | no |
| read_margin | at least 6, 2 samples | 23.9 (ss_cold) | yes |
| read_snm | at least 120 mV, 30 samples | 209.9 mV (fs_hot) | yes |
| function_typical | at least 60 words | 60 (tt) | yes |
| function_corners | at least 16 words | 16 at every corner | yes |
| decode_rows (the project's own row) | at least 16 rows | 16 at every corner | yes |
| model_access | at most 15 % | no figure: the model is not built | no |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack_slow, sequencer_slack_fast | | no figure: the cocotb testbench and the sequencer's flow are not built | no |
| read_access_stretch (printed, gates nothing) | at most 3 ns at tt | 3.007 ns (tt) | no |
| standby_leakage_stretch (printed, gates nothing) | at most 500 nA | 4183 nA (ff_hot) | no |

The planted fault (row-address input A0 of the decoder tied to VSS) turned decode_rows into a miss in the same run.

### First figures of the serious review cases

From the same run. The design review table is in `doc/design_review.rst`.

| Case | Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| R1 | sense-stack headroom in the transistor read of readpath, lower of 2 samples (mV) | 619 | 507 | 736 | 520 | 575 |
| R2 | read SNM, worst of 30 samples (mV) | 258.7 | 212.0 | 283.1 | 239.7 | 209.9 |
| R2 | SNM at the highest sense input voltage, worst of 30 samples (mV) | 205.3 | 139.0 | 241.8 | 176.8 | 153.7 |
| R2 | write rail gap, worst of 16 samples (%) | 3.64 | 75.1 | 66.9 | 50.3 | 5.20 |
| R3 | margin ratio, lower of 2 samples | 32.1 | 23.9 | 37.5 | 26.0 | 29.9 |
| R6 | peak bitline and data-line swing through the wordline fall (mV) | 312.5 | 226.2 | 396.3 | 245.9 | 292.1 |

R1, R3 and R6 hold at every corner. R2 holds for reading but not for writing: the write misses at ss_cold, ff_hot and sf_cold in some mismatch samples (see `signoff/pending`).

### CPU time

The plan allows 200 CPU minutes for the whole CI run. The measured run took 239 CPU minutes (the machine's CPU counters over the run, the machine otherwise idle) and 39 minutes of wall time on 8 cores, so it misses that budget. The table below gives each testbench's CPU time as the wall time of its runs, each of which is one single-threaded ngspice, while eight ran side by side. Running side by side makes each run slower than it would be alone.

| Testbench | Runs | Plan's CPU, all runs | Measured CPU, all runs | Longest run |
|---|---|---|---|---|
| macro | 5 | 40 min | 107 min | 24 min (ss_cold) |
| pattern | 1 (3 segments side by side) | 20 min | 47 min | 16 min |
| energy | 1 | 5 min | 8 min | 8 min |
| standby | 1 | 2 min | 3 min | 3 min |
| write | 80 | 20 min | 35 min | 0.5 min |
| snm | 150 | 10 min | 1 min | under 0.1 min |
| readpath | 10 | 40 min | 38 min | 4.3 min |
| decode | 5 | | 0.8 min | 0.2 min |
| planted fault (decode_rows at every corner) | 5 | | under 1 min | 0.2 min |

This is a benchmark, not a timed test. The note `doc/notes/macro-simulation-cost.md` gives the causes and what was changed: a 50 ps step cap and the KLU solver in the whole-macro testbenches, and the planted fault aimed at the decoder row.

## Use

Two commands do all set-up on a fresh machine (Debian packages, the Python environment in `.venv`, the sequencer netlist and its co-simulation build). The first runs the main job, the whole-macro pattern at the typical corner, and prints its figures. The second runs the tests: the unit tests, the sequencer self-check, and the whole sign-off, after which it prints `signoff/pending`.

```
make pattern
make check
```

The sign-off is the `signoff` command, which this project needs on the machine and does not ship. `make check` runs `signoff run signoff/doolatch.toml`. The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its figure and every part not built yet.

The flow uses ngspice with the kit's compiled models, Icarus Verilog (including ngspice's `d_cosim` bridge to it), Yosys, and Python with numpy and pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block; `doolatch_array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the sequencer, its synthesis makefile and its self-check |
| `benches/` | the ngspice testbenches; `benches/stimulus/` is typed out by the scripts in `scripts/` |
| `doolatch/` | measurement code, the post scripts of the testbenches, the pattern and read-path commands |
| `sizing/` | sizing sweeps and the tables they write |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review table and notes on design failures |
| `tests/` | unit tests of the measurement code, their inputs, and the planted fault |
