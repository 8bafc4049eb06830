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

The data path slice is drawn, and every row that uses it simulates its extracted layout (capacitance only). The cells, row decoder, sleep footer and sequencer are schematics with estimated wire loads and the kit's junction areas, and the read-path model's figures are marked as model figures. Every figure below comes from one run of `.ci/run` (which runs `make check`, both sign-off configurations) on a fresh clone of commit 46e1f33, on 2026-12-25, on the machine's 8 cores. Both configurations ended SIGNOFF PASS, and the four planted faults were caught. The figures are the same, value for value, as those of the run of b9558e0 (table below), which the plots were drawn from. `signoff/pending` holds no row of the specification: it lists the CPU budget, the energy split inside the slice and a mismatch run of the sleep clamp, none of them built or met yet.

| Row | Limit | Worst figure (corner) | Met |
|---|---|---|---|
| read_access | at most 5 ns | 3.721 ns (ss_cold); tt 3.074, ff_hot 2.825, sf_cold 3.320, fs_hot 3.473 | yes |
| read_swing | at most 500 mV | 395.9 mV (ff_hot); tt 309.5, ss_cold 225.2, sf_cold 243.6, fs_hot 351.6 | yes |
| write_flip | at most 10 %, 16 mismatch samples | 4.242 % (ff_hot); tt 3.667, ss_cold 2.696, sf_cold 2.714, fs_hot 4.048 | yes |
| read_energy | at most 2.5 pJ | 2.187 pJ (tt), 12.5 % of margin | yes |
| standby_leakage | at most 1000 nA | 979.1 nA (ff_hot, sleep, clock stopped) | yes |
| read_margin | at least 6, 2 samples | 13.0 (ss_cold); the offset mean is stated beside it in the datasheet | yes |
| read_snm | at least 120 mV, 30 samples | 209.9 mV (fs_hot) | yes |
| function_typical | at least 60 words | 60 (tt) | yes |
| function_corners | at least 16 words | 16 at every corner, with a sleep and wake between the read passes | yes |
| model_access | at most 15 %, 2 samples | 3.06 % (ss_cold); tt 1.65, ff_hot 1.57, sf_cold 2.29, fs_hot 2.89 (model against the transistor read) | yes |
| sequencer_bench, sequencer_reset | no failure, no unknown output | 0 and 0 (cocotb testbench and Icarus reset test on the RTL) | yes |
| sequencer_routed | no violation | 0 (the kit's stock flow, 1 GHz) | yes |
| sequencer_slack_slow | at least 0 ns | +0.042 ns (slow Liberty corner, 1.08 V, 125 C, 5 % derate) | yes |
| sequencer_slack_fast | at least 0 ns | +0.116 ns (fast Liberty corner, 5 % derate) | yes |
| slice_read (slice configuration) | at least 8 reads | 8 at every corner, extracted slice | yes |
| slice_read_cold_high_supply (the project's own row) | at least 8 reads | 8 at ff and fs, 1.32 V, -40 C | yes |
| decode_rows (the project's own row) | at least 16 rows | 16 at every corner | yes |
| sleep_clamp_low, sleep_clamp_high (the project's own rows) | 400 to 600 mV | 413.1 mV (sf_cold) to 566.7 mV (ff_hot); tt 484.6, ss_cold 435.0, fs_hot 481.2 | yes |
| hold_snm (the project's own row) | at least 100 mV, 30 samples | 175.7 mV (fs_hot); tt 250.2, ss_cold 207.1, ff_hot 260.9, sf_cold 198.2 | yes |
| cell_read_current (the project's own row) | at least 8 uA, 2 samples | 11.28 uA (fs_hot); tt 15.26, ss_cold 11.76, ff_hot 17.93, sf_cold 13.10 | yes |
| read_access_stretch (printed, gates nothing) | at most 3 ns at tt | 3.074 ns (tt) | no |
| standby_leakage_stretch (printed, gates nothing) | at most 500 nA | 979.1 nA (ff_hot) | no |

The read-path model (`model/`, page "Read-path model") predicts the access time from the sequencer's clock to SAE and the slice's regeneration at each corner, 1.4 to 3.1 % short of the transistor read, and a read-failure rate per bit-read of at most 10^-35 (ss_cold, analytic; none failed in 10^6 drawn reads at any corner). The four planted faults are: row-address input A0 of the decoder tied to VSS (decode_rows), BUSY falling one edge early after a write (sequencer_bench), the cell's driver PMOS drawn at the load's width (cell_read_current, which the cells testbench runs as the first part of readpath; under it readpath's read_margin falls to 2.7 at ss_cold, measured once with `signoff sim` outside CI), and a missing via stack on the sense amplifier's source node (the slice's LVS).

### CPU time

The plan allows 200 CPU minutes for the whole CI run, so that it ends within 100 minutes on a two-core machine, and CI itself stops at 120 minutes. Runs on fresh clones with an empty HOME:

| Run | Commit | Cores | Wall time | CPU time (user plus system) | Verdict |
|---|---|---|---|---|---|
| `taskset -c 2-7 /usr/bin/time -v .ci/run` | 8b105c1 | 6 | 49 min | 262 min | rc 0, OPEN and PASS |
| `taskset -c 0,1 /usr/bin/time -v .ci/run` | 2d73e5b | 2 | 137 min | 270 min | rc 2, FAIL and PASS |
| `/usr/bin/time -v .ci/run` | f98fdb6 | 8 | 36 min | 241 min | rc 0, OPEN and PASS |
| `taskset -c 2-7 /usr/bin/time -v .ci/run` | b9558e0 | 6 | 56.7 min | 265 min | rc 2, FAIL (faults) and PASS |
| `taskset -c 0,1 /usr/bin/time -v .ci/run` | b9558e0 | 2 | stopped after 62 min | | not finished |
| `/usr/bin/time -v .ci/run` | 46e1f33 | 8 | 39.9 min | 248 min | rc 0, PASS and PASS |

The two runs of b9558e0 went on at the same time, each on its own cores. In the 6-core run every row passed, but the logic fault's patch no longer applied to the changed sequencer RTL, which failed the faults check; the two-core run was stopped after 62 minutes, with the macro testbench done and 33 of the 80 write runs, because it would have ended with the same verdict after more than two hours. The patch was made again in 46e1f33, whose run had the machine to itself. The two-core run of 2d73e5b had the old sleep clamp, whose footer run at ss_cold hung until signoff's time-out of 30 minutes.

No two-core run of the final commit was made. At 248 CPU minutes the whole run needs about two hours on two cores, more than the plan's 100 minutes and about CI's limit of 120, so a two-core machine may not finish it. The budget stands in `signoff/pending`. The table gives each testbench's time in the run of 46e1f33 as the sum of the wall times of its runs, each of which is one single-threaded ngspice (the pattern's three segments run side by side), with up to eight running at once.

| Testbench | Runs | Wall time of all runs | Longest run |
|---|---|---|---|
| macro | 5 | 87.2 min | 19.6 min (ff_hot) |
| readpath | 10 | 53.6 min | 6.0 min |
| write | 80 | 47.0 min | 0.8 min |
| pattern | 1 (3 segments side by side) | 13.2 min, about 39 CPU minutes | 13.2 min |
| energy | 1 | 8.1 min | 8.1 min |
| cells | 10 | 5.1 min | 0.6 min |
| standby | 1 (12 us of sleep and a wake) | 4.4 min | 4.4 min |
| footer | 5 | 4.3 min | 1.1 min |
| seqflow | 1 | 1.4 min | 1.4 min |
| hold, snm | 150 each | 1.2 and 0.9 min | under 0.1 min |
| decode | 5 | 0.7 min | 0.2 min |
| seqbench | 1 | under 0.1 min | |
| planted faults (cells at 5 corners, decode, seqbench) | | 3.4 min | |
| slice configuration (DRC, LVS, extraction, 7 slice runs, layout fault) | | under 1 min | |

The macro and pattern decks take trapezoidal steps at a reltol of 2e-3, the write testbench uses KLU, the offset search runs without a reset between its steps and with a 25 ps step cap (note "Cost of the offset search"), and the macro reads its inverse group once (222 ns against 254). Readpath now also holds the model's block runs and its transistor read (about 2 CPU minutes a run), and the model's planted fault is aimed at the cells testbench, about a twentieth of readpath. What is left would change the sequencer's cycle counts (a write of five cycles would take about 9 % off the macro and pattern decks) or what the testbenches cover (note "Simulation time of the whole macro").

## Use

Two commands do all set-up on a fresh machine (Debian packages, the Python environment in `.venv`, the sequencer netlist and its co-simulation build). The first runs the main job, the whole-macro pattern at the typical corner, and prints its figures. The second runs the tests: the unit tests (including the project's own measure of two kit rules on the drawn slice), the sequencer self-check, and the whole sign-off of both configurations, after which it prints `signoff/pending`.

```
make pattern
make check
```

The sign-off is the `signoff` command, which this project needs on the machine and does not ship. `make check` runs `signoff run signoff/doolatch.toml` (the macro, kind models) and then `signoff run signoff/datapath.toml` (the drawn slice alone, kind analog: DRC, LVS, extraction and its rows), and prints both verdicts. The last line of each run's output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its figure and every part not built yet.

The flow uses ngspice with the kit's compiled models, Icarus Verilog (including ngspice's `d_cosim` bridge to it and cocotb), Yosys, OpenROAD-flow-scripts with the kit's platform (`$FLOW_HOME`), and Python with numpy, gdstk, klayout, matplotlib and pytest. `make plots` draws the datasheet's plots from the last sign-off run. The runs at the crossings of supply, temperature and process outside the corners are made by `make crossings` and kept in `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block; `doolatch_array.spice` is typed out by `scripts/gen_array.py` |
| `rtl/` | the sequencer, its synthesis makefile, its self-check, and in `rtl/tb/` its cocotb testbench, phase-table model and reset test |
| `benches/` | the ngspice testbenches; `benches/stimulus/` is typed out by the scripts in `scripts/` |
| `doolatch/` | measurement code, the post scripts of the testbenches, the pattern and read-path commands |
| `model/` | the read-path model: access time and read-failure rate from block figures |
| `sizing/` | sizing sweeps and the tables they write |
| `layout/` | the drawing script of the data path slice, its picture and the project's own measure of two kit rules |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, the model's page, review table, crossing runs and notes on design failures |
| `flow/` | the sequencer's settings for the kit's stock OpenROAD flow, run by `scripts/seqflow.py` |
| `tests/` | unit tests of the measurement code, their inputs, and the planted faults |
