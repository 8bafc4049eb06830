# Cost of the offset search

The offset search reads 32 copies of the extracted data path slice in one ngspice session, six binary steps over +-8 uA, each step one transient of 3 ns with SAE rising at 1 ns and Q sampled at 2.9 ns. With the settings used until now (gear at reltol 1e-3, `tran 10p 3n`, `alterparam` and `reset` before every step) a search took 296 to 318 CPU-s. Per step, the `reset` parsed the deck again for 7 to 8 CPU-s, and the transient took about 45 CPU-s, of which the operating point was 209 Newton iterations. The transient had 317 time points, set by the 10 ps print step that also caps the time step. In one transient of the chosen deck at ss_cold, model evaluation took 71 % of the analysis time and matrix factoring 16 %.

## Runs

Every run was a standalone search with the header and netlist of the CI run of readpath at that corner and sample, the same common current, 32 copies and 6 steps. CPU is user plus system time of the search (ngspice and Python), on 8 cores shared with other simulations, so a single figure can be off by several percent. The threshold change is the largest difference of any copy from the search at the settings used until now.

| Settings | Corner | Sample | CPU (s) | Largest change (uA) | Mean (uA) | Sigma (uA) |
|---|---|---|---|---|---|---|
| Until now | tt | 1 | 296 | | +0.1328 | 0.6583 |
| Until now | ss_cold | 1 | 304 | | -0.7969 | 0.9277 |
| Until now | ff_hot | 1 | 314 | | +0.2656 | 0.5783 |
| Until now | ss_cold | 2 | 318 | | -0.6953 | 0.8063 |
| Step cap 50 ps | ss_cold | 1 | 164 | 0.25 (6 copies) | -0.8125 | 0.9114 |
| Step cap 25 ps | ss_cold | 1 | 209 | 0.25 (1 copy) | -0.8047 | 0.9229 |
| Trapezoidal, reltol 2e-3 | ss_cold | 1 | 286 | 0 | -0.7969 | 0.9277 |
| Operating point once, sources altered without `reset` | ss_cold | 1 | 295 | 0 | -0.7969 | 0.9277 |
| Trapezoidal, reltol 2e-3, sources altered without `reset` | ss_cold | 1 | 294 | 0 | -0.7969 | 0.9277 |
| Chosen | tt | 1 | 227 | 0 | +0.1328 | 0.6583 |
| Chosen | ss_cold | 1 | 233 | 0 | -0.7969 | 0.9277 |
| Chosen | ff_hot | 1 | 256 | 0 | +0.2656 | 0.5783 |
| Chosen | ss_cold | 2 | 253 | 0 | -0.6953 | 0.8063 |
| Chosen and a 25 ps step cap | tt | 1 | 131 | 0.25 (2 copies) | +0.1484 | 0.6641 |
| Chosen and a 25 ps step cap | ss_cold | 1 | 133 | 0.25 (2 copies) | -0.8125 | 0.9047 |
| Chosen, KLU solver | ss_cold | 1 | 181 | 1.50 (1 copy) | -0.8438 | 0.8490 |
| Chosen, KLU solver | ss_cold | 2 | 184 | 1.75 (2 copies) | -0.6875 | 0.8107 |

The means and sigmas of the four searches at the settings used until now are those of the CI logs. The ff_hot and ss_cold sample 2 searches also measured Q at 15 earlier times, which took 12 to 13 CPU-s more than the usual measures, and the table gives their CPU less that.

The operating point was computed once with `op`, written with `wrnodev` and loaded as `.nodeset` lines by one `reset`. ngspice did not take the nodesets up after the `reset`, and every later operating point still took 208 iterations, so the gain in that row is only the removed `reset`. The option `noopiter`, which goes straight to gmin stepping, was measured on the operating point alone (ss_cold sample 1 deck): 108 iterations and 5.3 CPU-s against 209 and 8.6 CPU-s, with the same levels at the eight Q nodes printed. Saving only the Q nodes (`.save`) left a transient at 36.5 CPU-s against 36.4.

## Chosen settings

The transient now takes steps of at most 25 ps. The deck uses trapezoidal steps at reltol 2e-3 with `noopiter`. Each copy takes the common current from two sources and its differential current from a third source `ID{k}` between BLB0 and BL0, whose PWL level the search sets with `alter` before each transient. No `reset` is made, so the mismatch drawn when the deck was loaded is kept by construction. Every threshold of the four searches stayed the same, and a search took 18 to 23 % less CPU: 69 CPU-s at tt, 71 and 65 CPU-s at ss_cold and 58 CPU-s at ff_hot. The searches at tt and ss_cold sample 1 were run again with the final code, which differs only in how a garbled output level fails, and took 220 and 222 CPU-s with the same thresholds.

Half of the CPU was not reached within the limit of no threshold change. The thresholds lie on a grid of odd multiples of 0.125 uA, so two searches differ by 0 or by at least 0.25 uA, and a limit of 0.125 uA allows no decision to change. Every setting that changed the time steps changed some decisions at ss_cold. A step cap of 25 ps moved one copy by 0.25 uA in its last step (Q at 0.616 V at 2.9 ns, with 1.08 V supply), and the KLU solver moved copies by 1.5 uA or more. A 25 ps cap on top of the chosen settings took 131 and 133 CPU-s at tt and ss_cold sample 1, 44 % of the search until now, and moved two copies of 32 by one last step at each, the mean by +0.016 and -0.016 uA and the sigma by +0.9 and -2.5 %. That is within the search's own resolution, and the search now runs with the cap. The KLU solver was not taken, because it moved decisions by many steps.

## The sample time at ss_cold

Q cannot be sampled earlier. In the ss_cold sample 2 search, 41 of the 192 decisions read at 2.8 ns differed from those at 2.9 ns, and 72 were still moving in the last 0.1 ns. At ff_hot only one decision differed at 2.8 ns. The SR latch holds its operating-point state (Q high in most copies) until the sense amplifier sets it, so at ss_cold a slow decision towards 0 can be read as a 1. This may account for part of the negative mean at ss_cold (-0.70 and -0.80 uA, against +0.13 to +0.27 uA at tt and ff_hot). It was not looked into further.
