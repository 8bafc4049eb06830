# Sleep gating of the column periphery

## Design

The column periphery's control buffers sit behind a sleep header and a sleep footer of their own. In sleep every sequencer line into the periphery (EQ, CSEL, WA) is low, so every first stage holds its output high and every second stage holds its output low. Only the device that is off in sleep goes behind the gate: the first-stage NMOS take their source from the footer's rail vssg, and the second-stage PMOS take theirs from the header's rail vddg. The device that holds each output stays on the true rail, so every output keeps its sleep level while the gated rails float.

| Device | Size (um) | Gate | Function |
|---|---|---|---|
| XSLN1, XSLP1 | 0.5/0.13, 0.5/0.13 | SLEEP_N | sleep buffer, first stage (sleepb) |
| XSLN2, XSLP2 | 0.3/0.13, 1.2/0.2 | sleepb | sleep buffer, second stage (awake) |
| XSH | 8/0.13 pmos | sleepb | header of vddg: XEP0b to XEP3b, XSP0b to XSP3b, XAP0c to XAP3c, XWP2 (12.6 um) |
| XSF | 3/0.13 nmos | awake | footer of vssg: XEN0a to XEN3a, XSN0a to XSN3a, XWN1, XWN3 (3.8 um) |
| XWN3, XWP3 | 0.3/0.13, 0.5/0.13 | WA | driver of the capacitor reset (war), XWN3 on vssg |
| XAR | 3/0.13 nmos | war | capacitor reset, in series with XAW |
| XAW | 3/0.13 nmos | awake | opens the reset path in sleep |

The column periphery gained a SLEEP_N port. The data path slice already had one, so only its internal wiring changed. The sense amplifier is unchanged.

The share capacitor is reset through XAR and XAW in series. In sleep XAW is off and the capacitor floats up towards the column supply, so the four share switches no longer leak into a grounded plate. At wake the capacitor must come back to ground before the first assist, which the note "Share capacitor reset at wake" covers.

## Layout

The sleep buffer, the war driver and the footer (three 1 um fingers) sit in the free right half of the WA buffer row. XAR and XAW are one four-finger device of 1.5 um fingers (XAW, XAR, XAR, XAW around the share strip) between the second and third share switch. The header is two 2 x 2 um devices in the PMOS half of the clamp and header row, in the first two tiles. Each gated source reaches a metal3 line across its row, and metal4 risers join the rows: vssg at x = 1.4 um, vddg at 3.9 um, sleepb at 9.66 um, awake at 11.0 um and war at 7.92 um. SLEEP_N rises on metal4 at x = 2.645 um from the sense amplifier's input pad to the WA buffer row.

In the equaliser and assist rows the second stage's PMOS is drawn one strip to the right of its NMOS, with a poly bend in the gap, so that its source lands clear of the vddc track. The MIM, the write driver, the sense amplifier rows, the tracks and the slice's outline are as before. The drawn slice holds 145 devices and 240.5 fF of extracted wiring, against 136 devices and 197.7 fF before.

## Sleep current

The slice_sleep testbench at ff_hot, schematic slice:

| Group | Before (nA) | After (nA) |
|---|---|---|
| column periphery: CSEL buffers | 21.35 | 4.27 |
| column periphery: EQ buffers | 19.80 | 3.76 |
| column periphery: assist NAND and inverter | 18.66 | 4.27 |
| column periphery: share switches and capacitor | 17.59 | 1.86 |
| column periphery: WA buffer and war driver | 3.48 | 0.83 |
| column periphery: sleep buffer, header and footer | | 2.12 |
| column periphery: headers | 2.45 | 2.45 |
| sense amplifier | 34.05 | 34.05 |
| write driver | 11.95 | 11.95 |
| slice (state 0, state 1) | 129.3 (132.2, 126.5) | 65.56 (68.39, 62.72) |

The gated stages still leak through the header and footer, and that current is charged to each stage's group through probes on vddg. The standby testbench at ff_hot with the extracted slice gave the following, both runs on one copy of the tree, so the footer and array are the same in both.

| Block | Before (nA) | After (nA) |
|---|---|---|
| array | 332.68 | 332.68 |
| row decoder | 98.08 | 98.08 |
| footer and clamp | 31.47 | 31.47 |
| four slices (holding 0, holding 1) | 517.16 (132.13, 126.45 each) | 267.28 (69.66, 63.98 each) |
| leakage_na | 979.39 | 729.51 |

