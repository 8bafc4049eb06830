# Bit order of d_cosim with Icarus

## Finding

The first cosim wrapper declared its vectors as [13:0] and [19:0] and listed the nodes of the d_cosim instance from bit 0 upwards. The sequencer then never left reset: the first node, meant for CLK, drove D3. Printing the event nodes (eprint) during reset showed BUSY and EQ0 to EQ3 on the last five output nodes.

## Fix

ngspice's ivlng gives the first node of a list to the leftmost bit of the vector. The wrapper's vectors are now declared ascending ([0:13] and [0:19]), so node k of each list is bit k. The bit assignment is written in benches/cosim/sequencer_cosim.sv.
