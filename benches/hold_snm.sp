Doolatch hold noise margin testbench: one cell open loop in sleep, load sources at the top of the clamp window

* The clamp holds VSSC between 0.4 and 0.6 V (rows sleep_clamp_low and sleep_clamp_high),
* and the hold margin falls as VSSC rises, so the margin is taken at 0.6 V. Solving the
* whole array in sleep at every sweep point took 15 s a sample and failed to converge in
* some samples (note "Operating point of the sleeping array at ss_cold").
.param clamp_top=0.6
.option method=gear reltol=1e-4

* open loop of one cell in sleep: wordline off, bitlines at ground, column supply at VDDA
XQ q in 0 blq vdda hold 0 doolatch_halfcell
XQB qb in 0 blqb vdda hold 0 doolatch_halfcell
VVDDA vdda 0 {vdd}
VHOLD hold 0 {clamp_top}
VIN in 0 0
VBLQ blq 0 0
VBLQB blqb 0 0

.dc vin 0 {vdd} 2m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(qb) v(hold)
run
wrdata hold_snm.txt v(q) v(qb) v(hold)
.endc

.end
