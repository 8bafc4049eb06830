# Doolatch datasheet

Doolatch is a 256-bit single-port SRAM macro for IHP SG13G2, organised as 16 rows by 16 columns with a 4:1 column mux, so it stores 64 words of 4 bits. It is built from sg13_lv devices only, on a 1.2 V analog supply VDDA (1.08 to 1.32 V, -40 to 85 C), and its access sequencer runs from a separate logic supply VDDD at the same voltage.

Bitlines and data lines rest at ground. A read opens the wordline with the selected column released from its equalisers, and the node of the cell that holds 1 sources current through its access device into the grounded bitline. The cell's PMOS are therefore the drivers, and read stability rests on the ratio beta_P/beta_A. A current-mode sense amplifier with low-impedance inputs decides on that current, and a current-mode write driver writes by lifting one data line.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | timing clock, 1 GHz nominal; inputs are sampled on its rising edge |
| RST_N | in | reset, active low, asserted asynchronously and released through two flip-flops; forces standby |
| CEN | in | access request, active high |
| WEN | in | 1 writes, 0 reads |
| A[5:0] | in | A[5:2] row, A[1:0] column select |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read |
| BUSY | out | high while an access is in progress and during reset |
| VDDA, VDDD, VSS | supply | analog supply, sequencer supply, common ground |

Column c belongs to output bit c / 4 and is picked by select c mod 4.

## Access sequence

A request is accepted on a rising edge of CLK that sees CEN high while BUSY is low (edge 0). A, WEN and D are captured on that edge, and BUSY is registered high from it, so it reads high at the next edge. A request made while BUSY is high is ignored. BUSY is high from reset and stays high until the synchronised reset has been released and the next edge can accept a request. CLK must keep running while BUSY is high.

| Edge | Read | Write |
|---|---|---|
| 0 | capture A, WEN, D | capture A, WEN, D |
| 1 | wordline up, selected column released and connected | wordline up, every column still clamped |
| 2 | sense enable up | selected column released and connected, write driver on |
| 3 | wordline, column select and sense enable down, column clamped; Q held | |
| 4 | idle, next request accepted | wordline down |
| 5 | | write driver and column select down, column clamped |
| 6 | | idle, next request accepted |

A read therefore takes four cycles and a write six. In standby every column is clamped, the wordlines, column selects, sense enable and write enable are low, the sense amplifier has no DC path and the write driver is off. The clock may stop at either level once BUSY is low.

## Cell

The cell is a 6T cell in which each half has a PMOS driver of 0.6/0.22 um, an NMOS load of 0.15/2 um and an NMOS access device of 0.2/1.3 um. The cell ratio beta_P/beta_A is 5.45 and beta_N/beta_A is 0.47. The ratio comes from a joint sweep of read static noise margin at fs_hot and static write trip at sf_cold over mismatch (`sizing/cell_sweep.py`, table `sizing/cell_sweep.csv`), and the load length from the write testbench. No write assist is used.

## Characteristics

The figures below are from the schematic, with estimated wire loads and the kit's junction areas. Each names the run that made it.

All figures come from one run of the sign-off (`.ci/run` on a fresh clone of commit 7517cb1, 2026-12-24), on the schematic. Access time runs from the rising clock edge that takes the request to the last 50% crossing of Q, with Q loaded by one sg13g2_buf_1 and 10 fF.

| Characteristic | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Read access time (ns) | 3.007 | 3.618 | 2.779 | 3.241 | 3.378 | at most 5 |
| Peak bitline and data-line swing in a read (mV) | 312.5 | 226.2 | 396.3 | 245.9 | 292.1 | at most 500 |
| Read SNM, worst of 30 mismatch samples (mV) | 258.7 | 212.0 | 283.1 | 239.7 | 209.9 | at least 120 |
| Write rail gap at the wordline fall, worst of 16 mismatch samples (%) | 3.64 | 75.1 | 66.9 (5 samples wrong) | 50.3 (3 samples wrong) | 5.20 | at most 10 |
| Read margin ratio, lower of 2 samples | 32.1 | 23.9 | 37.5 | 26.0 | 29.9 | at least 6 |
| Words right, whole macro (of 16) | 16 | 16 | 16 | 16 | 16 | at least 16 |

| Characteristic | Value | Condition | Limit |
|---|---|---|---|
| Read energy per 4-bit access from VDDA | 2.216 pJ | tt, 1.2 V, 27 C, 20 MHz, sequencer excluded | at most 2.5 pJ |
| Idle current from VDDA between reads | 393 nA | same run | |
| Standby leakage, clock stopped | 4183 nA | ff_hot, 1.32 V, 85 C | at most 1000 nA |
| Words right, whole pattern (of 60) | 60 | tt | at least 60 |

The write misses its limit at ss_cold, ff_hot and sf_cold, and the standby leakage is more than four times its limit. Both stand in `signoff/pending` with their reasons. In 5 mismatch samples at ff_hot and 3 at sf_cold, a written cell reads back wrong, so this first cut does not write reliably at those corners. The read access time at tt is 7 ps above the 3 ns stretch goal.
