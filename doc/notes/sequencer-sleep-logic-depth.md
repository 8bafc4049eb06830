# Sleep terms in the sequencer's output logic

## Finding

The first RTL with sleep took the sleep state into EQ as one more term of the column window (EQ low while the column is open or the next state is sleep). In the synthesised netlist the EQ registers' inputs were then three cells deep (or2, a21o, nand2b) from the read and write tokens, where every output register had been two deep. BUSY and the idle registers were three deep as well, from SLEEP through nor2, nand2b and nand2, because the idle term had to see CEN and SLEEP and the OR of the end tokens took a gate of its own. With CLAMP_CYCLES at 0, the first write token also drove five loads (the chain, the wordline set, WE, WA and the column set).

## Fix

The column window has a start register of its own (the request of the capture edge at the default lengths) and an active-low keep register in place of the close register. The column term is then one a22oi of registers, and EQ takes the two sleep terms (entering on an idle edge, staying asleep) in its second gate, a nand3. The sleep terms are kept wires of one gate each (nand3b and nand2).

The wake-up cycles use no chain of their own. The wake token enters the write chain WAKE_CYCLES places before its end, past every set term, so it only clears windows that are already closed, and the idle logic still sees two end tokens. WAKE_CYCLES can therefore be at most ASSIST_CYCLES + RECOVERY_CYCLES + RELEASE_CYCLES, which the RTL checks at elaboration.

The idle term keeps READY in it (idle and not ready with CEN or SLEEP). Without it, the first edge after reset release, where IDLE is high and READY still low, would leave the one-hot state empty whenever CEN or SLEEP was high.

After the change every register input is at most two cells deep, no register drives more than four loads, and the netlist has 103 cells (89 before sleep and the write assist).
