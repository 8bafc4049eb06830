# Sequencer slack at the slow corner

## Finding

The sequencer did not close at 1 GHz at the kit's slow Liberty corner (1.08 V, 125 C) in the stock flow. The routed design had no routing violations, and its worst slack was -0.310 ns at the slow corner and +0.116 ns (hold) at the fast corner, with the 5 % derate. The worst path ran from CLK through the clock tree to the EQ0 register and its output inverter.

| Stage (slow corner) | Delay (ns) | Arrival (ns) |
|---|---|---|
| CLK input, driven by sg13g2_buf_2 | 0.044 | 0.044 |
| delay buffer, register-tree root, two tree levels (four sg13g2_buf_4) | 0.668 | 0.712 |
| EQ0 register, clock to Q (sg13g2_dfrbpq_2) | 0.333 | 1.045 |
| output inverter (sg13g2_inv_4) into 20 fF | 0.065 | 1.110 |

The SDC keeps 0.2 ns of the cycle outside, so the required arrival is 0.80 ns, the clock to output that the read access budget takes at the slow corner. Every phase output missed it by 0.26 to 0.31 ns. ROW and DATA, which only have to settle by the next edge, missed that by 0.14 to 0.15 ns, because the capture registers sit behind the clock gate and a second tree (0.79 ns).

## Cause

The flow removes the RTL's three sg13g2_buf_8 tree buffers (remove_buffers in global placement) and builds its own tree. Liberty's fanout limit of 8 gives two levels of sg13g2_buf_4 for the registers on the main clock. The tree builder treats the clock gate as a macro sink, splits the registers onto a net of their own and balances it against the gated branch with a delay buffer, so the register clock arrived 0.71 ns after CLK. The plan's 0.82 ns clock to output assumed one clock buffer.

The budget leaves little room between the two ends of the main clock. A phase output needs the register clock by about 0.40 ns at the slow corner. The decoded column select, captured on the gated clock at the request edge, must reach the CSEL and EQ registers by the next edge, so the gated clock can arrive at most about 0.15 ns after the main clock. The clock gate and one row of buffers behind it take about 0.3 ns on their own.

## Attempts

Each attempt is one run of the flow at the slow and fast corners, with the 5 % derate. Slack is the worst of setup and hold, in ns.

| Attempt | Slow | Fast | Violations | Critical path at the slow corner |
|---|---|---|---|---|
| 0. Stock tree (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100) | -0.310 | +0.116 | 0 | register clock 0.71 ns, EQ0 output at 1.110 ns against 0.800 ns |
| 1. As 0 with -no_insertion_delay | -0.326 | +0.118 | 0 | register clock 0.43 ns, capture clock 0.89 ns, column select into a CSEL register |
| 2. As 1 with an sg13g2_buf_16 root and sg13g2_buf_8 and sg13g2_buf_16 as tree buffers | -0.294 | +0.110 | 0 | register clock 0.38 ns and every phase output met (EQ2 by 0.034 ns), capture clock 0.86 ns, column select into an EQ register, DATA3 missed by 0.23 ns |
| 3. As 2 with the insertion delay kept | -0.436 | +0.113 | 0 | register clock 0.84 ns, balanced against the gated branch, EQ0 output |
| 4. Tree built by hand (below), RTL unchanged | -0.136 | +0.117 | 0 | register clock 0.35 ns, capture clock 0.63 ns, column select through an a22oi and a repair buffer into a column-copy register (1.295 ns against 1.159 ns) |
| 5. As 4 with the column select on the main clock | +0.006 | +0.120 | 0 | READY register through the accept NAND, which now also loads the four select muxes, and a repair buffer into a state register |
| 6. As 5 with the select mux enabled by its own copy of READY | +0.042 | +0.116 | 0 | READY register through the sg13g2_nand3b_1 of the sleep entry and an sg13g2_buf_4 (six loads) into an EQ register (1.077 ns against 1.119 ns) |

Attempt 6 is kept. Attempts 1 to 3 changed only the arguments of clock_tree_synthesis. No option of clock_tree_synthesis that was looked at puts the clock gate on the root or leaves out the root buffer of the gated branch, so the tree is now built by hand.

