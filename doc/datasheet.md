# Doolatch datasheet

Doolatch is a 256-bit single-port SRAM macro for IHP SG13G2, organised as 16 rows by 16 columns with a 4:1 column mux, so it stores 64 words of 4 bits. It is built from sg13_lv devices only, on a 1.2 V analog supply VDDA (1.08 to 1.32 V, -40 to 85 C), and its access sequencer runs from a separate logic supply VDDD at the same voltage.

Bitlines and data lines rest at ground. A read opens the wordline with the selected column released from its equalisers, and the node of the cell that holds 1 sources current through its access device into the grounded bitline. The cell's PMOS are therefore the drivers, and read stability rests on the ratio beta_P/beta_A. A current-mode sense amplifier with low-impedance inputs decides on that current. A write first lowers the selected column's cell supply with the column still clamped, so that the cell's two nodes come together, and a current-mode write driver then decides the cell with a lift of the bitline under 0.5 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | timing clock, 1 GHz nominal; inputs are sampled on its rising edge |
| RST_N | in | reset, active low, asserted asynchronously and released through two flip-flops; forces the awake idle state |
| CEN | in | access request, active high |
| WEN | in | 1 writes, 0 reads |
| A[5:0] | in | A[5:2] row, A[1:0] column select |
| D[3:0] | in | write data |
| SLEEP | in | 1 puts the macro into sleep at the next idle edge that carries no request; 0 wakes it |
| Q[3:0] | out | read data, held until the next read; held through sleep |
| BUSY | out | high while an access is in progress, through reset and its release, in sleep and while waking |
| VDDA, VDDD, VSS | supply | analog supply, sequencer supply, common ground |

Column c belongs to output bit c / 4 and is picked by select c mod 4.

## Access sequence

A request is accepted on a rising edge of CLK that sees CEN high while BUSY is low (edge 0). A, WEN and D are captured on that edge, and BUSY is registered high from it. A request made while BUSY is high is ignored. CLK must keep running while BUSY is high, except in sleep.

| Edge | Read | Write |
|---|---|---|
| 0 | capture A, WEN, D | capture A, WEN, D |
| 1 | wordline up, selected column released and connected | wordline up, column selected but still clamped, write assist on (WA), column supply lowered |
| 2 | sense enable up | selected column released, write driver on |
| 3 | wordline, column select and sense enable down, column clamped; Q held | write assist off, column supply restored |
| 4 | idle, next request accepted | wordline down; BUSY low |
| 5 | | write driver and column select down, column clamped; next request accepted |

A read takes four cycles and a write five, because the edge that closes a write's column also takes the next request. A write cut short by RST_N leaves every cell holding valid data, and the cell being written holds either value (note "Write interrupted by reset"). In the awake idle state every column is clamped, the wordlines, column selects, sense enable and write enable are low, the sense amplifier has no DC path and the write driver is off. The awake idle state is no standby state: it drew 4183 nA at ff_hot in the first build, and the clock must not stop in it.

## Sleep

Sleep is entered at an idle edge that sees SLEEP high and CEN low; a request on the same edge is served first, and SLEEP raised during an access takes effect at the idle edge after it. From that edge BUSY is high, the footer releases the cell loads' sources (VSSC) to the clamp, every bitline clamp and column select is off, and the sense input loads lose their gate voltage. The clock may then stop at either level. At the first edge that sees SLEEP low the footer and the clamps turn on again, and BUSY stays high for two more edges before the next request is accepted. RST_N in sleep returns the macro to the awake idle state at once. Q keeps the last word read.

The sleep rail settles slowly, because the array's leakage alone charges it: at ff_hot it settles at 566.7 mV within the 12 us of the standby testbench, at tt after about 52 us and at ss_cold after about 1 ms, ringing there between 425 and 451 mV (scratch sleep-entry decks, note "Clamp relaxation at sleep entry"). The clamp's bias string of three 0.15/10 um PMOS diodes carries 15 pA at ss_cold and 23 nA at ff_hot. Sleep pays off only for idle periods of some tens of microseconds. In the awake idle state the row decoder's header stays on, so the decoder then draws 890 nA at ff_hot against 98 nA in sleep (rowdec_check's operating point and the standby testbench, schematic; the first outside the sign-off run, note "Access energy of the row decoder").

