# Operating point of the sleeping array at ss_cold

## Finding

The footer testbench takes the settled sleep from an operating point that starts from the stored pattern (`.nodeset`). With the first clamp, the direct solution converged at tt, ff_hot, sf_cold and fs_hot once the iteration limit was raised to 2000 (`itl1`). At ss_cold the direct solution, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which reported VSSC at 631 mV with cells metastable. The post rejected it. The crossings ff and fs at 1.32 V and -40 C failed in the same way (note "Footer testbench gives no clamp level at -40 C and 1.32 V").

## Cause

The first clamp took its reference from a ladder of seven 1/8 um pmos diodes, VDD/7 each (154 mV at 1.08 V). That deep in weak inversion the ladder carried about 0.05 pA at ss_cold and 2.7 nA at ff_hot. At ss_cold its currents lay below ngspice's current tolerance of 1 pA and below the gmin conductance of 1 pS, so the solver did not set the ladder's node voltages. In silicon, well and junction leakage of the same order would load the ladder as well, so the weakness was in the design and not only in the simulation.

A pmos diode's current changes far less from ss_cold to ff_hot near its threshold than deep in weak inversion. For a single 0.15/10 um pmos the ratio of its current at ff, 1.32 V, 85 C to that at ss, 1.08 V, -40 C, at the same fraction of the supply, was simulated as 160 at 0.40 V (cold), 800 at 0.35 V and 3700 at 0.30 V. A ladder of seven diodes cannot be both above 10 pA when cold and within the footer's 50 nA budget when hot. A half-supply reference can, but only with 200 um gates, whose capacitance made the clamp relax at sleep entry (note "Clamp relaxation at sleep entry"), and which cannot be stacked from drawable devices (note "Stacked long pmos and the direct operating point").

## Fix

The clamp keeps its form, a pmos follower XS that drives the nmos shunt XK, with a new bias. Its reference is a single string from VDD to VSS of three pmos diodes and the nmos mirror diode XC2, so the reference and the mirror share one branch of current from VDD.

| Device | Size (W/L, um) | Connection | Role |
|---|---|---|---|
| XR1, XR2, XR3 | 0.15/10 each | diodes, each in its own well | reference string, about VDD/3 each less XC2's share |
| XC2 | 1/10 | nmos diode at the string's foot | takes 0.04 to 0.18 V of the string |
| XC3 | 1.5/10 | mirror of XC2 | sinks the follower bias from the node follow |
| XS | 0.15/10 | gate on VSS, well on VDD, source VSSC, drain follow | sets VSSC at its source-gate voltage |
| XK | 4/0.13 | drain VSSC, gate follow | sinks the array's leakage |

XS is the same device as a string diode and runs at 1.5 to 2 times its current, so without its well on VDD it would hold VSSC near a string diode's voltage, about VDD/3. With the well on VDD its body effect adds about 0.1 V, and the body effect changes little with temperature. VSSC therefore sits near VDD/3 + 0.1 V at every corner, 413 to 567 mV over the conditions below. The sleep_n buffer and the footer XF are unchanged.

Branch currents in the settled sleep, printed from the operating point of copies of the testbench deck:

| Branch | ss_cold | ff_hot |
|---|---|---|
| XR1, XR2, XR3, XC2 (string) | 15.3 pA | 23.1 nA |
| XC3, XS (follower bias) | 30.3 pA | 35.3 nA |
| XK | 492 pA | 232 nA |
| XF, off | 0.4 pA | 56 nA |
| VDD of footer and clamp (footer_na) | 18.9 pA | 31.5 nA |

The smallest bias branch at ss_cold carries 15 pA. At ff_hot the string draws 23 nA from VDD and the sleep_n buffer the other 8.4 nA. XS's bias flows from VSSC, so it is taken from the array's leakage and costs no supply current.

The testbench guesses each cell's low node and VSSC at 0.5 V (`vssc_guess`) instead of 0 V, because from 0 V the solver fell onto the cells' metastable solution at two crossings. The direct operating point converged at all eleven conditions below, no log shows gmin or source stepping, and every cell held its state. Each run took about 40 CPU-s.

| Condition | Options of `signoff sim signoff/doolatch.toml footer` | clamp_mv | wake_ns | sleep_na | footer_na |
|---|---|---|---|---|---|
| tt | `--corner tt` | 484.6 | 0.326 | 11.82 | 2.577 |
| ss_cold | `--corner ss_cold` | 435.0 | 0.461 | 0.5497 | 0.01894 |
| ff_hot | `--corner ff_hot` | 566.7 | 0.307 | 367.0 | 31.47 |
| sf_cold | `--corner sf_cold` | 413.1 | 0.384 | 2.247 | 0.5421 |
| fs_hot | `--corner fs_hot` | 481.2 | 0.414 | 89.21 | 2.461 |
| ss, 1.32 V, -40 C | `--corner ss_cold --at vdd=1.32 --at vddd=1.32` | 512.8 | 0.326 | 1.625 | 0.2005 |
| ff, 1.32 V, -40 C | `--corner ff_hot --at temp=-40` | 512.3 | 0.271 | 34.93 | 11.31 |
| fs, 1.32 V, -40 C | `--corner fs_hot --at vdd=1.32 --at vddd=1.32 --at temp=-40` | 515.5 | 0.301 | 12.13 | 0.9286 |
| ss, 1.08 V, 85 C | `--corner ss_cold --at temp=85` | 469.0 | 0.445 | 10.18 | 0.9191 |
| ff, 1.08 V, 85 C | `--corner ff_hot --at vdd=1.08 --at vddd=1.08` | 471.7 | 0.356 | 371.7 | 17.48 |
| sf, 1.32 V, 85 C | `--corner sf_cold --at vdd=1.32 --at vddd=1.32 --at temp=85` | 554.2 | 0.303 | 92.64 | 16.48 |

In the standby testbench at ff_hot (`signoff sim signoff/doolatch.toml standby --corner ff_hot`) the sleep settled with VSSC at 566.7 mV and the macro drew 979.1 nA: array 335.6 nA, row decoder 98.1 nA, footer and clamp 31.5 nA, and the four slices 131.3, 125.7, 131.3 and 125.7 nA. The footer draws 8 nA more than with the first clamp, and the array about 20 nA less, because VSSC is 25 mV higher.

## Open

The lowest level, 413 mV at sf_cold, is 13 mV above the window, and the highest, 567 mV at ff_hot, is 33 mV below it. Mismatch was not simulated. By estimate the mirror XC2 and XC3 (10 and 15 um2 of gate) match to about 1 mV, and XS against the string diodes (1.5 um2 each) to about 2 mV sigma, which moves VSSC by a few millivolts, but the bottom margin at sf_cold is small enough that a mismatch run should confirm it.
