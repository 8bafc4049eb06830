# Doolatch

Doolatch is a 256-bit current-mode SRAM macro for IHP SG13G2, meant as a low-energy scratchpad in a microcontroller's always-on domain. It holds 64 words of 4 bits in a 16 by 16 array with a 4:1 column mux, and its main figure is the read energy per access at 1.2 V. Bitlines rest at ground and the cell's PMOS act as drivers, a separated flip-flop current-mode sense amplifier reads, and a p-type separated flip-flop current-mode write driver writes with a bitline lift under 0.5 V, after the selected column's cell supply, lowered with the column still clamped, has pulled the cell's two nodes together. A sleep mode releases the cells' load sources to a clamped rail and gates the column periphery's buffers for standby. Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, and a SystemVerilog sequencer turns the clock into the access phases. Its sense enable reaches the slices through a sense delay that is slowest at the slow corner and hot, so the wordline leads it by 0.89 to 0.99 ns at the five corners (hand runs outside CI, note "Read window at the slow corner, 1.08 V and 85 C"). The datasheet is in `doc/datasheet.md`.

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

The data path slice is drawn, and every row that uses it simulates its extracted layout (capacitance only). The cells, row decoder, sleep footer, sense delay and sequencer are schematics with estimated wire loads and the kit's junction areas, and the read-path model's figures are marked as model figures. Every figure below comes from one run of `.ci/run` (which runs `make check`, both sign-off configurations) on a fresh clone of commit 369b8cd, on 2026-12-26, on the machine's 8 cores. Both configurations ended SIGNOFF PASS, and the four planted faults were caught. `signoff/pending` holds no row of the specification: it lists the CPU budget and the sleep clamp's mismatch run.

