doolatch read static noise margin
.param vsense=0.1

* open loop: each half drives its own output from the common input
XQ q in wl blq vdd 0 0 doolatch_halfcell
XQB qb in wl blqb vdd 0 0 doolatch_halfcell

VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VIN in 0 0
VBLQ blq 0 0
VBLQB blqb 0 0
VSENSE sense 0 {vsense}

.dc vin 0 {vdd} 2m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save q qb sense

* both bitlines at ground
run
wrdata snm_ground.txt v(q) v(qb)

* bitline of the 0 node at the sense input, for Q high and then for Q low;
* the level is read again after each run, because a vector belongs to the run that made it
let level = v(sense)[0]
alter vblqb dc = level
run
wrdata snm_sense_q_high.txt v(q) v(qb)
let level = v(sense)[0]
alter vblqb dc = 0
alter vblq dc = level
run
wrdata snm_sense_q_low.txt v(q) v(qb)
.endc

.end