## Cell and write

Each half of the 6T cell has a PMOS driver of 0.6/0.22 um, an NMOS load of 0.15/2 um and an NMOS access device of 0.2/1.3 um. The cell ratio beta_P/beta_A is 5.45 and beta_N/beta_A is 0.47, from a joint sweep of read static noise margin at fs_hot and static write trip at sf_cold over mismatch (`sizing/cell_sweep.py`, table `sizing/cell_sweep.csv`). The drivers' sources and n-wells sit on a cell supply VDDC of their own for each column, and the loads' sources on the sleep rail VSSC.

That ratio keeps the read stable but fights the write. A write therefore first brings the cell's two nodes together, as the current-mode write of Low-Power CMOS SRAMs with Current-Mode Techniques (section 4) does. A 6/0.13 um PMOS header ties each VDDC to VDDA. While WA and the column's select are high, the header is off and a 2/0.13 um NMOS switch, whose gate swings to VDDA, shares the column supply's charge with a 14 x 14 um MIM capacitor (296 fF, one a slice, reset to ground while WA is low). With the column still clamped and the wordline on, the old 1 node then falls towards the old 0 node. At edge 2 the clamp opens and the p-type separated flip-flop write driver sources a current into one data line and, through the NMOS pass gate, into one bitline, and the cell follows the lifted side. When WA falls the header restores VDDC and the cell resolves fully. The lift stays on the bitline until after the wordline has fallen. The driver holds D in a flip-flop that is set at full swing while WE is low, and has no path from VDDA to the data lines then. Nothing in the write needs a reference line or draws static current (note "Current-mode write").

## Characteristics

The figures below come from one run of `.ci/run` on a fresh clone of commit 46e1f33 (2026-12-25, 8 cores), which runs both sign-off configurations; the run of b9558e0 the same day, from which the plots are drawn, gave the same figures. The data path slice is simulated from its extracted layout (capacitance only); the cells, row decoder, footer and sequencer are schematics with estimated wire loads and the kit's junction areas. Access time runs from the rising clock edge that takes the request to the last 50 % crossing of Q, with Q loaded by one sg13g2_buf_1 and 10 fF. Mismatch figures are the worst of the samples given. Model figures are marked as such.

| Characteristic | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read access time, whole macro (ns) | 3.074 | 3.721 | 2.825 | 3.320 | 3.473 | at most 5 |
| Read access time, model, slower of 2 samples (ns) | 3.047 | 3.655 | 2.792 | 3.281 | 3.386 | |
| Model against the transistor read of readpath, worse of 2 samples (%) | 1.65 | 3.06 | 1.57 | 2.29 | 2.89 | at most 15 |
| Peak bitline and data-line swing in a read (mV) | 309.5 | 225.2 | 395.9 | 243.6 | 351.6 | at most 500 |
| Read energy per access at 1 GHz, whole macro, higher of 24 reads (pJ) | 2.195 | 1.572 | 2.953 | 1.708 | 1.628 | |
| Write rail gap at the wordline fall, worst of 16 mismatch samples (%) | 3.667 | 2.696 | 4.242 | 2.714 | 4.048 | at most 10 |
| Read SNM, worst of 30 mismatch samples (mV) | 258.7 | 212.0 | 283.1 | 239.7 | 209.9 | at least 120 |
| Read margin ratio, lower of 2 samples | 23.0 | 13.0 | 30.7 | 16.4 | 16.9 | at least 6 |
| Worst cell read current, 2 samples (uA) | 15.26 | 11.76 | 17.93 | 13.10 | 11.28 | at least 8 (own row) |
| Read-failure rate per bit-read, model, analytic, higher of 2 samples | 10^-95.6 | 10^-35.2 | 10^-146.1 | 10^-56.3 | 10^-61.5 | |
| Words right, whole macro, with a sleep and wake between the read passes (of 16) | 16 | 16 | 16 | 16 | 16 | at least 16 |
| Words right, drawn slice alone (of 8) | 8 | 8 | 8 | 8 | 8 | at least 8 |
| Sleep clamp level VSSC, footer testbench (mV) | 484.6 | 435.0 | 566.7 | 413.1 | 481.2 | 400 to 600 |
| Wake time of VSSC to under 50 mV, footer testbench (ns) | 0.326 | 0.461 | 0.307 | 0.384 | 0.414 | |
| Energy of a sleep of 4 cycles with its entry and wake, whole macro (pJ) | 1.092 | 0.865 | 1.594 | 0.812 | 0.915 | |
| Hold SNM in sleep, load sources at 600 mV, worst of 30 samples (mV) | 250.2 | 207.1 | 260.9 | 198.2 | 175.7 | at least 100 |

