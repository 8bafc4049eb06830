# Access energy of the row decoder

## Finding

The rowdec_check testbench integrates the VDD current over one 4 ns access, address change included (row 15 to row 1, three address bits switching), with 60 fF on every wordline. It gave 0.70 pJ at tt, 0.54 pJ at ss_cold and 0.91 pJ at ff_hot. The energy testbench gave 2.324 pJ per read at tt on the extracted slice, 7 % under the 2.5 pJ limit where the plan asks for 10 % (Doolatch architecture, Budgets).

The charge per access at tt (0.58 pC) splits, by estimate from the node capacitances, into the wordline and its driver (about 130 fC), the two predecode lines (110 fC), the header gate (80 fC), the WLEN buffer line into eight nand3 inputs (60 fC), the address buffers (30 fC) and short-circuit current in the large drivers.

## Cause

The 60/0.13 um header XP4 that feeds VDRV, the supply of the predecoders' and wordline drivers' pull-ups, was switched by WLEN through its own inverter. Its gate, the inverter and the extra load on WLEN were therefore charged on every access, although the header is needed only to put the drivers' leakage in series with an off device in sleep.

## Fix

The header inverter (XN3, XP3) now takes SLEEP_N, a new port placed after WLEN. The header is on whenever the macro is awake and turns off only in sleep. No size changed. The core and every testbench that places the decoder wire the port to the sequencer's SLEEP_N, and the decoder's own fixture ties it to the awake level through a kit buffer.

A header for each group of four rows, switched by the high predecoder, was also simulated as a scratch variant: the predecoders on a 15 um header switched by WLEN, and four 15 um row headers, each gated by the nand3 output of its high predecoder. At tt it gave 0.660 pJ and 485 ps from WLEN to the wordline, because the group header's gate now loads the predecode stage and still switches on every access. It was dropped.

## Results

| Figure | Corner | Before | After |
|---|---|---|---|
| Decoder energy per access, rowdec_check access_pj | tt | 0.696 pJ | 0.569 pJ |
| | ss_cold | 0.541 pJ | 0.446 pJ |
| | ff_hot | 0.908 pJ | 0.726 pJ |
| Read energy, energy read_pj | tt | 2.324 pJ | 2.177 pJ |
| WLEN to wordline rise, worst of 16 (wl_rise_delay_ps) | ss_cold | 610 ps | 597 ps |
| Wordline rise, 10 to 90 % (wl_rise_ps) | ss_cold | 112.7 ps | 112.7 ps |
| Lowest VDRV during the accesses | ss_cold | 966 mV | 997 mV |
| Decoder current in sleep, SLEEP_N and WLEN low, operating point | ff_hot | 97.8 nA | 97.8 nA |
| Decoder share in the standby testbench | ff_hot | 98 nA | 98.1 nA |
| Standby total | ff_hot | 988.7 nA | 988.7 nA |
| Decoder current in the awake idle state, WLEN low | tt | 5.7 nA | 14.6 nA |
| | ff_hot | 97.8 nA | 890 nA |
| decode rows_ok | tt, ss_cold, ff_hot, sf_cold, fs_hot | | 16 at each |

The read energy now has 12.9 % of margin. The sleep current is unchanged because the circuit in sleep is the same as before: in both designs the header gate is high and VDRV settles 35 mV (ss_cold) to 230 mV (ff_hot) below VDD.

The cost is the awake idle leakage. With the header on, the 24 driver PMOS leak straight from VDD, which adds about 0.8 uA at ff_hot to the awake idle state (4.2 uA before), a state that is not a standby state. At tt and 20 MHz the extra 9 nA costs about 0.5 fJ per read.

rowdec_check's operating point is now taken awake, so its leakage_na and vdrv_standby_mv give the awake idle state. The sleep figures in the table come from a deck run by hand that holds SLEEP_N and WLEN low for the operating point.

## Wake-up

From the same hand-run deck at ss_cold, with SLEEP_N rising through a kit buffer after the operating point in sleep, the header gate is within 10 % of ground 205 ps after SLEEP_N crosses half the supply, and VDRV is within 10 mV of VDD after 329 ps (177 ps at ff_hot). The wake-up leaves at least two cycles of 1 ns before WLEN rises, so VDRV is at VDD when the first wordline rises. A wordline raised 2 ns after SLEEP_N rose 592 ps after WLEN, against 585 ps for the next access.

sequencer_check at ss_cold, with the sequencer netlist driving the new decoder through one read, one write, sleep, wake-up and one more read, gave no output error and no glitch. From CLK to the wordline it gave 1100 ps, and the wordline led SAE by 378 ps (1126 ps and 332 ps in the note "Wordline lead on SAE"). Those two figures come from the accesses before sleep, because the testbench does not save the wordline of the read after wake-up.

## Commands

| Figure | Command |
|---|---|
| decode rows_ok | `signoff sim signoff/doolatch.toml decode --corner C --out build/rowdec2/decode_C` for each of the five corners |
| read_pj | `signoff sim signoff/doolatch.toml energy --corner tt --out build/rowdec2/energy` |
| decoder share in sleep | `signoff sim signoff/doolatch.toml standby --corner ff_hot --out build/rowdec2/standby` |

rowdec_check is listed in no sign-off configuration. It was run through a scratch configuration that holds the cells of `signoff/doolatch.toml` and the deck, with `signoff sim CONFIG rowdec_check --corner C`, and the figures before the change came from the same command on the earlier decoder netlist.