The sleep rail VSSC settled at 571 mV in both runs. The slices fall from 129.3 to 66.8 nA each. The wake costs more: the exit energy of the run rose from 2.438 to 2.668 pJ, and VSSC fell under 50 mV 0.654 ns after the wake edge instead of 0.582 ns. The sequencer drives SLEEP_N with an sg13g2_inv_1, and each slice now adds 1 um of gate and 5.4 fF of wiring (the metal4 riser) to that line, so its rise (10 to 90 %) slowed from 96 to 211 ps, and the footer's gate is on the same line. BUSY still falls 2.231 ns after the wake edge. The same testbench in the working tree, with the sleep clamp as it stood at the time, gave 726.85 nA (array 330.03 nA at a VSSC of 574.5 mV) with the same slices.

## Cost

Edges of the schematic slice at ss_cold, from a testbench run by hand that wakes the slice with the gated rails at their worst (vddg at ground, vssg at the supply) and the share capacitor at the supply, then raises CSEL0 and WA one after the other:

| Edge | Before (ps) | After (ps) |
|---|---|---|
| CSEL0 to pass0 at 50 % | 97.8 | 106.0 |
| WA to assist0 at 90 % | 401.4 | 413.1 |
| SLEEP_N to clamp0 at 90 % | 116.1 (from EQ) | 488.5 |
| SLEEP_N to share under 50 mV | | 1426 |

The same testbench on the extracted slice (the data path configuration's extraction, before and after):

| Edge | Before (ps) | After (ps) |
|---|---|---|
| CSEL0 to pass0 at 50 % | 119.8 | 133.0 |
| WA to assist0 at 90 % | 511.6 | 544.3 |
| SLEEP_N to clamp0 at 90 % | 153.3 (from EQ) | 633.5 |
| SLEEP_N to share under 50 mV | | 1588 |

The CSEL and WA edges fall a cycle ahead of SAE and of the cell's release, and the read's access time does not move (slice_read below). The clamps are back 0.63 ns after SLEEP_N. The share capacitor, from the supply, is under 50 mV 1.59 ns after SLEEP_N, inside the two wake cycles after SLEEP_N but not by much, and well before the first assist, which comes with edge 1 of a first write and so at least three cycles after the wake edge.

The write testbench with its 16 samples at every corner:

| Corner | Rail gap, extracted, before / after (%) | Write swing, extracted, before / after (mV) | Rail gap, schematic, before / after (%) | Write swing, schematic, before / after (mV) |
|---|---|---|---|---|
| tt | 7.792 / 7.783 | 354.23 / 355.49 | 7.772 / 7.638 | 348.75 / 353.14 |
| ss_cold | 6.069 / 6.082 | 246.85 / 247.17 | 5.949 / 5.894 | 239.40 / 243.66 |
| ff_hot | 8.821 / 8.822 | 458.10 / 459.26 | 8.730 / 8.709 | 454.90 / 459.12 |
| sf_cold | 5.934 / 5.922 | 263.01 / 264.01 | 5.932 / 5.851 | 255.99 / 259.90 |
| fs_hot | 8.866 / 8.857 | 337.06 / 338.91 | 8.725 / 8.564 | 335.44 / 339.70 |

Each figure is the worst of the 16 samples. On the extracted slice the rail gap moves by at most 0.013 % of the supply and the write swing rises by 0.3 to 1.9 mV; on the schematic the rail gap falls by 0.02 to 0.16 % and the swing rises by 3.9 to 4.4 mV. The column supply dips lower in the assist after the cut (lowest VDDC at ff_hot 365.6 to 345.8 mV on the schematic, 344.7 to 317.0 mV extracted), which goes with the larger swing. The reset pair is the likely cause, since it is the only change on the share node while awake, but that was not isolated by a run. write_flip (at most 10 %) and write_swing (at most 500 mV) stay met at every corner. The schematic runs after the cut were made with an earlier revision of the sleep buffer (XSLN1 0.3 um, XSLP2 0.75/0.2 um, XAW on SLEEP_N, and the sense amplifier's XSLP2 at 0.75/0.2 um), which differs from the built one only in devices and nets that hold still while the macro is awake.

The slice_energy testbench at tt (schematic) gives the slice 231.1 fJ a read before and after, and 343.4 against 352.5 fJ a write, all of the 9.1 fJ in the column periphery. The four columns of cells take 571.0 against 579.5 fJ a write.

The data path configuration passed DRC, LVS, extraction and slice_read at every corner with the gated slice (8 of 8 reads, and 8 of 8 at the 1.32 V, -40 C crossing).

## Open

The sense amplifier's sleep buffer keeps XSLP2 at 0.5/0.13. At 0.75/0.2, as the note "Sleep current of the data path slice" proposed, its PMOS no longer fits between its neighbours in the drawn logic row (0.14 um of Activ space against 0.21), and it would save 1.65 nA a slice. The gated levels of vddg and vssg in sleep were not recorded.
