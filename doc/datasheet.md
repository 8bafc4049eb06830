# Doolatch datasheet

Doolatch is a 256-bit single-port SRAM macro for IHP SG13G2, organised as 16 rows by 16 columns with a 4:1 column mux, so it stores 64 words of 4 bits. It is built from sg13_lv devices only, on a 1.2 V analog supply VDDA (1.08 to 1.32 V, -40 to 85 C), and its access sequencer runs from a separate logic supply VDDD at the same voltage.

Bitlines and data lines rest at ground. A read opens the wordline with the selected column released from its equalisers, and the node of the cell that holds 1 sources current through its access device into the grounded bitline. The cell's PMOS are therefore the drivers, and read stability rests on the ratio beta_P/beta_A. A current-mode sense amplifier with low-impedance inputs decides on that current. A write first lowers the selected column's cell supply with the column still clamped, so that the cell's two nodes come together, and a current-mode write driver then decides the cell with a lift of the bitline under 0.5 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | timing clock, 1 GHz nominal; inputs are sampled on its rising edge and change half a period after it |
| RST_N | in | reset, active low, asserted asynchronously and released through two flip-flops; forces the awake idle state |
| CEN | in | access request, active high |
| WEN | in | 1 writes, 0 reads |
| A[5:0] | in | A[5:2] row, A[1:0] column select |
| D[3:0] | in | write data |
| SLEEP | in | 1 puts the macro into sleep at the next idle edge that carries no request; 0 wakes it |
| Q[3:0] | out | read data, valid the read access time after the capture edge and held until the next read; held through sleep |
| BUSY | out | high from the edge that takes a request until the edge that can take the next, in reset and its release, in sleep and while waking |
| VDDA, VDDD, VSS | supply | analog supply, sequencer supply, common ground |

Column c belongs to output bit c / 4 and is picked by select c mod 4.

## Access sequence

A request is accepted on a rising edge of CLK that sees CEN high while BUSY is low (edge 0). A, WEN and D are captured on that edge, and BUSY is registered high from it. CEN, WEN, SLEEP, A and D must change half a period after the rising edge of CLK, so that they are stable from the falling edge before the sampling edge to the falling edge after it. A host that launches them on the rising edge needs at least half a period of hold delay. A request made while BUSY is high is ignored. CLK must keep running while BUSY is high, except in sleep.

At 1 GHz the inputs are therefore stable for 0.5 ns before and 0.5 ns after the sampling edge. The design is checked only with inputs that change at the falling edge. Every transistor-level testbench that drives them does so, each through an sg13g2_buf_2, and the sequencer's timing constraints take 0.5 ns after CLK as both their earliest and their latest arrival. Neither half has much to spare. In the routed sequencer's timing run SLEEP's path to its register has 0.028 ns of setup slack at the slow Liberty corner (run of 369b8cd). A[5:2] and D go to registers on a gated clock. In the synthesised sequencer at transistor level, with its wire load, that clock reaches them 0.19 ns (ff_hot), 0.26 ns (tt), 0.33 ns (sf_cold and fs_hot) and 0.42 ns (ss_cold) after CLK at the macro pin, so a change of A or D within that time after the edge can be captured (hand run outside CI of the seqwire testbench's netlist and its first 22 ns of stimulus, commit 2eab4fe). In the routed sequencer of the run of 369b8cd the flow's hold repair has put a delay cell (sg13g2_dlygate4sd3_1) into each of those eight paths, and at the slow Liberty corner that clock reaches the registers about 0.5 ns after the CLK pin, as late as the falling edge (OpenSTA by hand on that routed netlist). The transistor-level testbenches run the synthesised netlist without the delay cells. A slower clock widens both halves of the window.

