# Sleep current of the data path slice

## Finding

The standby testbench at ff_hot gives the four extracted slices 514 nA of the macro's 979.1 nA, about 128 nA each, which leaves the standby figure 2 % under its limit. The slice has one supply, so the standby run cannot say where that current goes.

The slice_sleep testbench splits it. It is a command testbench (`python -m doolatch.slicesplit sleep`) that rewrites each of the schematic slice's sub-blocks (doolatch_colmux, doolatch_sense, doolatch_write) into a copy for the testbench alone, in which every device group has its own VDDA source. A net that one group drives and another group only loads with gates gets a 0 V probe, so that the DC gate current of the loaded devices is charged to them and not to their driver, and the share devices that hang on a column supply draw through a probe from the headers' side. Devices are grouped by instance name, and a device that fits no group goes to the sub-block's "other" group. The slice sits on four columns of 16 cells with the write testbench's wire loads and the standby testbench's stored data, with every sequencer line low through the kit's buffers, wordlines low, the sleep rail at 600 mV and the bitlines floating. Half the slices of the standby run hold D = Q = 0 and half hold 1, so the testbench runs both states and prints their mean. Each run is a 20 us transient whose last 4 us are averaged, and a current that still moves by 0.5 nA between the halves of that window fails.

| Group | nA at ff_hot |
|---|---|
| column periphery: CSEL buffers | 21.35 |
| column periphery: EQ buffers | 19.80 |
| column periphery: assist NAND and inverter | 18.66 |
| column periphery: share switches and capacitors | 17.24 |
| column periphery: WA buffer | 3.48 |
| column periphery: headers (their gate current) | 1.21 |
| column periphery: pass gates and clamps | 0.28 |
| sense amplifier: SAE buffer | 8.79 |
| sense amplifier: isolation inverters | 6.32 |
| sense amplifier: SR latch | 6.39 |
| sense amplifier: Q driver (7.83 with Q low, 2.22 with Q high) | 5.03 |
| sense amplifier: precharge, feeding the latch nodes' leakage | 3.48 |
| sense amplifier: SLEEP_N buffer | 3.10 |
| write driver: buffers, current sources, hold-downs | 13.33 |
| slice (column periphery 82.02, sense amplifier 33.09, write driver 13.33) | 128.4 |

The figures are from the schematic slice of commit fa2a54f run by hand through the module with `--cells` on a copy of its three sub-blocks. The slice gives 131.3 nA holding 0 and 125.6 nA holding 1, and their mean of 128.4 nA agrees with the 128.5 nA a slice of the extracted standby run. The same testbench on the sub-blocks being rebuilt for the small-swing write gave 129.3 nA.

## Cause

Most of the current is subthreshold leakage of minimum-length PMOS that are off in sleep with the full supply across them. There are twenty-odd buffer stages in the column periphery and the sense amplifier whose output is low in sleep, and at ff_hot an sg13_lv PMOS of 0.13 um leaks 4.26 nA per um (note "Standby leakage of the row decoder" has the table). The share switches add 4.3 nA a column, and the rest is off NMOS at 1.9 nA per um and gate tunnelling of on NMOS, about 5 nA per um2 with the full supply on the gate (0.43 nA per um2 for PMOS).

## Cuts

Each cut was made in a copy of the commit's sub-blocks under build/, and its sleep current measured with the same testbench at ff_hot. Its speed was compared in a copy of the slice read testbench (slice.sp) at ss_cold with a wake and a write-assist edge added, run by hand. The macro figure takes the array (335.6 nA), row decoder (98.1 nA) and footer (31.5 nA) of the standby run and adds four slices.

| Cut | Devices | Slice (nA) | Macro (nA) | Cost at ss_cold |
|---|---|---|---|---|
| none | | 128.4 | 979.1 (run) | |
| lengthen the PMOS that are off in sleep and time no read | colmux XWP2 1.2/0.2, XEP0b to XEP3b 1/0.2, XSP0b to XSP3b 2/0.2, XAP0c to XAP3c 2/0.2, XAS0 to XAS3 1.5/0.2; sense XSLP2 0.75/0.2 | 80.4 | 787 | CSEL to pass gate 127 to 142 ps, WA to header off 322 to 376 ps |
| gate the column control buffers in sleep | colmux: a SLEEP_N buffer of its own (two inverters), a 4/0.13 PMOS header XZH on the second stages' sources (XEP0b to XEP3b, XSP0b to XSP3b, XAP0c to XAP3c, XWP2) and a 2/0.13 NMOS footer XZF on the first stages' sources (XEN0a to XEN3a, XSN0a to XSN3a, XWN1); XAS0 to XAS3 1.5/0.2 | 64.0 | 721 | CSEL to pass gate 127 to 144 ps, WA to header off 322 to 402 ps, clamp back 405 ps after the wake edge |
| as above with an 8/0.13 header and a 3/0.13 footer, and sense XSLP2 0.75/0.2 | as above | 66.3 | 730 | CSEL to pass gate 127 to 138 ps, WA to header off 322 to 374 ps, clamp back 476 ps after the wake edge |

