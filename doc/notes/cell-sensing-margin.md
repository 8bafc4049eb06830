# Read margin with the bitline at the sense input

## Finding

The snm testbench also reports snm_sensing_mv, the read noise margin with the bitline of the 0 node at the sense input voltage (the parameter `vsense`, 100 mV for now). Because the NMOS load is weak, the 0 node follows that bitline almost fully (85 mV of 100 mV at tt), and the margin falls by 60 to 80 mV against grounded bitlines.

The first choice of sizes (access 0.2/1.3 um, driver 0.55/0.22 um, load 0.15/4 um) gave a worst sample of 116.7 mV at ss_cold, below the 120 mV that the specification asks of the grounded case. That run was `sizing/cell_sweep.py --stage chosen` with those sizes in CHOSEN, and its table has since been overwritten.

## Fix

The driver was widened to 0.6 um, which raises both margins, and the load lengthened to 6 um, which brings the write trip back to where it was. At sf_cold the worst write trip is 364.5 mV against 363.8 mV before. The committed cell gives these values in the snm testbench under `signoff sim`, 30 samples at each corner with seeds 1 to 30.

| Corner | snm_mv, worst | snm_sensing_mv, worst |
|---|---|---|
| tt | 254.9 | 193.6 |
| ss_cold | 211.3 | 131.1 |
| ff_hot | 276.5 | 229.0 |
| sf_cold | 237.8 | 167.9 |
| fs_hot | 207.2 | 142.0 |

## Open case

Process fs at 1.08 V and -40 C is neither a locked corner nor one of the planned crossings, but the specification's ranges allow it. There the same testbench (`signoff sim` at fs_hot with `--at temp=-40`) gives 168.1 to 188.7 mV for snm_mv, which meets the row, and 91.8 to 113.9 mV for snm_sensing_mv, which does not reach 120 mV. Cold raises the PMOS threshold, so the half-cell switches at a lower input voltage.

A wider driver was tried with the sweep script's functions (30 samples, seed 1). At 0.7/0.22 um the worst snm_sensing_mv at fs and -40 C rises from 90.5 to 118.6 mV, still short of 120 mV, while the worst write trip rises from 579.8 to 628.1 mV at ff_hot and from 364.5 to 397.0 mV at sf_cold. The driver therefore stays at 0.6 um until the sense amplifier's real input voltage is known.
