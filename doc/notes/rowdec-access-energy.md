# Access energy of the row decoder

## Finding

The rowdec_check testbench integrates the VDD current over one 4 ns access, address change included (row 15 to row 1, three address bits switching), with 60 fF on every wordline. It gives 0.70 pJ at tt, 0.54 pJ at ss_cold and 0.91 pJ at ff_hot. The read energy budget gives the decoder and wordline 0.1 pJ (Doolatch architecture, Budgets), which the wordline alone exceeds: 60 fF at 1.2 V stores 86 fJ.

The charge per access at tt (0.58 pC) splits, by estimate from the node capacitances, into the wordline and its driver (about 130 fC), the two predecode lines (110 fC), the header gate (80 fC), the WLEN buffer line into eight nand3 inputs (60 fC), the address buffers (30 fC) and short-circuit current in the large drivers.

## Open

No fix is made yet. The header gate and the WLEN line together are about a quarter of the charge; a header per group of four rows, switched by the high predecoder, would cut the gate charge by four at the cost of a header per group. The read energy row (at most 2.5 pJ) still has room for the present figure, so the choice waits for the energy testbench's total.
