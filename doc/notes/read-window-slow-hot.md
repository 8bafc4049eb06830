# Read window at the slow corner, 1.08 V and 85 C

## Finding

At the slow process with 1.08 V and 85 C, a crossing of the specification's ranges that no sign-off corner covers, reads of 0 were reported to come out 1: in a whole-macro run that wrote 0x1, 0xE, 0x4 and 0xB to addresses 0x00, 0x3F, 0x19 and 0x26 over the opposite state of every cell, the read of 0x00 right after the last write and the read of 0x26 gave 0xF. SAE rose at the slices about 0.38 ns after the selected wordline, when DL and DLB differed by 10 to 45 mV. The same core with SAE one cycle later read every word right.

The same case, rebuilt here on the macro testbench's deck (ss models, wcs passives, VDDA = VDDD = 1.08 V, 85 C, extracted slice), read all six words right on the netlist of f73cc3d and on that of 2288aae, the commit before the sequencer's wire load. In both, the buffered SAE inside the slices rose 0.56 ns after the selected wordline crossed half the supply, and the data lines of the four slices differed by 27 to 46 mV at that moment, against 56 to 66 mV with a window of 1.39 ns. The initial state of the untouched cells was that of the macro testbench, which need not be the one of the report. The fault itself came back when the wordline enable was delayed by a chain of six inverters in a copy of the deck, so that the window fell to 0.29 ns: two of six words right, and every wrong bit a 0 read as 1 (0x1 read as 0xB and 0x5, 0xB read as 0xF). The read decides on data lines that have built half to 70 % of the difference that a window of 1.39 ns gives, and the margin left for the sense amplifier's offset is small. The report gives that offset's mean at this crossing as 2.4 uA towards 1 (a search over 12 copies of the extracted slice, not repeated here).

