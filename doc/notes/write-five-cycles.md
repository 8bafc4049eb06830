# Write of five cycles

## Change

A write used to end with the sequencer idle for one edge after the edge that lowers WE and CSEL (edge 5), so the next request was taken at edge 6 and a write occupied six cycles. The sequencer now turns idle one edge earlier for a write, so BUSY falls after edge 4 and the edge that closes the write's column also captures the next request. The wordline is down from edge 4, so the new row address and data reach the decoder and the write driver with no wordline open. A read still takes four cycles. The wake token, which runs in the write chain, joins it one place later, so the wake still keeps BUSY high for two edges.

The current-mode write needs its column clamped for one cycle with the wordline on and the column supply lowered, so a write now raises WLEN, WA and its column's CSEL at edge 1 and lowers EQ and raises WE at edge 2 (CLAMP_CYCLES = 1, ASSIST_CYCLES = 1). EQ stays high over that cycle because the write's token is still in the first place of the write chain, so the clamp window needs no register of its own, and the netlist keeps its 51 flip-flops. A first version with a start register and four copy registers for the clamp window had 56 and gave +0.0275 ns at the slow corner, against +0.0156 ns now.

The Icarus self-check, the cocotb phase model and its scoreboard follow. The scoreboard accepts WE and CSEL with BUSY low only in the first idle cycle after BUSY falls, and only with the wordline, WA and SAE down. The planted BUSY fault now lowers BUSY after edge 3 of a write, and the cocotb testbench counts 1436 failed checks under it.

## Measurement windows

The macro deck takes a read right after a write. Its read-swing window used to start at the read's capture edge, and with the write closing on that edge the old driver's lift of the written bitline, still decaying, was counted as a read swing: 1100.3 mV on bl3 at tt, against 313.7 mV for the read itself. The window now starts at the read's first edge after the capture, where its wordline and column open, and ends at the next request. That is the same span after the write's close as the old window had with six-cycle writes. The read energy at 1 GHz leaves out a read captured on a write's closing edge, for the same reason (2.519 pJ with it, 2.162 pJ without it, at tt). The energy testbench keeps an idle edge after each write, so its 20 MHz read windows and its write windows are as before.

## Figures

| Run | Figure |
|---|---|
| Icarus self-check, four configurations (one with CLAMP_CYCLES at 0) | PASS, 0 errors |
| cocotb testbench and reset test (`signoff sim ... seqbench`) | 0 failures, 0 unknown outputs |
| seqflow (`signoff sim ... seqflow`) | 0 violations, slow +0.0156 ns, fast +0.1222 ns |
| sequencer_check at tt, synthesised netlist, hand run | 0 output errors, 0 glitches |
| sequencer_check at ss_cold, synthesised netlist, hand run with KLU | 0 output errors, 0 glitches, clock to EQ 537 ps, to WLEN 502 ps |
| macro at tt, old write driver released at edge 1, extracted slice | 16 of 16 words, access 3.0915 ns, swing 313.7 mV |
| macro at tt, current-mode write, extracted slice | 16 of 16 words, access 3.1121 ns, swing 333.3 mV |
| pattern at tt, current-mode write | 60 of 60 words |

The macro deck is 205 ns long against 222 ns, and the three pattern segments 197, 197 and 202 ns against 217 to 223 ns. The macro run at tt took 16.7 minutes on one core while other runs shared the machine.