| Row | Limit | Worst figure (corner) | Met |
|---|---|---|---|
| read_access | at most 5 ns | 4.276 ns (ss_cold); tt 3.497, ff_hot 3.161, sf_cold 3.802, fs_hot 3.947 | yes |
| read_swing | at most 500 mV | 423.9 mV (ff_hot); tt 333.2, ss_cold 245.1, sf_cold 262.8, fs_hot 315.5 | yes |
| write_flip | at most 10 %, 16 mismatch samples | 8.857 % (fs_hot); tt 7.783, ss_cold 6.082, ff_hot 8.823, sf_cold 5.922 | yes |
| read_energy | at most 2.5 pJ | 2.231 pJ (tt), 10.8 % of margin | yes |
| standby_leakage | at most 1000 nA | 741.7 nA (ff_hot, sleep, clock stopped) | yes |
| read_margin | at least 6, 2 samples | 10.0 (ss_cold); the offset mean is stated beside it in the datasheet | yes |
| read_snm | at least 120 mV, 30 samples | 209.9 mV (fs_hot) | yes |
| function_typical | at least 60 words | 60 (tt) | yes |
| function_corners | at least 16 words | 16 at every corner, with a sleep and wake between the read passes | yes |
| function_all_words (the project's own row) | at least 20 words | 20 at every corner: those 16 and four written over the opposite value of every cell, the first read right after a write of its complement | yes |
| function_slow_hot (the project's own row) | at least 20 words | 20 at ss, 1.08 V, 85 C (ss_cold at 85 C) | yes |
| model_access | at most 15 %, 2 samples | 1.19 % (sf_cold); tt 1.00, ss_cold 1.06, ff_hot 0.54, fs_hot 1.03 (model against the transistor read) | yes |
| sequencer_bench, sequencer_reset | no failure, no unknown output | 0 and 0 (cocotb testbench and Icarus reset test on the RTL) | yes |
| sequencer_routed | no violation | 0 (the kit's stock flow, 1 GHz, with a clock tree that the flow script builds) | yes |
| sequencer_slack_slow | at least 0 ns | +0.028 ns (slow Liberty corner, 1.08 V, 125 C, 5 % derate) | yes |
| sequencer_slack_fast | at least 0 ns | +0.125 ns (fast Liberty corner, 5 % derate) | yes |
| sequencer_select_wire (the project's own row) | at least 50 accesses | 50 (ss_cold, transistor netlist with 2 fF and 1 fF a load on every net, CLK through sg13g2_buf_2 and sg13g2_buf_4) | yes |
| sequencer_edges_wire (the project's own row) | no edge wrong | 0 (ss_cold, same run) | yes |
| slice_read (slice configuration) | at least 8 reads | 8 at every corner, extracted slice | yes |
| slice_read_cold_high_supply (the project's own row) | at least 8 reads | 8 at ff and fs, 1.32 V, -40 C | yes |
| write_swing (the project's own row) | at most 500 mV, 16 samples | 459.3 mV (ff_hot); tt 355.5, ss_cold 247.2, sf_cold 264.0, fs_hot 338.9 | yes |
| decode_rows (the project's own row) | at least 16 rows | 16 at every corner | yes |
| sleep_clamp_low, sleep_clamp_high (the project's own rows) | 400 to 600 mV | 462.1 mV (sf_cold) to 574.7 mV (ff_hot); tt 478.1, ss_cold 503.4, fs_hot 479.0 | yes |
| sleep_entry_peak (the project's own row) | at most 600 mV | 575.7 mV (ff_hot); tt 478.1, ss_cold 503.4, sf_cold 462.1, fs_hot 481.4 | yes |
| sleep_clamp_phase_margin (the project's own row) | at least 45 degrees | 104.9 (ff_hot); ss_cold 109.3, fs_hot 110.7; 180 at tt and sf_cold, where the loop gain stays under 1 | yes |
| sleep_clamp_startup (the project's own row) | 400 to 600 mV | 462.1 mV (sf_cold) to 574.7 mV (ff_hot) | yes |
| hold_snm (the project's own row) | at least 100 mV, 30 samples | 175.6 mV (fs_hot); tt 250.2, ss_cold 207.1, ff_hot 260.8, sf_cold 198.2 | yes |
| cell_read_current (the project's own row) | at least 8 uA, 2 samples | 11.16 uA (fs_hot); tt 15.15, ss_cold 11.70, ff_hot 17.75, sf_cold 13.03 | yes |
| read_access_stretch (printed, gates nothing) | at most 3 ns at tt | 3.497 ns (tt) | no |
| standby_leakage_stretch (printed, gates nothing) | at most 500 nA | 741.7 nA (ff_hot) | no |

The write is the specification's current-mode write: the selected column's cell supply is pulled down by a charge share with one MIM capacitor a slice while the column is still clamped, and a p-type separated flip-flop write driver then decides the cell with a lift under 0.5 V (note "Current-mode write"). A write takes five cycles. The sleep clamp is a level-shifted diode with one slow node (note "Sleep clamp loop stability"), and the column periphery's buffers are gated in sleep (note "Sleep gating of the column periphery"). The offset mean of the drawn slice moved to about -1 uA at every corner with these changes, and read_margin at ss_cold fell from 13.0 to 10.0; the cause is not traced yet (note "Offset after the write's rebuild").

The read-path model (`model/`, page "Read-path model") predicts the access time from the clock to SAE at the slices and the slice's regeneration at each corner, 0.1 to 1.2 % short of the transistor read, and a read-failure rate per bit-read of at most 10^-23 (ss_cold, analytic; none failed in 10^6 drawn reads at any corner). The four planted faults are: row-address input A0 of the decoder tied to VSS (decode_rows), BUSY falling one edge early after a write (sequencer_bench), the cell's driver PMOS drawn at the load's width (cell_read_current, which the cells testbench runs as the first part of readpath), and a missing via stack on the sense amplifier's source node (the slice's LVS).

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
| `/usr/bin/time -v .ci/run` | 7145734 | 8 | 35.7 min | 237 min | rc 0, PASS and PASS |
| `/usr/bin/time -v .ci/run` | ef31395 | 8 | 36.5 min | 239 min | rc 0, PASS and PASS |
| `/usr/bin/time -v .ci/run` | 1278cb5 | 8 | 69.2 min | 412 min | rc 0, PASS and PASS |
| `/usr/bin/time -v .ci/run` | 369b8cd | 8 | 59.8 min | 380 min | rc 0, PASS and PASS |
| `/usr/bin/time -v .ci/run` | 2eab4fe | 8 | 54.9 min | 343 min | rc 0, PASS and PASS |
| `/usr/bin/time -v .ci/run` | 423b2e5 | 8 | 65.5 min | 406 min | rc 0, PASS and PASS |

The run of 1278cb5 adds the seqwire testbench (19.5 minutes at ss_cold) and the sequencer's wire load. It is not comparable with the runs before it: for its first 12 minutes five simulations outside CI shared the machine, and the write and energy testbenches, which do not simulate the sequencer's netlist, took 64.9 and 34.5 minutes against 40.1 and 8.3, so the machine ran slower through the run; the cause was not traced and the run was not repeated. The run of ef31395, which changes only documents, the pending list and the post scripts' shared printing, gave the same figures value for value. No two-core run of either commit was made. At 237 CPU minutes (7145734) the whole run needs about two hours on two cores, and at the 380 of 369b8cd more than three, against the plan's 100 minutes and CI's limit of 120, so a two-core machine would not finish it. The budget stands in `signoff/pending`.

The run of 369b8cd adds four words to the macro testbench (241 ns against 205) and its sixth run, at ss, 1.08 V and 85 C, and the sense delay's few devices to every deck of the core. One whole-macro run outside CI shared the machine for its first five minutes. The run of 2eab4fe, which changes documents, the pending list and sequencer_select_wire's bar, ran alone and gave the same figures value for value in 343 CPU minutes; no two-core run of either commit was made. The write and energy testbenches, which the change does not touch, took 56.9 and 29.1 minutes against 40.1 and 8.3 in the run of 7145734, so this machine still runs slower than it did then; the cause was not traced. The run of 423b2e5, which changes documents only, gave the same figures value for value in 406 CPU minutes, every testbench taking 15 to 25 % longer than in the run of 2eab4fe. The table gives each testbench's time in the run of 369b8cd as the sum of the wall times of its runs (from the run folders' file times), each of which is one single-threaded ngspice (the pattern's three segments run side by side), with up to eight running at once.

| Testbench | Runs | Wall time of all runs | Longest run |
|---|---|---|---|
| macro | 6 | 148.1 min | 29.9 min |
| readpath | 10 | 71.4 min | 8.7 min |
| write | 80 | 56.9 min | 1.0 min |
| pattern | 1 (3 segments side by side) | 48.1 min | 48.1 min |
| seqflow | 1 | 34.5 min | 34.5 min |
| energy | 1 | 29.1 min | 29.1 min |
| seqwire | 1 | 17.7 min | 17.7 min |
| hold | 150 | 7.6 min | 0.1 min |
| cells | 10 | 7.0 min | 0.8 min |
| standby | 1 (12 us of sleep and a wake) | 5.7 min | 5.7 min |
| footer | 5 | 4.8 min | 1.1 min |
| sleep_entry, clamp_loop, clamp_startup | 5 each | 2.9, 2.5 and 1.8 min | under 0.9 min |
| snm, decode, seqbench | 150, 5, 1 | 1.5, 1.2 and 0.1 min | under 0.3 min |

Against the run of 46e1f33, a write of five cycles (the edge that closes a write's column takes the next request) shortened the macro deck from 222 to 205 ns and the pattern's segments by about 8 %, and the write testbench keeps only the 50 cells that an access can disturb and runs 59 ns instead of 67 (47.0 to 40.1 minutes). The clamp's new rows added about 4.4 minutes and the hold testbench's floating bitlines about 4, and readpath took 3 minutes more. What is left would change the sequencer's cycle counts further (a read of three cycles) or what the testbenches cover (note "Simulation time of the whole macro").

## Use

Two commands do all set-up on a fresh machine (Debian packages, the Python environment in `.venv`, the sequencer netlist and its co-simulation build). The first runs the main job, the whole-macro pattern at the typical corner, and prints its figures. The second runs the tests: the unit tests (including the project's own measure of two kit rules on the drawn slice), the sequencer self-check, and the whole sign-off of both configurations, after which it prints `signoff/pending`.

```
make pattern
make check
```

The sign-off is the `signoff` command, which this project needs on the machine and does not ship. `make check` runs `signoff run signoff/doolatch.toml` (the macro, kind models) and then `signoff run signoff/datapath.toml` (the drawn slice alone, kind analog: DRC, LVS, extraction and its rows), and prints both verdicts. The last line of each run's output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row with its figure and every part not built yet.

The flow uses ngspice with the kit's compiled models, Icarus Verilog (including ngspice's `d_cosim` bridge to it and cocotb), Yosys, OpenROAD-flow-scripts with the kit's platform (`$FLOW_HOME`), and Python with numpy, gdstk, klayout, matplotlib and pytest. `make plots` draws the datasheet's plots from the last sign-off run. The runs at the crossings of supply, temperature and process outside the corners are made by `make crossings` and kept in `doc/crossings.md`. That document was last made before the current-mode write, the clamp's redesign and the sleep gating, so its slice, footer and write figures are those of the earlier circuits; the clamp alone was rerun at the six crossings by its loop testbench (note "Sleep clamp loop stability"). Three more targets run studies outside the sign-off, whose figures the notes and the datasheet record: `make slice-split` (the slice's sleep current at ff_hot and its access energy at tt by device group), `make standby-mismatch` (a column's mean cell leakage over 30 mismatch samples against the nominal) and `make clamp-mismatch` (the sleep clamp's level and loop over 30 samples at sf_cold and ff_hot, which fails as it stands on one ff_hot sample with no operating point).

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
