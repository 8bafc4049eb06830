# Capture clock of the sequencer

## Finding

In the first netlist the clock gate sg13g2_lgcp_1 drove the twelve capture registers (row, decoded select, data) directly. Its output stage is about the size of an inv_1, and in sequencer_check at tt the gated clock rose in 350 ps, so ROW and DATA changed 0.6 ns after CLK, later than every phase output.

## Fix

The gated clock now passes a kit sg13g2_buf_8 (doolatch_tree_buffer), like the clock root and the synchronised reset. The capture registers still see the latest clock of the design. In sequencer_check on that netlist CLK to ROW was then 0.46 ns at tt and 0.73 ns at ss_cold, against 0.29 to 0.31 ns and 0.46 to 0.51 ns for the phase outputs, and the row address settled 0.85 ns (tt) and 0.75 ns (ss_cold) before WLEN rose.

## Consequence for the macro's inputs

A[5:2] and D are captured on that late clock, so they must be held after the CLK edge for at least the gated clock's insertion delay, and a testbench that changes them at the clock edge can capture the new value. WEN, CEN, SLEEP and, since the column select left the bank, A[1:0] go to registers on the main clock and need no more hold than any register. Every transistor-level stimulus changes the inputs half a cycle after the edge, and the datasheet gives that window as the macro's input timing (section Access sequence).

The present figures come from a hand run outside CI of the seqwire testbench's synthesised netlist with its wire load, its first 22 ns of stimulus, on commit 2eab4fe. From CLK at the macro pin, the capture clock reaches the registers after 0.19 ns (ff_hot), 0.26 ns (tt), 0.33 ns (sf_cold and fs_hot), 0.41 ns (ss, 1.08 V, 85 C) and 0.42 ns (ss_cold), and the main clock's leaf after 0.11 to 0.24 ns. At ss_cold the hold margin of A[5:2] and D is therefore 0.08 ns less the register's hold time. In the routed sequencer of the run of 369b8cd the capture clock comes about 0.5 ns after the CLK pin at the slow Liberty corner, and the flow's hold repair has put an sg13g2_dlygate4sd3_1 into each of the eight paths (OpenSTA by hand on that routed netlist). The transistor netlist has none of them.

## Later change

To close the routed timing at the slow Liberty corner, the decoded column select is now a register on the main clock with a hold mux, and the bank behind the clock gate holds ROW and DATA alone, eight registers (note "Sequencer slack at the slow corner").