| Wordline to buffered SAE at ss, 1.08 V, 85 C (ns) | DL and DLB apart at that moment, four slices, six reads (mV) | Words right of 6 |
|---|---|---|
| 0.29 (wordline enable delayed, copy of the deck) | 6 to 27 | 2 |
| 0.56 (f73cc3d; 2288aae gave 26 to 45 mV) | 27 to 46 | 6 |
| 0.85 (chain of six inverters, 0.13 um, on SAE) | 39 to 52 | 6 |
| 1.06 (the same chain with 0.3 um in its middle stages, before the SAE line's 10 fF) | 51 to 62 | 6 |
| 1.39 (the same chain with 0.5 um) | 56 to 66 | 6 |

## Cause

SAE rises one cycle after the wordline enable, while the row decoder takes about 0.6 ns from its enable to the wordline at the slow corner, so the window between the wordline and the sense decision is a fraction of the cycle that shrinks where the decoder is slow. At 85 C the cell current is lowest and the sense input's long NMOS loads make the data lines settle slowest. In the window that is left, the difference is small against the sense amplifier's offset, which then decides. Nothing in the read path tracks the decoder.

## Fix

SAE now reaches the slices through a sense delay in the core (cells/doolatch_sense_delay.spice): an input inverter, three inverters with 0.3 um channels and a driver for the four slices and an estimated 10 fF of line. Its delay grows at the slow corner and when hot, as the decoder's and the data lines' settling do, and the wordline leads SAE at the slices by 0.89 to 0.99 ns at the five corners and the crossing. The window at ss, 1.08 V and 85 C becomes 1.10 ns, and the data lines then differ by 51 to 62 mV. The sequencer and its phase table are unchanged. SAE still falls 1 ns after it rises, now 0.04 to 0.18 ns before the wordline falls. The read access grows by the delay.

The macro testbench now ends with four words written over the opposite value of every cell, the first read right after a write of its complement, so that every data line of that read starts from the wrong side. The rows function_all_words (every word at every corner) and function_slow_hot (the same at ss, 1.08 V and 85 C) judge all 20 words.

## Runs

The table above comes from hand runs of the macro testbench's deck as signoff writes it (ss_cold with 85 C), with the stimulus of the reported case, the cells of the four written words set to the opposite state and every other cell as in the macro testbench. The wordline and the buffered SAE are taken at half the supply, the data lines when the buffered SAE of slice 0 crosses it.

With the sense delay, the same deck at the five corners and the crossing gives six of six words right and these timings at the slices' SAE inputs:

| Run | Sense delay, SAE rising (ns) | Wordline to SAE at the slices (ns) | Wordline to buffered SAE (ns) | SAE falling, before the wordline falls (ns) | DL and DLB apart at the buffered SAE (mV) |
|---|---|---|---|---|---|
| tt | 0.37 | 0.95 | 1.06 | 0.08 | 56 to 69 |
| ss_cold | 0.52 | 0.89 | 1.07 | 0.18 | 51 to 57 |
| ff_hot | 0.31 | 0.99 | 1.06 | 0.04 | 88 to 102 |
| sf_cold | 0.43 | 0.92 | 1.05 | 0.13 | 52 to 60 |
| fs_hot | 0.48 | 0.93 | 1.07 | 0.10 | 66 to 77 |
| ss, 1.08 V, 85 C | 0.57 | 0.92 | 1.10 | 0.13 | 51 to 62 |

The slice testbenches now give the wordline the macro's lead or a little less. The drawn slice's testbench opens its stand-in cells 0.85 ns before SAE (1.0 ns before), and the column read of readpath (benches/slice_read.sp) leads SAE by 0.84 ns at ss_cold and 0.89 ns at tt as it stood.

The whole macro testbench, with its 20 words, was also run once at the other crossings, outside CI (`signoff sim signoff/doolatch.toml macro --corner CORNER --at ...` on 369b8cd, schematic with the extracted slice). Every word read right:

| Crossing | Words right of 20 | Read access (ns) | Read swing (mV) |
|---|---|---|---|
| ss, 1.32 V, -40 C | 20 | 3.392 | 336.9 |
| ff, 1.08 V, 85 C | 20 | 3.565 | 329.8 |
| ff, 1.32 V, -40 C | 20 | 2.972 | 384.2 |
| fs, 1.32 V, 85 C | 20 | 3.370 | 407.0 |
| fs, 1.08 V, -40 C | 20 | 3.799 | 270.5 |
| fs, 1.32 V, -40 C | 20 | 3.158 | 364.6 |
| sf, 1.08 V, 85 C | 20 | 3.908 | 299.8 |
| sf, 1.32 V, -40 C | 20 | 3.156 | 347.5 |
| sf, 1.32 V, 85 C | 20 | 3.355 | 394.1 |

The crossings of doc/crossings.md (snm, write, decode, the drawn slice and the footer) were run again on the present circuits, and every row holds there.

## Row

The macro testbench at ss, 1.08 V and 85 C is the row function_slow_hot. On the circuit before the sense delay (f73cc3d, the sense delay taken out of a copy of that deck) it reads all 20 words at that crossing, access 4.024 ns, so it does not fail on the circuit as it stood. With the wordline enable delayed by the chain of six inverters in a copy of the same deck, a window of 0.29 ns, it reads 8 of 20 words, every wrong bit a 0 read as 1, and most outputs show no edge, so the testbench fails. The row thus catches the window that was reported, and the read case behind it leaves the pre-fix circuit 27 mV of data-line difference where the fixed one has 51 mV.

## Cost

In the run of `.ci/run` on 369b8cd the read access is 3.497 ns at tt (3.172 in the run of 1278cb5), 4.276 ns at ss_cold (3.871), 3.161 ns at ff_hot (2.901), 3.802 ns at sf_cold (3.428) and 3.947 ns at fs_hot (3.581), and 4.415 ns at ss, 1.08 V and 85 C (4.024 without the sense delay). The read energy at tt is 2.231 pJ (2.154), of which the sense delay takes 0.073 pJ, mostly to drive the SAE line that the sequencer's supply drove before. The standby leakage at ff_hot is 741.7 nA (726.9), of which the sense delay takes 14.9 nA, most of it in its 2 um output PMOS. The model's access time now falls 0.1 to 1.2 % short of the transistor read (1.7 to 4.5 % before).
