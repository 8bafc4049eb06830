Doolatch hold noise margin testbench: one cell open loop in sleep, load sources at the top of the clamp window, bitlines at their floating level

* The clamp holds VSSC between 0.4 and 0.6 V (rows sleep_clamp_low and sleep_clamp_high),
* and the hold margin falls as VSSC rises, so the margin is taken at 0.6 V. Solving the
* whole array in sleep at every sweep point took 15 s a sample and failed to converge in
* some samples (note "Operating point of the sleeping array at ss_cold").
.param clamp_top=0.6
.csparam window_top={clamp_top}
.csparam supply={vdd}
.option method=gear reltol=1e-4

* Open loop of one cell in sleep: wordline off, column supply at VDDA, bitlines set from the column.
* It comes first, so that its mismatch draws are those of the testbench without the column.
XQ q in 0 blq vdda hold 0 doolatch_halfcell
XQB qb in 0 blqb vdda hold 0 doolatch_halfcell
VVDDA vdda 0 {vdd}
VHOLD hold 0 {clamp_top}
VIN in 0 0
VBLQ blq 0 0
VBLQB blqb 0 0

* In sleep the bitlines float. Their levels are found first, from a sleeping column of this
* corner and sample: cell 0 holds Q = 1 and the other 15 hold Q = 0, so its 1 side floats lowest
* and its 0 side highest, which gives the access devices of the cell under test their largest
* pull on both nodes. A transient of the column had not settled after 40 us at tt and at the cold
* corners, so each bitline is swept instead and floats where its net current is zero.
.subckt bitline_sleep BL VDD VSS
* off equaliser clamp, and the junctions and overlaps of the off pass gates, far side left out
XCL BL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG BL VSS BL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPP BL VDD BL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends

XC0 q0 qb0 0 colbl vdda hold 0 doolatch_halfcell
XCB0 qb0 q0 0 colblb vdda hold 0 doolatch_halfcell
XC1 q1 qb1 0 colbl vdda hold 0 doolatch_halfcell
XCB1 qb1 q1 0 colblb vdda hold 0 doolatch_halfcell
XC2 q2 qb2 0 colbl vdda hold 0 doolatch_halfcell
XCB2 qb2 q2 0 colblb vdda hold 0 doolatch_halfcell
XC3 q3 qb3 0 colbl vdda hold 0 doolatch_halfcell
XCB3 qb3 q3 0 colblb vdda hold 0 doolatch_halfcell
XC4 q4 qb4 0 colbl vdda hold 0 doolatch_halfcell
XCB4 qb4 q4 0 colblb vdda hold 0 doolatch_halfcell
XC5 q5 qb5 0 colbl vdda hold 0 doolatch_halfcell
XCB5 qb5 q5 0 colblb vdda hold 0 doolatch_halfcell
XC6 q6 qb6 0 colbl vdda hold 0 doolatch_halfcell
XCB6 qb6 q6 0 colblb vdda hold 0 doolatch_halfcell
XC7 q7 qb7 0 colbl vdda hold 0 doolatch_halfcell
XCB7 qb7 q7 0 colblb vdda hold 0 doolatch_halfcell
XC8 q8 qb8 0 colbl vdda hold 0 doolatch_halfcell
XCB8 qb8 q8 0 colblb vdda hold 0 doolatch_halfcell
XC9 q9 qb9 0 colbl vdda hold 0 doolatch_halfcell
XCB9 qb9 q9 0 colblb vdda hold 0 doolatch_halfcell
XC10 q10 qb10 0 colbl vdda hold 0 doolatch_halfcell
XCB10 qb10 q10 0 colblb vdda hold 0 doolatch_halfcell
XC11 q11 qb11 0 colbl vdda hold 0 doolatch_halfcell
XCB11 qb11 q11 0 colblb vdda hold 0 doolatch_halfcell
XC12 q12 qb12 0 colbl vdda hold 0 doolatch_halfcell
XCB12 qb12 q12 0 colblb vdda hold 0 doolatch_halfcell
XC13 q13 qb13 0 colbl vdda hold 0 doolatch_halfcell
XCB13 qb13 q13 0 colblb vdda hold 0 doolatch_halfcell
XC14 q14 qb14 0 colbl vdda hold 0 doolatch_halfcell
XCB14 qb14 q14 0 colblb vdda hold 0 doolatch_halfcell
XC15 q15 qb15 0 colbl vdda hold 0 doolatch_halfcell
XCB15 qb15 q15 0 colblb vdda hold 0 doolatch_halfcell
XSLBL colbl vdda 0 bitline_sleep
XSLBLB colblb vdda 0 bitline_sleep
* both bitlines held at the swept level, each through its own current probe
VFLOAT float 0 0
VCOLBL colbl float 0
VCOLBLB colblb float 0
.nodeset v(q0)={vdd} v(qb0)={clamp_top}
.nodeset v(q1)={clamp_top} v(qb1)={vdd} v(q2)={clamp_top} v(qb2)={vdd} v(q3)={clamp_top} v(qb3)={vdd}
.nodeset v(q4)={clamp_top} v(qb4)={vdd} v(q5)={clamp_top} v(qb5)={vdd} v(q6)={clamp_top} v(qb6)={vdd}
.nodeset v(q7)={clamp_top} v(qb7)={vdd} v(q8)={clamp_top} v(qb8)={vdd} v(q9)={clamp_top} v(qb9)={vdd}
.nodeset v(q10)={clamp_top} v(qb10)={vdd} v(q11)={clamp_top} v(qb11)={vdd} v(q12)={clamp_top} v(qb12)={vdd}
.nodeset v(q13)={clamp_top} v(qb13)={vdd} v(q14)={clamp_top} v(qb14)={vdd} v(q15)={clamp_top} v(qb15)={vdd}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Floating levels: the probe current runs from the line into the sweep source, positive while
* the cells lift the line and negative once the slice's devices take more. A line whose current
* stays positive up to the top of the window is taken at the top. That happens at the cold
* corners, where the leakage is no larger than the solver's conductance floor.
save v(float) i(vcolbl) i(vcolblb) v(q0) v(qb0)
dc vfloat 0 $&window_top 2m
wrdata hold_float.txt i(vcolbl) i(vcolblb) v(q0) v(qb0)
let level = v(float)
let one_current = i(vcolbl)
let zero_current = i(vcolblb)
let one_side = window_top
let zero_side = window_top
let one_found = 0
let zero_found = 0
let index = 1
while index < length(level)
  if one_found = 0
    if one_current[index] le 0
      let one_side = level[index - 1] + 2m * one_current[index - 1] / (one_current[index - 1] - one_current[index])
      let one_found = 1
    end
  end
  if zero_found = 0
    if zero_current[index] le 0
      let zero_side = level[index - 1] + 2m * zero_current[index - 1] / (zero_current[index - 1] - zero_current[index])
      let zero_found = 1
    end
  end
  let index = index + 1
end
set one_level = "$&one_side"
set zero_level = "$&zero_side"
set top = "$&supply"

* the Q-high state at its floating levels, then the Q-low state with them swapped
alter vblq dc = $one_level
alter vblqb dc = $zero_level
save v(q) v(qb) v(hold) v(blq) v(blqb)
dc vin 0 $top 2m
wrdata hold_snm.txt v(q) v(qb) v(hold) v(blq) v(blqb)
alter vblq dc = $zero_level
alter vblqb dc = $one_level
dc vin 0 $top 2m
wrdata hold_snm_swapped.txt v(q) v(qb) v(hold) v(blq) v(blqb)
.endc

.end
