# Wordline lead on SAE

## Finding

In sequencer_check the sequencer netlist drives the row decoder, with 60 fF on each wordline. From the CLK edge that raises WLEN, the selected wordline crosses half the supply 715 ps later at tt and 1126 ps later at ss_cold. SAE rises one cycle after WLEN with about the same clock to output, so the wordline leads SAE at the sequencer's pins by 573 ps at tt and only 332 ps at ss_cold. The slice's SAE buffer adds a little to that lead.

The row decoder's own WLEN to wordline delay at ss_cold is 610 ps (rowdec_check), six gate stages with the WLEN branch into eight predecoders, plus the header's dip on VDRV.

## Open

Whether 0.33 ns lets the cell current settle in the sense input at ss_cold is for the readpath and macro testbenches to show. If it does not, the options are SENSE_CYCLES = 2 (one more cycle of access time), a faster decoder at the cost of standby leakage, or a WLEN launched earlier in the cycle.
