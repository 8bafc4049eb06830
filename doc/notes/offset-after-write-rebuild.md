# Offset after the write's rebuild

## Finding

The sign-off run of commit 7145734, the first with the current-mode write driver, the deep assist and the sleep gating drawn into the slice, gave readpath an offset mean of -0.76 to -1.38 uA at every corner and sample, where the run of 46e1f33 gave -0.81 to +0.27 uA (the negative end at ss_cold only). The offset sigma rose at ss_cold from 0.905 to 1.170 uA and fell at the other corners (tt 0.664 to 0.534, ff_hot 0.585 to 0.527, sf_cold 0.801 to 0.612, fs_hot 0.669 to 0.562 uA). read_margin at ss_cold fell from 13.0 to 10.0, still above its limit of 6.

| Corner | Offset mean, 2 samples (uA) | Offset sigma, higher (uA) | Margin ratio, lower |
|---|---|---|---|
| tt | -0.88, -1.09 | 0.534 | 28.6 |
| ss_cold | -0.79, -1.21 | 1.170 | 10.0 |
| ff_hot | -1.14, -1.38 | 0.527 | 33.7 |
| sf_cold | -0.76, -1.01 | 0.612 | 21.3 |
| fs_hot | -1.05, -1.25 | 0.562 | 19.8 |

## Cause

Not traced. A mean of one sign at every corner points to a difference between the two data lines or the two latch nodes in the drawn slice rather than to the search. The rebuild removed the PMOS pass gates, which loaded DL and DLB equally, put the write driver's current branches on the data lines with their gates on the driver's flip-flop, which holds D and so differs between DL and DLB, and moved the rows of the periphery. While WE is low the two branches still sit on the data lines with one gate high and the other low, set by the data held. That is a candidate, and runs of the search with each value of the write data would separate it; which value the search holds was not checked for this note. The sigma at ss_cold also carries the reads that the search leaves unresolved (note "Cost of the offset search").

## Open

No run was made to separate the causes. The matched wiring of the slice and the read's decision window are the next work on the read path, and this finding goes with them.