| Characteristic | Value | Condition | Limit |
|---|---|---|---|
| Read energy per 4-bit access from VDDA | 2.187 pJ | tt, 1.2 V, 27 C, 20 MHz, sequencer excluded | at most 2.5 pJ |
| Write energy per 4-bit access from VDDA, assist included | 3.786 pJ | tt, six cycles at 1 GHz, sequencer excluded | |
| Standby leakage, sleep, clock stopped | 979.1 nA | ff_hot, 1.32 V, 85 C | at most 1000 nA |
| Words right, whole pattern (of 60) | 60 | tt | at least 60 |
| Slice reads right at ff and fs, 1.32 V, -40 C (of 8) | 8 | extracted slice, signoff/datapath.toml | at least 8 |
| Slice area | 930.09 um2 | | |
| Sequencer routing violations, stock flow at 1 GHz | 0 | scripts/seqflow.py | none |
| Sequencer worst slack, slow Liberty corner (1.08 V, 125 C), 5 % derate | +0.042 ns | scripts/seqflow.py | at least 0 |
| Sequencer worst slack, fast Liberty corner, 5 % derate | +0.116 ns | scripts/seqflow.py | at least 0 |
| Sequencer checks failed, cocotb testbench; outputs unknown after reset | 0; 0 | RTL in Icarus | 0; 0 |

The read energy at 1 GHz is the charge from VDDA over the four cycles of each read in the macro testbench, with no idle time, so it holds less leakage than the 20 MHz figure. The plots in this datasheet are drawn from the run of b9558e0 by `scripts/plots.py` (`make plots`).

![read access time with the model, read energy and read margin ratio by corner](img/corners.png)

The read access at tt misses the 3 ns stretch goal, and the standby leakage misses the 500 nA stretch goal; neither gates the sign-off.

## Energy

From the energy testbench at tt (1.2 V, 27 C), in which each block of the core draws from its own VDDA source and the cells draw through 0 V sources between the slices' column-supply headers and the array. A read is taken over its 50 ns window at 20 MHz and a write over its six cycles at 1 GHz; the figures are those of the higher of two reads and of three writes. The sequencer's supply VDDD is not included.

| Block | Read (pJ) | Write (pJ) |
|---|---|---|
| Cells, through the column supplies | 0.714 | 0.867 |
| Row decoder and wordline | 0.616 | 0.613 |
| Four slices: column clamps and headers, sense amplifiers, write drivers and the assist | 0.857 | 2.307 |
| Footer and clamp | 0.000 | 0.000 |
| Total | 2.187 | 3.786 |

The slice is one extracted netlist with one supply, so its share is not split between the column circuits, the sense amplifier and the write driver. The write's slice share holds the assist, the recharge of the column supply when WA falls, and the write driver's lift of the data line. The awake idle current late in the read windows is 219.7 nA at tt.

