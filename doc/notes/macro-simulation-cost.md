# Simulation time of the whole macro

The whole macro at transistor level (about 1,540 cell devices and 1,000 more in the periphery and the kit's buffers) takes 5 to 6.5 s of CPU for each nanosecond simulated at tt. ngspice's own figures for a 20 ns run show that 90% of the time is the loading of the device models, about 14 ms for each Newton iteration at 3.6 iterations a time point. The KLU solver gave no gain, and the trapezoidal method saved about 20%.

The first pattern testbench was one deck of 851 ns (every word read twice), which would have needed about 90 CPU minutes at tt. The double read now stands in the macro testbench, which runs at every corner, and the pattern reads each word once. The pattern is split into three segments (checkerboard, inverse, address-unique pass) of about 220 ns each, which the pattern command runs side by side. Each segment starts from the cell state that the segments before it leave, given as initial conditions.

signoff's `minutes` is a time-out of the run, not a budget. The first runs used 15 and 20 minutes for the energy and macro testbenches and were stopped before they finished. The settings now leave room for the slow corners.

## The first whole run

The first whole run of `.ci/run` on a fresh clone (2026-12-24) was stopped after 48 minutes, with the five macro corners still running. With eight ngspice runs sharing the 8 cores, the macro took about 18 CPU-s per simulated ns, three times the figure above from a single run: the runs slow each other down. At that rate the macro testbench alone needs about 75 CPU minutes a corner, and the planted fault, which reran the whole pattern (three segments of about 220 ns), added some 200 CPU minutes after the rows. The run would have passed CI's two hours.

Two changes were made:

- The macro, pattern and energy testbenches let ngspice take steps of up to 50 ps between edges (`.tran 10p T 0 50p`); before, the print step of 10 ps also capped the time step. On the first 20 ns of the macro testbench at tt this took 294 CPU-s against 418 (4842 Newton iterations against 7913). The clock and output crossings moved by up to 10 ps, from linear interpolation between the wider steps; 100 ps and 200 ps caps gave no further gain.
- The planted fault (row-address input A0 tied to VSS) is aimed at the project's row `decode_rows`, the row decoder alone walking all 16 addresses, which takes 10 CPU-s a corner and reads 8 of 16 rows under the fault. The pattern's address-unique pass still guards the same case in the whole macro.

## The slow corner and the sparse solver

In the second whole run the macro testbench took about 33 minutes at fs_hot and sf_cold, 40 at tt and ff_hot, and had not finished at ss_cold after 100 minutes. ngspice's `rusage` on the first 20 ns at ss_cold showed why: 485 of 670 s went into factoring the matrix with the default Sparse 1.3 solver, against 50 of 294 s at tt. The Newton iterations per time point were no more than at tt.

With KLU (`.option klu`) the same 20 ns at ss_cold took 126 CPU-s, and at tt 142 CPU-s, with the same time points and iterations, and waveforms that differ by at most 36 nV (ss_cold) and 0.2 nV (tt). The whole-macro testbenches (macro, pattern, energy, standby) now use KLU. The energy deck's `d_cosim` sequencer also ran under KLU. The slice and cell testbenches keep the default solver, and KLU is not used with `.noise`.

## Measured after both changes

The whole run of `.ci/run` on a fresh clone of commit 7517cb1 (2026-12-24) took 39 minutes of wall time and 239 CPU minutes on 8 cores. The macro testbench took 18 to 24 minutes a corner, 107 CPU minutes in all, against 40 in the plan's budget. The whole run is still 20% over the plan's 200 CPU minutes, and that stands in `signoff/pending`. The README has the table for each testbench.

## Integration method and tolerance

The whole run of 067a3f3 took 351 CPU minutes, 153 of them in the macro testbench, against the plan's 200 for everything. Whole-macro decks were therefore rerun at tt on 373f1f8 with other options, five side by side on the 8 cores, each from its own clone of the deck and configuration (build/cpu, not committed).

| Options | CPU (s) | Time points | access_ns | swing_mv | words_ok |
|---|---|---|---|---|---|
| gear, reltol 1e-3 (before) | 1674 | 12020 | 3.0831 | 309.08 | 16 |
| trapezoidal, reltol 1e-3 | 1231 | | 3.0828 | 308.95 | 16 |
| trapezoidal, reltol 2e-3 | 1123 | 8632 | 3.0911 | 309.55 | 16 |
| gear, reltol 2e-3, trtol 14 | 1223 | | 3.0763 | 310.95 | 16 |
| trapezoidal, reltol 2e-3, trtol 14 | 1072 | 8126 | 3.0904 | 308.55 | 16 |
| trapezoidal, reltol 2e-3, chgtol 1e-13 | 1066 | | 3.0933 | 309.41 | 16 |
| trapezoidal, reltol 3e-3 | 1082 | 8379 | 3.0868 | 307.74 | 16 |
| trapezoidal, reltol 2e-3, step cap 100 ps | 1291 | 7737 | 3.0958 | 310.40 | 16 |
| trapezoidal, reltol 2e-3, step cap 200 ps | 1311 | 7717 | 3.0959 | 311.05 | 16 |

At ss_cold, trapezoidal at reltol 2e-3 took 962 CPU-s and gave 3.7863 ns against 3.797 ns from gear at 1e-3 in the sign-off run. The time points come evenly at about 34 a nanosecond with trapezoidal steps, bunched at the clock edges, whatever the macro is doing, and a wider step cap removes only a tenth of them while each takes longer. The macro and pattern testbenches now use trapezoidal steps at reltol 2e-3. The pattern at tt then took 36 CPU minutes for its three segments (about 60 before) and read 60 of 60 words.

The write testbench keeps gear at reltol 1e-3. On four mismatch samples at ff_hot its worst rail gap was 4.34 % at that setting, 4.19 % with trapezoidal steps at 1e-3 (no faster), 3.82 % with trapezoidal steps at 2e-3 (a third faster) and 4.66 % with gear at 1e-4. The looser settings read low on the binding figure, and the default already reads about 0.3 % of the supply low against 1e-4.

## Measured after the change of method

The whole run of `.ci/run` on a fresh clone of 8b105c1, pinned to 6 cores, took 49 minutes of wall time and 262 CPU minutes (macro 88, readpath 66, write 54, pattern about 41, energy 8). A run pinned to two cores is recorded in the README. The plan's 200 CPU minutes are still missed by about a third. What is left would change what the testbenches cover or how the sequencer works: a write of five cycles and a read of three (the sequencer taking the next request on the last edge of an access) would shorten the macro deck to about 200 ns and the pattern by a fifth, and dropping the write testbench's four read-backs or the inverse group's second read pass in the macro deck would remove another 20 CPU minutes or so, with the coverage they give. None of these was made.

Three more settings were tried on 2026-12-25, each on a copy of a run folder of the sign-off of f98fdb6, run by ngspice alone (the copies are not committed):

| Deck | Setting | CPU (s) | Figures |
|---|---|---|---|
| write, tt sample 1 | gear at reltol 1e-3 (as signed off) | 38.8 | rail gap 3.536 % |
| write, tt sample 1 | the same with KLU | 32.8 | rail gap 3.536 % |
| write, ss_cold sample 9 | gear at reltol 1e-3 (as signed off) | 37.2 | rail gap 2.666 % |
| write, ss_cold sample 9 | the same with KLU | 32.8 | rail gap 2.666 % |
| macro, first 24 ns at tt | trapezoidal at reltol 2e-3, KLU (as signed off) | 122.7 | |
| macro, first 24 ns at tt | the same with `bypass=1` | 126.5 | |
| macro, first 24 ns at tt | the same with abstol 1e-10 and vntol 1e-5 | 124.6 | |

The write testbench now uses KLU, which saves about a seventh of its 80 runs. Neither device bypass nor looser absolute tolerances shortened the macro deck, whose time goes into the compiled models' evaluation.

The macro deck now reads the inverse group once (222 ns against 254). Its second pass read each cell's other value a second time, but rows 0 and 15 hold opposite values in the checkerboard group, whose two passes already read both values twice on every column and slice. The pattern reads each word once, as before.
