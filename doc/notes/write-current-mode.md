# Current-mode write

## Design

A write first brings the two nodes of the selected cell together and then lets a small differential current on the bitlines decide which way the cell resolves, as in the p-type separated flip-flop current-mode write driver of Low-Power CMOS SRAMs with Current-Mode Techniques, section 4.

While the column is still clamped, the wordline rises and the column-supply assist pulls the selected column's VDDC down by charge sharing. With the PMOS drivers of the cell weakened and both bitlines at ground, the old 1 node falls through its access device towards the old 0 node. The clamp is then released and the write driver sources its current into one data line and, through the NMOS pass gate, into one bitline. The cell follows the lifted side within about 0.3 ns, and when WA falls the header restores VDDC and the cell resolves fully towards that side. The lift stays on the bitline until after the wordline has fallen, because a bitline clamped back to ground would leave the new 1 node at the read droop of the cell.

The write driver holds D in a flip-flop (one is high for D = 1, zero for D = 0). While WE is low, two series NMOS stacks set the flip-flop from D at full swing, and the separating PMOS switches keep the driver off the data lines. While WE is high, the stacks are open, so D may change as WE falls, and each PMOS switch feeds an NMOS whose gate is one side of the flip-flop and whose source is a data line. Only the side that is high conducts. The NMOS sets the current against R_in of the sense input loads, which are NMOS too, so the lift follows the NMOS corner. When WE is low there is no path from VDD to either data line, and the flip-flop draws no static current.

The assist uses one MIM capacitor a slice, since one column of a slice is written at a time. While WA and the column's select are high, the column's header is off and an NMOS switch, whose gate is at VDDA, shares VDDC with the capacitor. An NMOS reset discharges the capacitor while WA is low. The share ratio was set at ff_hot, where VDDC must fall furthest below the supply. No reference line or static current is needed. The PMOS halves of the column pass gates were removed, since no write lifts a line past 0.5 V.

## Devices

| Block | Device | Size (um) | Reason |
|---|---|---|---|
| write | XFN1/2, XFP1/2 | 0.3/0.13 | flip-flop, light enough for the set stacks to override |
| write | XSN1 to XSN4 | 0.6/0.13 | set stacks, series pairs under web and the data |
| write | XPW1/2 | PMOS 1/0.13 | separating switches on web |
| write | XNS1/2 | NMOS 0.4/0.5 | set the lift, 0.23 to 0.46 V over the corners |
| colmux | XH0 to XH3 | PMOS 6/0.13 | header; VDDC within 12 mV of VDDA at the wordline fall |
| colmux | XAS0 to XAS3 | NMOS 2/0.13 | share switches, gate on assist |
| colmux | XAR | NMOS 1/0.13 | capacitor reset on wab |
| colmux | XAC | cap_cmim 14 x 14 | 296 fF against about 104 fF of column supply |

## Timing

| Edge | Write |
|---|---|
| 0 | capture A, WEN, D |
| 1 | WLEN, WA and the selected column's CSEL up, the column still clamped |
| 2 | EQ of the selected group down, WE up |
| 3 | WA down |
| 4 | WLEN down |
| 5 | WE and CSEL down, EQ up; the next request is captured |

CSEL rises at edge 1 so that the assist's NAND sees the column select while the column is still clamped. The write testbench drives these edges.

## Figures

Write testbench with the drawn slice extracted, 16 mismatch samples a corner (`signoff sim signoff/doolatch.toml write`, layout and cells as committed with this note). Every write flipped its cell from the opposite settled state, the 46 simulated cells that were not written kept their data, and the four reads returned the written data in every sample. The rail gap is taken at the 50 % point of the wordline fall, abs(Q - QB) at edge 2, the flip where the new high node rises through the new low node, and the peaks from the capture of a write to half a cycle after the next capture.

| Corner | Worst rail gap (%) | Written bitline peak (mV) | Data line peak (mV) | Lowest VDDC (mV) | abs(Q - QB) at edge 2 (mV) | Flip after edge 2 (ns) |
|---|---|---|---|---|---|---|
| tt | 7.79 | 354 | 345 | 250 | 15 to 34 | 0.19 to 0.22 |
| ss_cold | 6.07 | 247 | 236 | 165 | 240 to 348 | 0.30 to 0.33 |
| ff_hot | 8.82 | 458 | 450 | 345 | 89 to 124 | 0.25 to 0.30 |
| sf_cold | 5.93 | 263 | 252 | 216 | 35 to 73 | 0.22 to 0.26 |
| fs_hot | 8.87 | 337 | 329 | 231 | 195 to 233 | 0.35 to 0.38 |

The schematic slice gave a worst rail gap of 8.73 % (ff_hot) and a worst written bitline of 455 mV (ff_hot) over the same 80 runs. With the current-setting NMOS of the driver twice as wide, the nominal ff_hot sample lifted the bitline to 559 mV (schematic), which write_swing refuses.

At ss_cold and fs_hot the nodes are still 0.2 to 0.35 V apart at edge 2, because the wordline reaches the cell 0.6 to 0.7 ns after edge 1 there and the VDDC drop starts about 0.4 ns after it. They meet about 0.1 to 0.2 ns later, when EQ has passed through its local buffers and the clamp opens, and the cell then follows the driver. At ff_hot the old 1 node settles about 0.1 V above the old 0 node, because the cell's PMOS still conducts at 0.35 V of VDDC. No write failed at any corner, and the rail gaps of ff_hot and fs_hot are explained in the note "Rail gap of the small-swing write".

The slice_read rows of the drawn slice (reads through each of its four columns, extracted) read 8 of 8 at every corner and at 1.32 V and -40 C at ff_hot and fs_hot with the PMOS pass gates removed.

## Testbench cost

The write testbench simulates only the cells that an access can disturb: every cell of the written columns 0, 1 and 3 and the two cells of column 2 on the accessed rows 0 and 15, 50 of the 64. The 14 cells of column 2 on rows 1 to 14 see neither a raised wordline nor a lowered VDDC. Their loads are stand-in capacitors on BL2, BLB2, VDDC2, their wordlines and VSSC, from an ac analysis of one cell at rest at tt (0.22 fF on each bitline, 6.5 fF on VDDC, 1.28 fF on the wordline, 7.6 fF on VSSC). With the five-cycle write the run is 59 ns against 67 ns. A tt sample of the schematic took 24.4 s against 32.6 s before (median of 16). The 80 runs took 33.3 CPU minutes on the schematic and 36.6 on the extracted slice, against about 47 before.