## Fix

### Clock tree

flow/seqflow/clock_tree.tcl runs before clock_tree_synthesis and builds the tree with insert_buffer. One sg13g2_buf_16 root on the CLK port drives six sg13g2_buf_8 leaves and the clock gate. The 43 registers on the main clock are split into groups of at most eight, in two columns by x and then in rows by y, and each leaf is placed at its group's centroid. One sg13g2_buf_8 leaf behind the clock gate drives the eight capture registers. The tree buffers are set dont_touch, and the tree builder is told to skip the CLK net, which makes it skip the whole clock. The script stops the flow if the port drives anything other than registers and sg13g2_lgcp_1, or if the root would drive more than eight loads.

| Clock pin (slow corner, attempt 6) | Arrival (ns) |
|---|---|
| clock gate | 0.223 |
| main registers | 0.343 to 0.349 |
| capture registers | 0.547 |

The clock gate sits on the root, not on a leaf, because its enable is launched by the READY register on the main clock. At a later gate clock the capture registers would be later too, and with the gate on the CLK port itself the enable would miss its setup.

### Column select

The decoded column select was captured with ROW and DATA on the gated clock. It sets the column window one edge after the request, so its path ran from the late gated clock into the CSEL, EQ and column-copy registers on the main clock (attempt 4). It is now held on the main clock with a hold mux (sg13g2_mux2_1 for each bit), which puts the mux on the half-cycle path from CEN instead. The mux enable is a separate AND of CEN with a new register, SELECT_READY, which takes the same next state as READY, so the accept net keeps its fan-out. Every register is kept in synthesis, so the two copies are not merged. ROW and DATA stay behind the clock gate, with no hold mux.

The phase table, the ports and the reset values are unchanged. The change gives 51 registers (43 on the main clock, 8 captured), against 50 before. The select bits still drive two loads each (the column window's a22oi and their own mux).

| Check on the changed RTL | Result |
|---|---|
| cocotb testbench against the phase-table model, and the reset test | failures = 0, unknown_outputs = 0 |
| make sequencer-selfcheck (four builds, the last on the synthesised netlist) | PASS in all four |
| sequencer_check at tt | output_errors = 0, glitches = 0 |
| sequencer_check at ss_cold | output_errors = 0, glitches = 0 |

In sequencer_check at tt the phase outputs come 9 to 10 ps later than before, because the RTL's clock-root buffer now drives five more registers. ROW and DATA are unchanged.

| Clock to output, tt (ps) | Before | After |
|---|---|---|
| WLEN | 305 | 314 |
| SAE | 297 | 307 |
| EQ | 323 | 332 |
| CSEL, WE, WA | 297 | 306 |
| SLEEP_N | 335 | 345 |
| BUSY | 323 | 333 |
| ROW | 464 | 464 |
| DATA | 475 | 475 |
| wordline (decoder output) | 697 | 707 |
| wordline lead on SAE | 604 | 604 |

At ss_cold the changed netlist gives 490 to 561 ps for the phase outputs (WLEN 502, SAE 490, EQ 553, CSEL, WE and WA 490, SLEEP_N 561, BUSY 533), 746 ps for ROW, 760 ps for DATA, 1116 ps from CLK to the wordline and a wordline lead of 378 ps on SAE. The run of the unchanged netlist at ss_cold did not finish within its 30-minute limit, so no figures before the change were taken there.

The pre-layout slack on the synthesised netlist with an ideal clock is -0.184 ns, from CEN through the select-load NAND (fan-out of four) and a select mux. Before the change it was -0.157 ns, from CEN through the sg13g2_nand3b_1 of the sleep entry. It is reported by the flow but is not a limit. The half-cycle input paths close only because the registers see the tree's insertion delay (about 0.35 ns).

## Open

The margin at the slow corner is 0.042 ns. The next step, if it is needed, is the fan-out of the sleep-entry term (enter_n), which goes through an sg13g2_nand3b_1 and a repair buffer to six loads.

The transistor-level netlist of the sequencer still has the RTL's three sg13g2_buf_8 tree buffers (one of them drives 43 registers and the clock gate), not the tree of the layout. Its clock-to-output figures therefore do not follow the tree above.