| Edge | Read | Write |
|---|---|---|
| 0 | capture A, WEN, D | capture A, WEN, D |
| 1 | wordline up, selected column released and connected | wordline up, column selected but still clamped, write assist on (WA), column supply lowered |
| 2 | sense enable up | selected column released, write driver on |
| 3 | wordline, column select and sense enable down, column clamped; BUSY low | write assist off, column supply restored |
| 4 | idle, next request accepted | wordline down; BUSY low |
| 5 | | write driver and column select down, column clamped; next request accepted |

SAE reaches the sense amplifiers through the sense delay in the core, six inverters of which the middle three have 0.3 um channels. It delays both edges of SAE by 0.31 ns at ff_hot, 0.37 ns at tt and 0.52 ns at ss_cold, and by 0.57 ns at ss, 1.08 V and 85 C, slowest where the row decoder is slow. The selected wordline leads SAE at the slices by 0.89 ns (ss_cold) to 0.99 ns (ff_hot), and the data lines carry most of the cell's difference when the sense amplifier decides. SAE falls at the slices 0.04 to 0.18 ns before the wordline. These timings come from hand runs of the macro deck with the read case of note "Read window at the slow corner, 1.08 V and 85 C" at the five corners and that crossing, outside CI.

A read takes four cycles and a write five, because the edge that closes a write's column also takes the next request. Q is valid the read access time after edge 0 (section Characteristics). In the whole macro at transistor level with the extracted slice (run of 369b8cd), at 1 GHz that is after edge 4 at ss_cold (4.276 ns) and at ss, 1.08 V and 85 C (4.415 ns), and at fs_hot (3.947 ns) 0.053 ns before edge 4 at the CLK pin. That is too little to leave for a host register's setup time and for its clock's offset from the pin, neither of which any run here has measured. Q is therefore taken on edge 5 or later. The specification's 5 ns from the clock edge to valid output is edge 5 at 1 GHz, and the slowest of these access times leaves 0.585 ns before it. BUSY is registered low at edge 3 of a read, so edge 4 sees it low and can take the next request; BUSY does not mark valid data. Q then holds the word until the sense amplifier decides the next read, which comes after that read's edge 2 and its CLK to SAE delay (about 0.56 ns at ff_hot: the synthesised sequencer at transistor level with the extracted slices as loads, run of 369b8cd, section Read path), so with reads back to back Q can be taken on edge 5 or edge 6 of the earlier read. The macro testbench takes Q 5.8 ns after each capture edge, 1.8 ns into the next read where reads follow back to back, and read every word right at the five corners and at ss, 1.08 V and 85 C (run of 369b8cd).

A write cut short by RST_N leaves every cell holding valid data, and the cell being written holds either value (note "Write interrupted by reset"). In the awake idle state every column is clamped, the wordlines, column selects, sense enable and write enable are low, the sense amplifier has no DC path and the write driver is off. The awake idle state is no standby state: it drew 4183 nA at ff_hot in the first build, and the clock must not stop in it.

## Sleep

Sleep is entered at an idle edge that sees SLEEP high and CEN low; a request on the same edge is served first, and SLEEP raised during an access takes effect at the idle edge after it. From that edge BUSY is high, the footer releases the cell loads' sources (VSSC) to the clamp, every bitline clamp and column select is off, the sense input loads lose their gate voltage, and the column periphery's buffers are gated. The clock may then stop at either level. At the first edge that sees SLEEP low the footer and the clamps turn on again, and BUSY stays high for two more edges before the next request is accepted. RST_N in sleep returns the macro to the awake idle state at once. Q keeps the last word read.