In every copy all eight reads of the slice read testbench were right and SAE to Q stayed at 1.208 ns at ss_cold, so the access time does not move. The CSEL and WA edges fall a cycle ahead of SAE and of the cell's release, and the clamps are back well within the two wake cycles. With XSLP2 at 0.75/0.2 the SLEEP_N buffer's output in the sense amplifier reaches 90 % in 1.55 ns against 1.70 ns before.

The write testbench of the same commit, run once without mismatch at every corner on each copy, flipped all eight writes, kept the other 60 cells and read all four words right. Its worst rail gap moved by at most 0.04 % of the supply with the gated buffers (3.833 to 3.845 % at fs_hot) and by up to 0.11 % with the lengthened PMOS (3.833 to 3.945 %). The slice_energy testbench at tt gave the lengthened PMOS 6 fJ more a read and 21 fJ more a write a slice (3 and 4 %), and the gated buffers with the larger header 0.1 fJ and 3 fJ more.

The third cut is the one proposed: it reaches the plan's 800 nA with the most margin for its cost. The gated buffers keep their outputs in sleep, because in each stage only the device that is off goes behind the gate: a stage whose output is high in sleep has its NMOS on the footer, and one whose output is low has its PMOS on the header. The gating costs the column periphery a SLEEP_N input.

Gating the sense amplifier's SAE buffer and isolation inverters the same way saves another 7 nA a slice, but slowed SAE to Q by 23 ps with a 10 um header and by 56 ps with a 4 um one, and lengthening the sense amplifier's PMOS on the SAE to Q path cost 130 ps, so neither is proposed. The Q driver's share depends on the data held.

The sub-blocks being rebuilt for the small-swing write keep the same buffers, and the third cut takes them from 129.3 to 78.7 nA. Their share switch is an NMOS of 2/0.13 um that leaks 17.6 nA a slice into the grounded share capacitor. A 1/0.13 um NMOS in series with the reset device XAR, gated by the column periphery's awake line, lets the capacitor float up in sleep and leaves 0.6 nA (61.7 nA a slice). The capacitor then starts each wake at the supply, and at ss_cold that reset pair took 4.1 ns from the rise of SLEEP_N to bring it under 50 mV, more than the three cycles before a first write's assist, so the pair would need about twice the width. This was run by hand on copies and is not proposed yet.

The 500 nA stretch row cannot be reached in the slices alone, because the array, row decoder and footer already draw 465.2 nA.

## Margin over mismatch

The cellleak testbench holds one column of 16 cells in sleep with the sleep rail at 600 mV and its bitlines floating on the slice's devices, and takes the column supply's current at the operating point. At ff_hot it gives 19.37 nA without mismatch and a mean of 19.75 nA over 30 samples (highest 20.45 nA), a ratio of 1.020 (`make standby-mismatch`). The mean leakage over mismatch is therefore about 2 % above the nominal figure, so the cells' 335.6 nA of the standby run stand for about 342 nA over mismatch.

## Built

The third cut is built in the column periphery and drawn, with the share fix, and is described in the note "Sleep gating of the column periphery". The reset pair is 3/0.13 um each rather than twice the 1 um pair, with XAR on a driver of its own and XAW on the column periphery's awake line (note "Share capacitor reset at wake"). The sense amplifier's XSLP2 stays at 0.5/0.13 um, because 0.75/0.2 um does not fit the drawn logic row. The slice_sleep testbench at ff_hot gives the schematic slice 65.56 nA, against 129.3 nA before.

## Open

The cuts in the table above were measured on the schematic slice only, and the write testbench ran without mismatch. The built cut's own runs, on the extracted slice too, are in the note "Sleep gating of the column periphery".
