# Read-path model

The model in `model/` describes a read of the macro by its equations. It predicts the read access time and the read-failure rate at one corner from parameters that the readpath command measures in block simulations at the same corner and mismatch sample. Each figure that it gives is a model figure. The transistor read that it is compared with is a schematic and extracted-slice simulation.

## Access time

A read is captured at a rising edge of CLK (edge 0). The sequencer raises SAE at edge `n_SAE` of its phase table, and the sense delay passes it to the slices, so the access time of one output bit is

    t_access = n_SAE * T_CLK + t_CK-SAE + t_buf + t_regen(dI) + t_latch + t_drv

| Term | Meaning | Taken from |
|---|---|---|
| n_SAE | clock edges from capture to SAE (2 at the default phase lengths) | the sequencer's phase-table model (`rtl/tb/phase_model.py`), which the cocotb testbench checks against the RTL |
| T_CLK | clock period (1 ns) | the stimulus schedule |
| t_CK-SAE | CLK to SAE at the slices' inputs, after the sense delay, 50 % to 50 %, at the edge that raises SAE | sequencer run: the synthesised netlist on the kit's transistor-level cells and its estimated wire load, with the sense delay, the row decoder, the footer and four extracted slices as its loads |
| t_buf | SAE to the slice's buffered SAE | regeneration run |
| t_regen | buffered SAE to the rise of the inverter on the latch output that falls | regeneration run, fitted as below |
| t_latch | that rise to the SR latch's output (heldb), separately for Q rising and falling | regeneration run |
| t_drv | heldb to Q, loaded with one sg13g2_buf_1 and 10 fF, separately for Q rising and falling | regeneration run |

The flip-flop of the sense amplifier starts from an imbalance that grows with the differential input current dI and then regenerates with the time constant tau of its cross-coupled pair, so

    t_regen(dI) = t_0 + tau * ln(I_ref / dI),    I_ref = 1 uA

The regeneration run reads four extracted slices at once, each with its own differential current (0.4, 0.6, 0.8 and 1.0 times the mean cell current of that corner) on a common current of half the mean. SAE comes through a kit buffer. Every slice is read three times: the second read raises Q and the third lowers it. t_0 and tau are the least-squares line through the eight regeneration delays against ln(dI). The other terms are the means over the four slices.

The word's access time is that of its slowest bit. dI of each bit is the differential current of the cell that the read selects, in the state that it holds, from the array's cell run at the bitline voltage of a real read (the bitline levels that the slice read check gives at that corner). The cell run draws its own mismatch, so a cell of the model and the cell at the same place in the transistor read are different draws.

## Agreement with the transistors

The transistor read runs the whole macro: the synthesised sequencer at transistor level, the array, the row decoder, the footer and the four extracted slices. After reset it reads row 14, select 0 (word 1010) once, with the sense latches preset to 0101, so two bits rise and two fall. Its access time is CLK at the capturing edge to the last Q crossing of 50 % of the supply. `model_error_pct` is 100 |t_model - t_transistor| / t_transistor, and the specification's limit is 15 % at every corner and sample.

The regeneration run holds each input current for 1.2 ns before SAE, while in a read the cell current starts with the wordline about 0.7 ns before SAE. The model therefore sees a larger starting imbalance and predicts a shorter regeneration than the read. The SAE line of the regeneration run is driven by a kit buffer, not by the sequencer's own flip-flop.

## Read-failure rate

A bit-read fails when the amplifier decides against the stored data. With data 1 the amplifier sees +dI, with data 0 it sees -dI, and it decides 1 where the input plus noise n exceeds its threshold theta (the input-referred offset). A read therefore fails where

    dI - s * theta + n <= 0,    s = +1 for data 1, -1 for data 0

with dI ~ N(mu_c, sigma_c), theta ~ N(mu_o, sigma_o) and n ~ N(0, sigma_n). The rate per bit-read is

    P_fail = 1/2 [ Q((mu_c - mu_o) / sigma) + Q((mu_c + mu_o) / sigma) ],    sigma^2 = sigma_c^2 + sigma_o^2 + sigma_n^2

where Q is the Gaussian upper tail.

| Parameter | Taken from |
|---|---|
| mu_c, sigma_c | mean and standard deviation of the differential current of all 256 cells in both states (512 values), array cell run with mismatch |
| mu_o, sigma_o | mean and standard deviation of the thresholds of 32 extracted slices, offset search with mismatch |
| sigma_n | `.noise` of one extracted slice with balanced input currents and SAE low: the noise of DL - DLB integrated from 1 kHz to 100 GHz, divided by the DC transimpedance from a bitline current to DL - DLB |

ngspice has no periodic noise analysis and its devices are silent in a transient, so sigma_n is an estimate: the noise that the data lines hold when SAE rises, without the noise of the cells and of the regeneration itself. The analysis runs without KLU, which breaks `.noise`.

The command also draws a long random pattern: 10^6 bit-reads from a fixed seed, each with its own data bit, cell current, offset and noise. Each read draws its own offset, so the drawn rate is that over many macros, not that of one macro's four amplifiers. With no failure among 10^6 reads the draw shows only that the rate is below about 3 x 10^-6 (95 % confidence). The analytic tail above gives the rate beyond that, and the command prints its base-10 logarithm (`read_failure_log10`).

## Printed figures

| Figure | Unit | Meaning |
|---|---|---|
| clock_to_sae_ps | ps | t_CK-SAE |
| sae_buffer_ps | ps | t_buf |
| latch_tau_ps | ps | tau of the fit |
| latch_rise_ps, latch_fall_ps | ps | t_latch |
| driver_rise_ps, driver_fall_ps | ps | t_drv |
| model_access_ns | ns | the model's access time of the read |
| transistor_access_ns | ns | the transistor read's access time |
| model_error_pct | % | their difference against the transistor read |
| noise_ua | uA rms | sigma_n |
| reads_drawn, read_failures_drawn | | the random pattern |
| draw_resolves_log10 | | base-10 logarithm of the smallest rate the draw resolves |
| read_failure_log10 | | base-10 logarithm of P_fail |