In sleep the footer is off and a clamp holds VSSC: a string of three 0.15/10 um PMOS diodes biases a PMOS diode XH that shifts VSSC down to the gate of the NMOS XK, which sinks the array's leakage, so VSSC is the clamp's only slow node (note "Sleep clamp loop stability"). VSSC settles at 462 to 575 mV over the corners and approaches its level from below at sleep entry, within a few microseconds at ff_hot and up to about 1 ms at ss_cold, because the array's leakage alone charges it. Sleep pays off only for idle periods of some tens of microseconds. In the awake idle state the row decoder's header stays on, so the decoder then draws 890 nA at ff_hot against 98 nA in sleep (rowdec_check's operating point and the standby testbench, schematic; the first outside the sign-off run, note "Access energy of the row decoder").

## Cell and write

Each half of the 6T cell has a PMOS driver of 0.6/0.22 um, an NMOS load of 0.15/2 um and an NMOS access device of 0.2/1.3 um. The cell ratio beta_P/beta_A is 5.45 and beta_N/beta_A is 0.47, from a joint sweep of read static noise margin at fs_hot and static write trip at sf_cold over mismatch (`sizing/cell_sweep.py`, table `sizing/cell_sweep.csv`). The drivers' sources and n-wells sit on a cell supply VDDC of their own for each column, and the loads' sources on the sleep rail VSSC.

That ratio keeps the read stable but fights the write. A write therefore first brings the cell's two nodes together, as the current-mode write of Low-Power CMOS SRAMs with Current-Mode Techniques (section 4) does. A 6/0.13 um PMOS header ties each VDDC to VDDA. While WA and the column's select are high, the header is off and a 2/0.13 um NMOS switch, whose gate swings to VDDA, shares the column supply's charge with a 14 x 14 um MIM capacitor (296 fF, one a slice, reset to ground while WA is low). With the column still clamped and the wordline on, the old 1 node then falls towards the old 0 node. At edge 2 the clamp opens and the p-type separated flip-flop write driver sources a current into one data line and, through the NMOS pass gate, into one bitline, and the cell follows the lifted side. When WA falls the header restores VDDC and the cell resolves fully. The lift stays on the bitline until after the wordline has fallen. The driver holds D in a flip-flop that is set at full swing while WE is low, and has no path from VDDA to the data lines then. Nothing in the write needs a reference line or draws static current (note "Current-mode write").

## Characteristics

The figures below come from one run of `.ci/run` on a fresh clone of commit 369b8cd (2026-12-26, 8 cores), which runs both sign-off configurations. The data path slice is simulated from its extracted layout (capacitance only); the cells, row decoder, footer, sense delay and sequencer are schematics with estimated wire loads and the kit's junction areas. Access time runs from the rising clock edge at the CLK pin that takes the request to the last 50 % crossing of Q, with Q loaded by one sg13g2_buf_1 and 10 fF. Mismatch figures are the worst of the samples given. Model figures are marked as such. The plots are from earlier runs and are named under each.

| Characteristic | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read access time, whole macro (ns) | 3.497 | 4.276 | 3.161 | 3.802 | 3.947 | at most 5 |
| Read access time, model, slower of 2 samples (ns) | 3.462 | 4.255 | 3.144 | 3.769 | 3.919 | |
| Model against the transistor read of readpath, worse of 2 samples (%) | 1.00 | 1.06 | 0.54 | 1.19 | 1.03 | at most 15 |
| Peak bitline and data-line swing in a read (mV) | 333.2 | 245.1 | 423.9 | 262.8 | 315.5 | at most 500 |
| Read energy per access, reads back to back with CLK at 1 GHz, whole macro, higher of the reads not captured on a write's closing edge (pJ) | 2.202 | 1.605 | 2.962 | 1.718 | 1.643 | |
| Write rail gap at the wordline fall, worst of 16 mismatch samples (%) | 7.783 | 6.082 | 8.823 | 5.922 | 8.857 | at most 10 |
| Write swing, data lines and written bitline, worst of 16 samples (mV) | 355.5 | 247.2 | 459.3 | 264.0 | 338.9 | at most 500 (own row) |
| Read SNM, worst of 30 mismatch samples (mV) | 258.7 | 212.0 | 283.1 | 239.7 | 209.9 | at least 120 |
| Read margin ratio, lower of 2 samples | 28.6 | 10.0 | 33.7 | 21.3 | 19.8 | at least 6 |
| Worst cell read current, 2 samples (uA) | 15.15 | 11.70 | 17.75 | 13.03 | 11.16 | at least 8 (own row) |
| Read-failure rate per bit-read, model, analytic, higher of 2 samples | 10^-112.1 | 10^-23.1 | 10^-148.5 | 10^-73.7 | 10^-66.8 | |
| Words right, whole macro, with a sleep and wake between the read passes (of 16) | 16 | 16 | 16 | 16 | 16 | at least 16 |
| Words right, whole macro, those 16 and four written over the opposite value of every cell (of 20) | 20 | 20 | 20 | 20 | 20 | at least 20 (own row) |
| Words right, drawn slice alone (of 8) | 8 | 8 | 8 | 8 | 8 | at least 8 |
| Sleep clamp level VSSC, footer testbench (mV) | 478.1 | 503.4 | 574.7 | 462.1 | 479.0 | 400 to 600 (own rows) |
| Highest VSSC after sleep entry from the awake state (mV) | 478.1 | 503.4 | 575.7 | 462.1 | 481.4 | at most 600 (own row) |
| Phase margin of the clamp's loop (degrees; 180 where its gain stays under 1) | 180 | 109.3 | 104.9 | 180 | 110.7 | at least 45 (own row) |
| VSSC after a supply ramp in sleep (mV) | 478.1 | 503.4 | 574.7 | 462.1 | 479.0 | 400 to 600 (own row) |
| Wake time of VSSC to under 50 mV, footer testbench (ns) | 0.323 | 0.522 | 0.311 | 0.421 | 0.412 | |
| Energy of a sleep of 4 cycles with its entry and wake, whole macro (pJ) | 1.351 | 1.289 | 1.909 | 1.084 | 1.232 | |
| Hold SNM in sleep, load sources at 600 mV, bitlines floating, worst of 30 samples (mV) | 250.2 | 207.1 | 260.8 | 198.2 | 175.6 | at least 100 (own row) |

| Characteristic | Value | Condition | Limit |
|---|---|---|---|
| Read energy per 4-bit access from VDDA | 2.231 pJ | tt, 1.2 V, 27 C, one read every 50 ns (20 MHz) with CLK at 1 GHz, sequencer excluded | at most 2.5 pJ |
| Write energy per 4-bit access from VDDA, assist included | 3.341 pJ | tt, five cycles at 1 GHz and an idle edge, sequencer excluded | |
| Standby leakage, sleep, clock stopped | 741.7 nA | ff_hot, 1.32 V, 85 C | at most 1000 nA |
| Words right, whole pattern (of 60) | 60 | tt | at least 60 |
| Words right, whole macro (of 20) | 20 | ss, 1.08 V, 85 C (ss_cold at 85 C) | at least 20 (own row) |
| Read access time, whole macro, same run | 4.415 ns | ss, 1.08 V, 85 C | |
| Slice reads right at ff and fs, 1.32 V, -40 C (of 8) | 8 | extracted slice, signoff/datapath.toml | at least 8 |
| Slice area | 843.75 um2 | | |
| Sequencer routing violations, stock flow at 1 GHz | 0 | scripts/seqflow.py, clock tree built by the script | none |
| Sequencer worst slack, slow Liberty corner (1.08 V, 125 C), 5 % derate | +0.028 ns | scripts/seqflow.py | at least 0 |
| Sequencer worst slack, fast Liberty corner, 5 % derate | +0.125 ns | scripts/seqflow.py | at least 0 |
| Sequencer checks failed, cocotb testbench; outputs unknown after reset | 0; 0 | RTL in Icarus | 0; 0 |
| Sequencer accesses whose column select keeps the phase table (of 50), wire load 2 fF and 1 fF a load, CLK through sg13g2_buf_2 and sg13g2_buf_4 | 50 | ss_cold, seqwire, synthesised netlist at transistor level | at least 50 (own row) |
| Sequencer clock edges with an output off the phase table, same run | 0 | ss_cold, seqwire | none (own row) |

The back-to-back read energy is the charge from VDDA over the four cycles of each read in the macro testbench, with no idle time, so it holds less leakage than the figure with one read every 50 ns. A read captured on the edge that closes a write also carries the write's close and is left out. The plots in this datasheet are drawn by `scripts/plots.py` (`make plots`) from the run of b9558e0, before the current-mode write and the clamp's redesign, so they show the older write.

![read access time with the model, read energy and read margin ratio by corner](img/corners.png)

The read access at tt misses the 3 ns stretch goal, and the standby leakage misses the 500 nA stretch goal; neither gates the sign-off.

## Energy

From the energy testbench at tt (1.2 V, 27 C), in which each block of the core draws from its own VDDA source and the cells draw through 0 V sources between the slices' column-supply headers and the array. A read is taken over its 50 ns window, one read every 50 ns (20 MHz) with CLK at 1 GHz. The cells of the open row draw their read current while the wordline is on, which is two clock cycles, so a slower clock raises the read energy. A write is taken over its five cycles and the idle edge after it. The figures are those of the higher of two reads and of three writes. The sequencer's supply VDDD is not included.

| Block | Read (pJ) | Write (pJ) |
|---|---|---|
| Cells, through the column supplies | 0.717 | 0.912 |
| Row decoder and wordline | 0.616 | 0.618 |
| Four slices: column periphery, sense amplifiers, write drivers and the assist | 0.824 | 1.811 |
| Sense delay and the SAE line | 0.073 | 0.000 |
| Footer and clamp | 0.000 | 0.000 |
| Total | 2.231 | 3.341 |

The voltage-mode write of the earlier build took 3.786 pJ, of which the slices took 2.307 pJ (run of 46e1f33). The slice is one extracted netlist with one supply, so its share is split on the schematic slice by the slice_energy testbench (`make slice-split`, run at tt on commit 7145734 outside the sign-off), one slice, one write and one read of the same cell:

| Sub-block and group | Read (pJ) | Write (pJ) |
|---|---|---|
| Column periphery | 0.044 | 0.214 |
| of which share devices and capacitor reset | 0.000 | 0.143 |
| of which assist logic, WA buffer, CSEL and EQ buffers | 0.040 | 0.066 |
| Sense amplifier | 0.174 | -0.010 |
| of which SAE buffer, precharge, flip-flop, Q driver | 0.147 | 0.000 |
| Write driver | 0.013 | 0.148 |
| of which current branches | 0.007 | 0.150 |
| Slice | 0.231 | 0.353 |

The write driver takes 0.148 pJ of a slice's write and the assist's share devices 0.143 pJ. The column supply's recharge after the assist is drawn through the header into the cells, so it appears in the cells' share (0.912 pJ for the four slices' columns in the energy testbench). The sense amplifier's negative share in the write is charge that the data lines' lift couples back through the input loads' gates. The awake idle current late in the read windows is 225.4 nA at tt. The sense delay's share of a read is mostly the SAE line, which the sequencer's supply VDDD charged before.

## Read path

The sense input levels are taken from a transistor read of one column through the schematic slice just before the sense enable rises, and the cell currents of the whole array are then taken with each bitline held at those levels (readpath). The offset is the spread of the decision thresholds of 32 copies of the extracted slice in each sample, each found by six steps of a binary search to within 0.125 uA.

| Figure, lower or worse of 2 samples | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read bitline level just before SAE, higher (mV) | 110.7 | 74.4 | 145.1 | 83.3 | 99.1 |
| Worst cell differential current of 256 cells, both states (uA) | 15.15 | 11.70 | 17.75 | 13.03 | 11.16 |
| Cell current spread, sigma of 512 values, higher (uA) | 0.443 | 0.413 | 0.458 | 0.442 | 0.317 |
| Offset sigma, 32 copies of the extracted slice, higher (uA) | 0.534 | 1.170 | 0.527 | 0.612 | 0.562 |
| Offset mean, 32 copies, larger in size (uA) | -1.094 | -1.211 | -1.375 | -1.008 | -1.250 |
| Sense stack headroom at regeneration, lower (mV) | 603.2 | 504.5 | 708.8 | 517.8 | 553.9 |

The headroom is taken on the schematic slice, whose device thresholds can be probed; at 1.08 V it is 504.5 mV at ss_cold, 517.8 mV at sf_cold and 553.9 mV at fs_hot. The margin ratio divides the worst cell current by the offset sigma alone, as the specification defines it.

The offset mean beside it is -0.76 to -1.38 uA at every corner in this run, against -0.81 to +0.27 uA before the current-mode write was drawn into the slice (run of 46e1f33), and the offset sigma at ss_cold rose from 0.905 to 1.170 uA, which takes the margin ratio there from 13.0 to 10.0. The cause has not been traced (note "Offset after the write's rebuild"). Part of the ss_cold figure comes from the offset search itself: near its threshold a copy has not resolved 1.9 ns after SAE, the output latch then keeps the state that the operating point gave it (Q high), and such a read counts as a 1 (note "Cost of the offset search"). With the mean added to the worst cell current, the margin at ss_cold shrinks by about one sigma.

### Model

The read-path model (page "Read-path model") takes its parameters from block runs that readpath makes at the same corner and sample, and it is compared with a transistor read of the whole macro through the synthesised sequencer. The figures are model figures, except the last line.

| Figure, slower or worse of 2 samples | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| CLK to SAE at the slices, synthesised sequencer at transistor level with its wire load and the sense delay (ps) | 722.3 | 1073.0 | 561.5 | 868.1 | 919.7 |
| SAE buffer (ps) | 107.2 | 173.0 | 75.1 | 132.3 | 139.4 |
| Latch time constant of the fit (ps) | 135.1 | 234.5 | 120.0 | 157.3 | 177.4 |
| SR latch, Q rising / falling (ps) | 102 / 182 | 161 / 293 | 75 / 128 | 141 / 228 | 130 / 243 |
| Q driver, Q rising / falling (ps) | 61 / 74 | 96 / 128 | 44 / 49 | 72 / 101 | 85 / 91 |
| Noise of the sense input, estimate from .noise (nA rms) | 59.8 | 64.9 | 55.7 | 67.0 | 46.5 |
| Read-failure rate per bit-read, analytic (log10) | -112.1 | -23.1 | -148.5 | -73.7 | -66.8 |
| Access time of the compared read, model (ns) | 3.462 | 4.255 | 3.144 | 3.769 | 3.919 |
| Access time of the compared read, transistors (ns) | 3.495 | 4.293 | 3.161 | 3.812 | 3.953 |

The model is 0.1 to 1.2 % short at every corner. Its regeneration run holds the input current for 1.2 ns before SAE, while in a read the cell current starts with the wordline, so the model sees the larger imbalance. No read failed among 10^6 bit-reads drawn at any corner and sample, which bounds the rate below about 3 x 10^-6; the analytic tail gives the rate beyond that. The noise is an estimate, because ngspice has no periodic noise analysis: it is the noise that the data lines hold when SAE rises, without that of the cells and of the regeneration. The lowest rate margins are at ss_cold, where the offset sigma is largest.

A read at tt from the whole-macro testbench, with the clock, one column's bitlines, its slice's data lines and Q, is shown below with the read butterfly of the sample of lowest read SNM.

![read at tt](img/read.png)

![read butterfly](img/butterfly.png)

## Write

From the write testbench (every cell that an access can disturb in four columns of 16, 50 cells, with the loads of the other 14 as capacitors; row decoder, one extracted slice and the footer; 16 mismatch samples a corner; every written cell starting from the state opposite to its data). The swing is the highest level of a data line and of the written column's bitlines from the capture of a write to the capture of the next. abs(Q - QB) is taken at the end of the clamped step (edge 2), and the crossing where the new high node passes the new low node. Every write flipped its cell, the 46 simulated cells that were not written kept their data, and the four read-backs were right in every sample.

| Figure, worst of 16 samples | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Written bitline, highest (mV) | 355.5 | 247.2 | 459.3 | 264.0 | 338.9 |
| Data line, highest (mV) | 346.4 | 237.5 | 451.3 | 253.1 | 331.0 |
| Lowest VDDC during the assist (mV) | 234.5 | 145.3 | 317.0 | 176.2 | 215.0 |
| abs(Q - QB) at the end of the clamped step, largest (mV) | 38.8 | 413.9 | 120.6 | 93.8 | 263.4 |
| VDDC below VDDA at the wordline fall, worst (mV) | 8.23 | 8.09 | 8.67 | 6.01 | 11.37 |
| Rail gap at the wordline fall (%) | 7.78 | 6.08 | 8.82 | 5.92 | 8.86 |

At ss_cold and fs_hot the wordline reaches the cell late in the clamped step, so the nodes meet only as the clamp opens, 0.1 to 0.2 ns after edge 2; no write failed. The rail gap is near 9 % at ff_hot and fs_hot, because the lift is still on the bitline when the wordline falls and the new 1 node droops under the access current (note "Rail gap of the small-swing write"). A write cut short by RST_N was run at tt, ss_cold and ff_hot: every cell ended at a rail (note "Write interrupted by reset").

The plot below is from the run of b9558e0 and shows the earlier voltage-mode write.

![write at the corner of the highest rail gap](img/write.png)

The write energy is in the section Energy.

## Sleep current

From the standby testbench at ff_hot, 1.32 V, 85 C, each block's current from its own supply source, averaged over the last 200 ns of 12 us of sleep with the clock stopped.

| Block | Current (nA) |
|---|---|
| Array (through the 16 column supplies) | 330.0 |
| Row decoder | 98.1 |
| Footer and clamp | 31.5 |
| Sense delay | 14.9 |
| Slice 0 / 1 / 2 / 3 | 69.7 / 64.0 / 69.7 / 64.0 |
| Total | 741.7 |

In sleep the column periphery's buffers are gated: every buffer stage whose device is off in sleep has that device behind an 8/0.13 um PMOS header or a 3/0.13 um NMOS footer, so each output keeps its sleep level, and the share capacitor's reset is held off. The slice_sleep testbench (`make slice-split`, schematic slice at ff_hot, run on commit 7145734 outside the sign-off) splits a slice's 65.6 nA into the sense amplifier 34.1 nA (SAE buffer 8.8, latch 6.4, isolation 6.3, Q driver 5.0, precharge 4.4, SLEEP_N buffer 3.1), the column periphery 19.6 nA and the write driver 12.0 nA. Before the gating a slice drew 129.3 nA (note "Sleep gating of the column periphery"). A column of 16 cells at ff_hot leaks 19.37 nA without mismatch and 19.75 nA on average over 30 samples (`make standby-mismatch`), so the array's share is about 2 % higher over mismatch than the figure above.

The same testbench then starts the clock again with SLEEP low. BUSY falls 2.23 ns after the wake edge, so the third edge after it takes a request, and VSSC is under 50 mV 0.65 ns after the wake edge. Entry, over the three cycles from the edge that enters sleep, takes 0.526 pJ from VDDA, and exit, over the three wake cycles after 12 us of sleep, takes 2.676 pJ, most of it to recharge what leaked off the internal rails. A short sleep costs less: a sleep of four cycles with its entry and wake takes 0.97 to 1.90 pJ in the macro testbench (table above).

## Layout

The data path slice is drawn by `layout/datapath.py` (gdstk, `make layout`), 843.75 um2 (15.2 um wide). The four columns' clamps, pass gates and column-supply headers sit at the cell column pitch of 3.8 um, the sense amplifier's input pair, loads and cross-coupled PMOS are drawn common-centroid with dummies, and the assist's 14 x 14 um MIM capacitor lies over the slice between Metal5 and TopMetal1. It is clean in the kit's DRC and LVS through the sign-off, and `layout/rules.py` measures the kit's rules LU.b and wide-metal spacing on it in the unit tests. The picture is that of the earlier slice.

![data path slice](img/datapath_layout.png)

## Limitations

- The sleep clamp's mismatch run (`make clamp-mismatch`, outside CI) gave 453.9 to 468.8 mV at sf_cold over 30 samples and 566.8 to 586.0 mV at ff_hot over 29; the thirtieth ff_hot sample finds no direct operating point in the clamp loop testbench, so that target fails as it stands. On sleep entry at the cold corners VSSC charges on the array's leakage alone and takes up to about 1 ms to reach its level, which it approaches from below (sleep_entry testbench).
- A broken bias string of the clamp (one of its diodes removed) still leaves VSSC inside the 400 to 600 mV window, so no row catches that fault.
- The write's rail gap is 8.8 to 8.9 % at ff_hot and fs_hot, against 10 % allowed.
- The offset mean of the drawn slice is about -1 uA at every corner since the current-mode write was drawn into it, and the margin ratio at ss_cold fell from 13.0 to 10.0 (note "Offset after the write's rebuild").
- The SLEEP_N line now loads the gated column periphery of every slice, and its rise from the sequencer's output takes about 0.2 ns; the wake still ends within its two cycles.
- The sequencer meets 1 GHz at the slow Liberty corner with 28 ps to spare, through a clock tree that the flow script builds by hand (note "Sequencer slack at the slow corner"). No Liberty of the kit covers ss at -40 C. There the seqwire testbench runs the synthesised netlist at transistor level with an estimated wire load on every net (2 fF and 1 fF a load, fitted to the routed sequencer) and CLK through an sg13g2_buf_2 or an sg13g2_buf_4, and compares every output with the phase table at every edge (rows sequencer_select_wire and sequencer_edges_wire, judged at ss_cold; one run at the other four corners outside CI, on the macro testbench's stimulus of 42 accesses before its four opposite-state words were added, gave 42 of 42 and no edge wrong; note "Column select at the slow corner with wire load"). The netlist's clock root is a root and a leaf buffer, the depth of the routed tree, not its seven leaves. With 2 fF and 1.5 fF a load SLEEP_N entered sleep one edge late in a hand run with CLK through the sg13g2_buf_2.
- At 1 GHz Q settles after edge 4 of a read at ss_cold and at ss, 1.08 V and 85 C, and just before it at fs_hot, so a host takes a read's data on edge 5, one edge after BUSY has let it make the next request (section Access sequence). No row looks at Q at a given edge; read_access holds the access time at the five corners under 5 ns, which is edge 5 at 1 GHz.
- No setup or hold time of the inputs has been characterised. They are checked only with changes at the falling edge of a 1 GHz clock, and little of either half of that window is spare: the setup of SLEEP at the slow Liberty corner and the hold of A[5:2] and D at ss_cold, where their capture clock comes 0.08 ns before the falling edge (section Access sequence).
- The whole macro is judged at one crossing outside the sign-off corners, ss at 1.08 V and 85 C (function_slow_hot). At nine other crossings of the supply and temperature ranges it read all 20 words in single runs outside CI (note "Read window at the slow corner, 1.08 V and 85 C"). Without the sense delay the read at that crossing decided 0.56 ns after the wordline, with 27 to 46 mV on the data lines, and with the window cut to 0.29 ns reads of 0 came out 1.
- The read-failure rate assumes Gaussian cell currents and offsets; the cell fit holds one mismatch draw of the 256 cells a sample, and its tail beyond 10^-6 is the analytic extrapolation.
