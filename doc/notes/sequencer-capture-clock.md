# Capture clock of the sequencer

## Finding

In the first netlist the clock gate sg13g2_lgcp_1 drove the twelve capture registers (row, decoded select, data) directly. Its output stage is about the size of an inv_1, and in sequencer_check at tt the gated clock rose in 350 ps, so ROW and DATA changed 0.6 ns after CLK, later than every phase output.

## Fix

The gated clock now passes a kit sg13g2_buf_8 (doolatch_tree_buffer), like the clock root and the synchronised reset. The capture registers still see the latest clock of the design. In sequencer_check, CLK to ROW is 0.46 ns at tt and 0.73 ns at ss_cold, against 0.29 to 0.31 ns and 0.46 to 0.51 ns for the phase outputs. The row address still settles 0.85 ns (tt) and 0.75 ns (ss_cold) before WLEN rises.

## Consequence for the macro's inputs

A[5:2] and D are captured on that late clock, so they must be held after the CLK edge for at least the gated clock's insertion delay. At tt the gated clock reaches the capture registers 0.29 ns after CLK, and at ss_cold about 0.45 ns (ROW's clock to output less a register's). A testbench that changes A or D at the clock edge can capture the new value. The committed stimuli change inputs half a cycle after the edge. WEN, CEN and, since the column select left the bank, A[1:0] go to registers on the clock root and need no more hold than any register.

## Later change

To close the routed timing at the slow Liberty corner, the decoded column select is now a register on the main clock with a hold mux, and the bank behind the clock gate holds ROW and DATA alone, eight registers (note "Sequencer slack at the slow corner").
