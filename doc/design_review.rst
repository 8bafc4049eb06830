Design review
=============

The plan of the macro was reviewed against the specification before design work
began, and a second reading of the plan added cases S1 to S4. After the first build,
its waveforms and the revised plan (write assist, sleep mode, drawn slice) added
cases R15 to R24. A review of the netlists and waveforms of the built macro added
R25 to R28, and a reading of the plan revised after it R39, R40 and R43 (the read,
model and layout cases of those reviews, R29 to R38, R41, R42 and R44, are not in
this table yet). Each finding below
gives the failing case, its severity, the fix taken (or the reason for none) and
the testbench or recorded run that covers it. Rows named here are rows of the
signoff configuration; a row that is not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the reference arrangement the separating transistors are followers above
       the latch, so at 1.08 V and ss_cold the latch nodes reach about 0.45 V and the
       input pair never leaves weak inversion.
     - serious
     - Cross-coupled inverters precharged high, with the separating switches between
       the pair's sources and the data lines, so every gate in the stack swings fully.
     - function_corners and read_access at ss_cold and sf_cold; headroom_mv printed by
       readpath at every corner.
   * - R2
     - No cell size held read SNM at fs_hot and the write at sf_cold together with a
       load as strong as the access device.
     - serious
     - Weak long-channel load, cell devices of at least 0.1 um2, sizes from one joint
       sweep of fs_hot SNM and sf_cold write trip over mismatch.
     - read_snm and write_flip at every corner over their samples; the sweep table
       ``sizing/cell_sweep.csv`` with its script. The write needed the column-supply
       assist of case R20 to meet its 10% at ss_cold, ff_hot and sf_cold.
   * - R3
     - The sense offset of a 1 um2 pair against a 12 uA cell current gave a margin
       ratio of 4 to 5.6 at ss_cold.
     - serious
     - Larger input pair, loads and latch PMOS; input resistance 6 to 8 kOhm; mean cell
       current 17 uA at tt.
     - read_margin at every corner.
   * - R4
     - Capturing A, WEN and D through hold muxes missed 1 GHz at the slow Liberty with
       a 5% derate.
     - serious
     - Capture bank on a gated clock, one-hot phases with registered outputs, fanout of
       at most four per flip-flop.
     - sequencer_slack_slow and sequencer_slack_fast from the stock flow
       (``scripts/seqflow.py``); the slow corner misses by 0.31 ns (listed).
   * - R5
     - The plan's CI time was 354 CPU minutes with the planted faults.
     - serious
     - RTL through d_cosim in pattern and energy (readpath's transistor read runs the
       synthesised netlist, case R17); one readpath command; faults aimed at short
       testbenches (the cell fault that moves the model's cell-current spread at the
       cells testbench, about a twentieth of readpath).
     - the CPU table of the README, taken from one measured run.
   * - R6
     - The regeneration kick lands on the bitline of the cell being read, in the write
       polarity, while the wordline is on.
     - serious
     - Separating switches sized to limit the kick; swing measured through the wordline
       fall; each checkerboard word is read twice before it is rewritten (S1).
     - read_swing at every corner; function_corners and function_typical with the
       double read.
   * - R7
     - A stuck address bit or a sense enable that never fires still scored every word
       of a checkerboard.
     - serious
     - Address-unique pass, rows 0 and 15 at the corners, reads ordered so that Q
       changes on every read, and no access time for a read with no edge on Q.
     - function_typical, function_corners, read_access; the project's row decode_rows
       (the decoder alone over all 16 addresses), which catches the planted fault that
       ties a row-address input of the decoder to VSS in 10 CPU-s a corner. The
       pattern with the same fault, run once outside CI (``signoff sim`` at tt,
       2026-12-24, schematic), read 36 of 60 words right, 12 in each segment.
   * - R8
     - Both latch inputs fell at every SAE rise.
     - minor
     - Removed by the R1 arrangement, where only the losing output falls.
     - macro testbench.
   * - R9
     - The 0-side bitline of the selected column sits at the sense input voltage, which
       the SNM row does not include.
     - minor
     - The snm testbench also prints snm_sensing_mv at the highest sense input voltage.
     - snm testbench.
   * - R10
     - Sequencer outputs were unknown after reset, and the reset release was not
       synchronised.
     - minor
     - Every flip-flop reset, release through two flip-flops.
     - sequencer_reset: the Icarus reset test drives every input to X during reset.
   * - R11
     - The corners miss slow and hot, and fast and cold.
     - minor
     - Runs at the crossings outside CI (``scripts/crossings.py``, table in
       ``doc/crossings.md``). The drawn slice read every bit as 1 at ff and fs, 1.32 V,
       -40 C until its latch wiring was balanced; that case is now the row
       slice_read_cold_high_supply. The sleep clamp's new bias string holds VSSC at
       every crossing.
     - the crossing runs; slice_read_cold_high_supply in the data path configuration.
   * - R12
     - The clock could stop in the middle of an access, leaving the wordline on.
     - minor
     - BUSY, and the rule that CLK runs while BUSY is high, except in sleep (case R15).
     - the sequencer self-check and the cocotb testbench (clock stopped in sleep at
       either level), row sequencer_bench.
   * - R13
     - The write was judged while the wordline was still on.
     - minor
     - The rail gap is taken at the 50% point of the falling wordline.
     - write_flip.
   * - R14
     - The sequencer clock-to-output was budgeted at typical values.
     - minor
     - Budget from the kit's Liberty, so the 3 ns stretch row is not expected to be met.
     - read_access and read_access_stretch.
   * - S1
     - A read that flips its own cell passes every row, because the latch has already
       taken the right value and each word is read once.
     - serious
     - The macro testbench reads every checkerboard word twice before it is rewritten
       and counts a word only if both reads are right. Rows 0 and 15 hold opposite
       values in a checkerboard, so each column and slice reads both values twice. The
       inverse words are read once (32 ns less at every corner). The write testbench
       reads every written cell back over its mismatch samples.
     - function_corners at every corner; write_flip over its samples, whose post script
       fails a run in which a written cell reads back wrong.
   * - S2
     - BUSY was low at edges where the sequencer ignores a request: after the reset
       release, and at the edge after a request.
     - serious
     - BUSY resets high, is registered high from the accepting edge, and falls only once
       the synchronised reset is released and the next edge can accept.
     - the sequencer self-check in Icarus, run by ``make test`` on the RTL, with longer
       phases and on the synthesised netlist; the cocotb testbench's BUSY rule (row
       sequencer_bench), which the planted fault sequencer_busy_early_write breaks.
   * - S3
     - The model comparison leaves out the sequencer's clock-to-output on both sides.
     - serious
     - The model takes CLK to SAE from a run of the synthesised netlist on the kit's
       transistor-level cells at the same corner, with the row decoder, footer and four
       extracted slices as its loads, and the transistor read that it is compared with
       runs the same netlist inside the whole macro (the page "Read-path model").
     - model_access at every corner and sample; readpath prints clock_to_sae_ps.
   * - S4
     - Cutting CSEL right after SAE leaves the bitline floating under cell current.
     - serious
     - The cut is not used, because the read swing meets its limit without it, so the
       column stays clamped through its equaliser whenever CSEL is off. A later cut must
       turn the column's equaliser on with it.
     - read_swing at every corner.
   * - R15
     - The clock could stop only in the awake idle state, which drew 4183 nA at ff_hot.
     - serious
     - The clock may stop only in sleep, BUSY stays high in sleep without the clock
       needing to run, and the datasheet states that the awake idle state is no
       standby state.
     - standby_leakage, measured in sleep after a write and a read with the clock
       stopped; the sequencer self-check stops the clock high and low in sleep.
   * - R16
     - At 5 to 7 CPU-s for each simulated ns of a whole-macro testbench the CI run
       needed at least 107 minutes on two cores.
     - serious
     - Every testbench budgeted as simulated time, sleep and wake inside the existing
       macro deck, faults aimed at the shortest testbench. The macro deck cannot reach
       the planned 163 ns, because its 16 writes of 6 cycles and 24 reads of 4 cycles
       alone take 192 ns (222 ns with reset, primer and sleep).
     - the measured CI run in the README; the budget stays on the pending list
       (cpu_budget).
   * - R17
     - The model and the transistor read of readpath use different sequencer delays.
     - serious
     - The transistor read of readpath runs the synthesised netlist at transistor
       level, and the model's clock to SAE comes from the same netlist (case S3).
     - model_access at every corner and sample.
   * - R18
     - With WE and WA from edge 2 to edge 3 the assist overlapped the full lift of the
       data line by about 0.4 ns at ss_cold.
     - serious
     - WE, CSEL and WA rise with WLEN at edge 1 and WA falls at edge 3. The write
       testbench prints each cell's crossing against the fall of WA (0.9 to 1.2 ns
       before it at every corner).
     - write_flip at every corner over 16 samples.
   * - R19
     - The read energy budget left out 0.7 pJ of decoder charge and the 21 uA of the
       half-selected cells.
     - serious
     - The budget uses the measured figures; the read energy must keep 10 % of margin
       with the assist and sleep devices in.
     - read_energy.
   * - R20
     - Writes failed by a ratio fight: the 0 node rose only to about 0.5 V, and the 1
       node fell from 1.32 to 0.96 V in 2.25 ns before the cell returned.
     - serious
     - Column-supply write assist (note "Column-supply write assist").
     - write_flip.
   * - R21
     - The write testbench started every cell metastable, so about half of the first
       writes flipped nothing.
     - serious
     - Every written cell starts from the state opposite to its first write, so all 8
       writes of each sample flip; the other 60 cells start in a checkerboard and must
       keep it.
     - write_flip; the write post script fails a run in which a cell that was not
       written changed.
   * - R22
     - The margin's cell current was taken with the bitlines held at 0 V.
     - serious
     - readpath first runs its transistor read, takes the sense input levels on both
       sides just before SAE, and holds the bitlines of the cell deck at those levels.
     - read_margin; readpath prints read_bitline_mv.
   * - R23
     - readpath gave a mean offset of -0.52 uA against a sigma of 0.49 uA at ss_cold.
     - minor
     - Rerun at ss_cold, sample seed 1, outside CI, on the schematic slice: the mean was
       -0.05 uA with the write data low and -0.02 uA with it high, against a sigma of
       0.65 uA over 32 copies. On the extracted slice every sample of every corner gave
       a mean of -1.3 to -2.3 uA: latch node B had less drain diffusion than A. Both
       now sit on two end strips (note "Offset asymmetry of the drawn slice"). The
       rest at ss_cold, about -0.85 uA, comes from reads that the search leaves
       unresolved, and the datasheet states it beside the margin.
     - read_margin; readpath prints the offset mean and sigma in every run.
   * - R24
     - The slices and the rest of the periphery drew about 780 nA at ff_hot.
     - serious
     - The sense input loads lose their gate voltage in sleep, and the standby
       testbench prints each block's current from its own supply branch.
     - standby_leakage and its split in the datasheet.
   * - R25
     - The write driver was a voltage-mode driver: it lifted the data line to 810 to
       1193 mV and the bitline to 865 to 1238 mV (94 % of VDDA at ff_hot), and the
       slices took 2.307 of the 3.786 pJ of a write at tt.
     - serious
     - The p-type separated flip-flop current-mode driver of the reference paper,
       after the cell's nodes are pulled together by a deep VDDC drop with the column
       clamped (note "Current-mode write"). The written bitline now peaks at 247 to
       458 mV over the corners and samples.
     - write_swing (the project's row, at most 500 mV, 16 samples, every corner) and
       write_flip; the write testbench prints the peaks of every write.
   * - R26
     - The sleep clamp is a loop whose stability, start-up and overshoot were not
       shown: its levels came from an operating point and a 24 ns transient that
       started there, while at ff_hot VSSC peaked at 579.3 mV after sleep entry.
     - serious
     - The follower clamp had 15 to 31 degrees of phase margin. It is now a
       level-shifted diode whose only slow node is VSSC: 105 to 180 degrees, VSSC
       462 to 575 mV, overshoot after entry at most 2.4 mV (note "Sleep clamp loop
       stability"). The mismatch run (make clamp-mismatch) gave 454 to 469 mV at
       sf_cold over 30 samples and 567 to 586 mV at ff_hot over 29, one sample
       finding no operating point.
     - sleep_clamp_phase_margin, sleep_clamp_startup and sleep_entry_peak (rows of
       the project's own at every corner), with sleep_clamp_low and sleep_clamp_high.
       A broken bias string (XR1 removed) still lands inside the window, so no row
       catches it.
   * - R27
     - The standby figure had 2 % of margin, 979.1 nA at ff_hot with the slices at
       514 nA.
     - serious
     - The slice's sleep current is split by device group (slice_sleep testbench,
       note "Sleep current of the data path slice"), and the column periphery's
       buffers are gated in sleep, each stage's off device behind a header or a
       footer (note "Sleep gating of the column periphery"): 726.9 nA at ff_hot. The
       mean cell leakage over 30 mismatch samples is 1.02 times the nominal (make
       standby-mismatch).
     - standby_leakage, and its split in the datasheet.
   * - R28
     - The hold margin was taken with both bitlines grounded, while in sleep they
       float near 130 mV.
     - minor
     - The hold testbench finds each bitline's floating level per corner and sample
       and takes the margin there (note "Hold margin at the floating bitline
       level"); the margin moved by at most 0.1 mV.
     - hold_snm.
   * - R39
     - The PMOS share switch stops near abs(Vtp) plus body effect and the NMOS gate
       capacitor loses its value below threshold, so the share cannot bring VDDC to
       the 0.45 to 0.7 V at which the cell's nodes come together.
     - serious
     - An NMOS share switch with its gate at VDDA and one 14 x 14 um MIM capacitor a
       slice, ratio set at ff_hot: VDDC falls to 165 to 345 mV over the corners.
     - The write testbench prints abs(Q - QB) at the end of the clamped step, the
       lowest VDDC and the peaks at every corner and sample, with write_swing and
       write_flip.
   * - R40
     - The plan's CPU count did not match its phase table: 16 writes of six cycles and
       32 reads of four give 224 ns, not 163 ns.
     - minor
     - The clamped step uses edge 2 of the write, and the write now takes the next
       request on the edge that closes its column, so it takes five cycles; the
       macro deck is 205 ns (note "Write of five cycles").
     - The README's CPU table for each run.
   * - R43
     - The planned checks of the clamp would not see its overshoot, a slewing event
       at entry while the follower's node is still at ground.
     - serious
     - A testbench built for sleep entry: the whole array on the footer and clamp,
       awake for 200 us, then sleep for 2 ms at every corner, large steps after the
       entry edge. The redesigned clamp has no node that must slew at entry. The
       hold margin is taken with the sleep rail at 600 mV, the limit of the peak.
     - sleep_entry_peak (at most 600 mV, every corner) and hold_snm.
   * - R45
     - With wire load at ss_cold, column selects were lost: CEN reached the select
       register through a NAND and a mux.
     - serious
     - Decoded start register without CEN's mux, shorter idle and sleep terms, wire
       load on every net.
     - sequencer_select_wire, sequencer_edges_wire.
   * - R46
     - At ss, 1.08 V, 85 C, SAE rose 0.56 ns after the wordline; shorter, reads of 0
       gave 1.
     - serious
     - Sense delay before the slices; window about one cycle at every corner run.
     - function_all_words, function_slow_hot.
