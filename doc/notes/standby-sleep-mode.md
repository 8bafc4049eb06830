# Standby leakage and the sleep mode

## Finding

The first build drew 4183 nA at ff_hot with the clock stopped in the awake idle state, against 1000 nA. The cells gave about 3.3 uA of it with every bitline clamped to ground, and the slices and the rest of the periphery about 780 nA.

## Fix

The macro has a sleep mode (port SLEEP). In sleep the sources of the cell loads (VSSC) are released from ground by the footer and held near 0.5 V by the clamp, every bitline clamp and column select is released so the bitlines float, and the sense input loads N1/N2 lose their gate voltage. The standby testbench writes a word, reads it, enters sleep and stops the clock, then runs until VSSC has settled and takes each block's current from its own supply source.

## Attempts

Each figure is from the standby testbench at ff_hot (1.32 V, 85 C), run with `signoff sim signoff/doolatch.toml standby --corner ff_hot`.

| Attempt | Sleep rail | Total (nA) | Array | Row decoder | Footer | Each slice |
|---|---|---|---|---|---|---|
| first build, awake idle, no sleep | none | 4183 | | 98 | | |
| sleep, VSSC clamped by one diode-connected 0.3/0.13 um NMOS, slice on the schematic, 1 us after entry (not settled) | 341 mV | 1114 | 490 | 103 | 8 | 125 to 131 |
| sleep, the footer's follower clamp, extracted slice, settled after 12 us | 542 mV | 988.7 | 354 | 98 | 23 | 126 to 131 |

The third attempt meets the limit with about 1 % to spare. The rail overshoots to about 650 mV near 3 us before the clamp's shunt takes the array's current, so a run shorter than about 10 us reads the leakage low; the post script therefore refuses a rail that still moves by more than 2 mV over the last 200 ns.

## What is left

The four slices now draw about half of the total. In sleep their current is the subthreshold leakage of some thirty minimum-length buffers per slice whose off device has the full supply across it (4 to 8 nA each at ff_hot), not a single large gate. Power gating of those buffers, with each output held at its sleep level, is the next step toward the 500 nA stretch row.
