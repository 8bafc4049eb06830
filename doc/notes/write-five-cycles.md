# Write of five cycles

## Change

A write used to end with the sequencer idle for one edge after the edge that lowers WE and CSEL (edge 5), so the next request was taken at edge 6 and a write occupied six cycles. The sequencer now turns idle one edge earlier for a write, so BUSY falls after edge 4 and the edge that closes the write's column also captures the next request. The wordline is down from edge 4, so the new row address and data reach the decoder and the write driver with no wordline open. A read still takes four cycles. The wake token, which runs in the write chain, joins it one place later, so the wake still keeps BUSY high for two edges.

The same change lets a write select its column with the wordline at edge 1 and release the column's clamp CLAMP_CYCLES later. With CLAMP_CYCLES at 0, which the sequencer is built with, EQ is the complement of CSEL as before and the extra clamp registers are not generated, so the netlist keeps its 51 flip-flops.

The Icarus self-check, the cocotb phase model and its scoreboard follow. The scoreboard accepts WE and CSEL with BUSY low only in the first idle cycle after BUSY falls, and only with the wordline, WA and SAE down. The planted BUSY fault now lowers BUSY after edge 3 of a write, and the cocotb testbench counts 1436 failed checks under it.

## Measurement windows

The macro deck takes a read right after a write. Its read-swing window used to start at the read's capture edge, and with the write closing on that edge the old driver's lift of the written bitline, still decaying, was counted as a read swing: 1100.3 mV on bl3 at tt, against 313.7 mV for the read itself. The window now starts at the read's first edge after the capture, where its wordline and column open, and ends at the next request. That is the same span after the write's close as the old window had with six-cycle writes. The read energy at 1 GHz leaves out a read captured on a write's closing edge, for the same reason (2.519 pJ with it, 2.162 pJ without it, at tt). The energy testbench keeps an idle edge after each write, so its 20 MHz read windows and its write windows are as before.

## Figures

| Run | Figure |
|---|---|
| Icarus self-check, four configurations | PASS, 0 errors |
| cocotb testbench and reset test (`signoff sim ... seqbench`) | 0 failures, 0 unknown outputs |
| seqflow (`signoff sim ... seqflow`) | 0 violations, slow +0.056 ns, fast +0.124 ns |
| macro at tt, extracted slice (`signoff sim ... macro --corner tt`) | 16 of 16 words, access 3.0915 ns, swing 313.7 mV |

The macro deck is 205 ns long against 222 ns, and the three pattern segments 197, 197 and 202 ns against 217 to 223 ns. The macro run at tt took 16.7 minutes on one core while other runs shared the machine.
