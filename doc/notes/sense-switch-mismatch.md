# Separating switches in the offset

## Finding

The separating switches N7/N8 were first sized as plain switches, 1/0.13 um. The offset budget of the sense amplifier counts only N5/N6, N1/N2 and P1/P2, but when SAE rises the discharge of A and B flows through N7/N8 into the data lines at 100 to 200 uA. A resistance mismatch of the switches then shows as an input voltage, and at 0.13 um2 of gate their threshold mismatch and length variation are large.

## Run

`python -m doolatch.offset --copies 16` at tt, seed 1, with the committed slice and only N7/N8 changed:

| N7/N8 | Offset mean (uA) | Offset sigma (uA) |
|---|---|---|
| 1/0.13 um | +0.08 | 0.88 |
| 4/0.26 um | +0.02 | 0.46 |

## Fix

N7/N8 are 4/0.26 um, about 1 um2 with the same on-resistance divided by two. The cost is a larger kick into the data lines (DLB peak 344 mV against 298 mV at ff_hot in `sizing/tables/sense_delay.csv`) and 10 ps more at ss_cold.