## Read path

The sense input levels are taken from a transistor read of one column through the schematic slice just before the sense enable rises, and the cell currents of the whole array are then taken with each bitline held at those levels (readpath). The offset is the spread of the decision thresholds of 32 copies of the extracted slice in each sample, each found by six steps of a binary search to within 0.125 uA.

| Figure, lower or worse of 2 samples | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read bitline level just before SAE, higher (mV) | 107.3 | 72.3 | 140.1 | 81.1 | 94.5 |
| Worst cell differential current of 256 cells, both states (uA) | 15.26 | 11.76 | 17.93 | 13.10 | 11.28 |
| Cell current spread, sigma of 512 values, higher (uA) | 0.446 | 0.415 | 0.462 | 0.444 | 0.320 |
| Offset sigma, 32 copies of the extracted slice, higher (uA) | 0.664 | 0.905 | 0.585 | 0.801 | 0.669 |
| Offset mean, 32 copies, larger in size (uA) | +0.156 | -0.813 | +0.273 | +0.086 | -0.109 |
| Sense stack headroom at regeneration, lower (mV) | 610.6 | 508.0 | 717.5 | 521.5 | 561.5 |

The headroom is taken on the schematic slice, whose device thresholds can be probed; at 1.08 V it is 508.0 mV at ss_cold, 521.5 mV at sf_cold and 561.5 mV at fs_hot. The margin ratio divides the worst cell current by the offset sigma alone, as the specification defines it.

The offset mean beside it has two parts. The drawn slice first gave -1.3 to -2.3 uA at every corner, because latch node B had less drain diffusion than A in the common-centroid rows; both nodes now sit on two end strips, and the source tracks run beside their own data lines (note "Offset asymmetry of the drawn slice"). What remains at ss_cold, -0.70 and -0.81 uA in the two samples, comes from the offset search: near its threshold a copy has not resolved 1.9 ns after SAE, the output latch then keeps the state that the operating point gave it (Q high), and such a read counts as a 1 (note "Cost of the offset search"). With the mean added to the worst cell current, the margin at ss_cold shrinks by about one sigma.

### Model

The read-path model (page "Read-path model") takes its parameters from block runs that readpath makes at the same corner and sample, and it is compared with a transistor read of the whole macro through the synthesised sequencer. The figures are model figures, except the last line.

| Figure, slower or worse of 2 samples | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| CLK to SAE, synthesised sequencer at transistor level (ps) | 326.8 | 493.3 | 231.5 | 394.6 | 416.0 |
| SAE buffer (ps) | 106.7 | 172.6 | 74.4 | 132.2 | 138.8 |
| Latch time constant of the fit (ps) | 134.4 | 233.9 | 121.3 | 159.5 | 175.1 |
| SR latch, Q rising / falling (ps) | 101 / 181 | 161 / 293 | 74 / 126 | 139 / 229 | 129 / 241 |
| Q driver, Q rising / falling (ps) | 59 / 75 | 94 / 129 | 42 / 49 | 71 / 101 | 82 / 91 |
| Noise of the sense input, estimate from .noise (nA rms) | 56.1 | 60.8 | 52.3 | 62.8 | 43.5 |
| Read-failure rate per bit-read, analytic (log10) | -95.6 | -35.2 | -146.1 | -56.3 | -61.5 |
| Access time of the compared read, model (ns) | 3.047 | 3.655 | 2.792 | 3.281 | 3.386 |
| Access time of the compared read, transistors (ns) | 3.093 | 3.761 | 2.833 | 3.353 | 3.478 |

The model is 1.4 to 3.1 % short at every corner. Its regeneration run holds the input current for 1.2 ns before SAE, while in a read the cell current starts with the wordline, so the model sees the larger imbalance. No read failed among 10^6 bit-reads drawn at any corner and sample, which bounds the rate below about 3 x 10^-6; the analytic tail gives the rate beyond that. The noise is an estimate, because ngspice has no periodic noise analysis: it is the noise that the data lines hold when SAE rises, without that of the cells and of the regeneration. The lowest rate margins are at ss_cold, where the offset sigma is largest.

