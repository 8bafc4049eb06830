# Sequencer slack at the slow corner

## Finding

The sequencer does not close at 1 GHz at the kit's slow Liberty corner (1.08 V, 125 C) in the stock flow. The routed design has no routing violations, and its worst slack is -0.310 ns at the slow corner and +0.116 ns (hold) at the fast corner, with the 5 % derate. The worst path runs from CLK through the clock tree to the EQ0 register and its output inverter.

| Stage (slow corner) | Delay (ns) | Arrival (ns) |
|---|---|---|
| CLK input, driven by sg13g2_buf_2 | 0.044 | 0.044 |
| delay buffer, register-tree root, two tree levels (four sg13g2_buf_4) | 0.668 | 0.712 |
| EQ0 register, clock to Q (sg13g2_dfrbpq_2) | 0.333 | 1.045 |
| output inverter (sg13g2_inv_4) into 20 fF | 0.065 | 1.110 |

The SDC keeps 0.2 ns of the cycle outside, so the required arrival is 0.80 ns, the clock to output that the read access budget takes at the slow corner. Every phase output misses it by 0.26 to 0.31 ns. ROW and DATA, which only have to settle by the next edge, miss that by 0.14 to 0.15 ns, because the capture registers sit behind the clock gate and a second tree (0.79 ns). Two input paths from the half-cycle inputs also miss, by 0.07 ns (a register of the state logic) and 0.06 ns (the GATE pin of the clock gate).

## Cause

The flow removes the RTL's three sg13g2_buf_8 tree buffers (remove_buffers in global placement) and builds its own tree. Liberty's fanout limit of 8 gives two levels of sg13g2_buf_4 for the 38 registers on the main clock. The tree builder treats the clock gate as a macro sink, splits the registers onto a net of their own and balances it against the gated branch with a delay buffer, so the register clock arrives 0.71 ns after CLK. The plan's 0.82 ns clock to output assumed one clock buffer.

A run with clock_tree_synthesis -no_insertion_delay dropped the delay buffer and brought the register clock to 0.43 ns, but the capture registers' clock stayed near 0.89 ns, and the path from the decoded column select into the CSEL registers then missed by 0.33 ns. That setting was not kept.

## Open

No flow setting that was tried closes the slow corner. The pre-layout slack on the synthesised netlist with an ideal clock is -0.157 ns, from CEN at half a cycle through an sg13g2_nand3b_1 with a fan-out of six. The choices left are a wider output budget (the access-time row then carries the extra delay), a clock tree that keeps one strong root for the main registers, or the 800 MHz fallback.
