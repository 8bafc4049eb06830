# Wordline lead on SAE

## Finding

In sequencer_check the sequencer netlist drives the row decoder, with 60 fF on each wordline. From the CLK edge that raises WLEN, the selected wordline crosses half the supply 715 ps later at tt and 1126 ps later at ss_cold. SAE rises one cycle after WLEN with about the same clock to output, so the wordline leads SAE at the sequencer's pins by 573 ps at tt and only 332 ps at ss_cold. The slice's SAE buffer adds a little to that lead.

The row decoder's own WLEN to wordline delay at ss_cold is 610 ps (rowdec_check), six gate stages with the WLEN branch into eight predecoders, plus the header's dip on VDRV.

## Open

Closed by the sense delay in the core (note "Read window at the slow corner, 1.08 V and 85 C"), which keeps the cycle counts and the decoder and gives the read a window of about one cycle at every corner.