A read at tt from the whole-macro testbench, with the clock, one column's bitlines, its slice's data lines and Q, is shown below with the read butterfly of the sample of lowest read SNM.

![read at tt](img/read.png)

![read butterfly](img/butterfly.png)

## Write

From the write testbench (four columns of 16 cells, row decoder, one extracted slice and the footer, 16 mismatch samples a corner, every written cell starting from the state opposite to its data). The lift is the highest level of a data line and of the written column's bitlines in a write. Every written cell crossed 0.84 to 1.30 ns before WA fell (write testbench logs), and the 60 cells that were not written kept their data in every sample.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Data-line lift in a write, highest (mV) | 1017.5 | 810.0 | 1193.3 | 902.8 | 915.7 |
| Bitline lift in a write, highest (mV) | 1060.6 | 864.7 | 1237.6 | 965.7 | 952.2 |
| Lowest VDDC during the assist (mV) | 840.9 | 779.0 | 893.7 | 780.4 | 747.4 |
| VDDC below VDDA at the wordline fall, worst (mV) | 5.54 | 4.95 | 6.37 | 3.90 | 7.49 |

![write at the corner of the highest rail gap](img/write.png)

The write energy with the assist is in the section Energy.

## Sleep current

From the standby testbench at ff_hot, 1.32 V, 85 C, each block's current from its own supply source, averaged over the last 200 ns of 12 us of sleep with the clock stopped.

| Block | Current (nA) |
|---|---|
| Array (through the 16 column supplies) | 335.6 |
| Row decoder | 98.1 |
| Footer and clamp | 31.5 |
| Slice 0 / 1 / 2 / 3 | 131.3 / 125.7 / 131.3 / 125.7 |
| Total | 979.1 |

The same testbench then starts the clock again with SLEEP low. BUSY falls 2.23 ns after the wake edge, so the third edge after it takes a request, and VSSC is under 50 mV 0.57 ns after the wake edge. Entry, over the three cycles from the edge that enters sleep, takes 0.444 pJ from VDDA, and exit, over the three wake cycles after 12 us of sleep, takes 2.439 pJ, most of it to recharge what leaked off the internal rails. A short sleep costs less: a sleep of four cycles with its entry and wake takes 0.81 to 1.59 pJ in the macro testbench (table above).

## Layout

The data path slice is drawn by `layout/datapath.py` (gdstk, `make layout`), 930.09 um2 (15.2 x 61.19 um). The four columns' clamps, pass gates and column-supply headers sit at the cell column pitch of 3.8 um, and the sense amplifier's input pair, loads and cross-coupled PMOS are drawn common-centroid with dummies. It is clean in the kit's DRC and LVS through the sign-off, and `layout/rules.py` measures the kit's rules LU.b and wide-metal spacing on it in the unit tests.

![data path slice](img/datapath_layout.png)

## Limitations

- The sleep clamp holds VSSC at 413 mV at sf_cold, 13 mV above the window's floor, and no mismatch run of the clamp has been made. On sleep entry at ss_cold VSSC charges on the array's leakage alone and settles only after about 1 ms, ringing between 425 and 451 mV (note "Clamp relaxation at sleep entry").
- The sequencer meets 1 GHz at the slow Liberty corner with 42 ps to spare, through a clock tree that the flow script builds by hand (note "Sequencer slack at the slow corner"). The transistor-level netlist that the macro testbenches simulate keeps the RTL's single clock buffer, not the routed tree. No Liberty of the kit covers ss at -40 C, where the macro testbench is the only check of the sequencer's timing.
- The read-failure rate assumes Gaussian cell currents and offsets; the cell fit holds one mismatch draw of the 256 cells a sample, and its tail beyond 10^-6 is the analytic extrapolation.
