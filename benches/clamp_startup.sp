Doolatch sleep clamp start-up testbench: the footer's supply ramped from 0 under the whole array in sleep

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.option method=gear reltol=1e-4 itl1=2000

* the array in sleep, its bitline devices and its stored pattern
.include benches/sleep_array.inc
.include benches/sleep_pattern.inc
.param vssc_guess=0.5

* The footer's own branch ramps from 0 over 10 us in the transient and is at its full value in
* the operating point. The array is powered throughout, so its leakage has lifted VSSC when
* the string starts, and sleep_n is held low, so the footer stays off.
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VFOOTER vfooter 0 dc {vdd} pwl(0 0 10u {vdd})
XBSLEEP sleep_n 0 vddd 0 sg13g2_buf_2

Xfooter sleep_n vssc vfooter 0 doolatch_footer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the settled sleep, which the end of the ramp must reach
op
let vssc = v(vssc)
let mirror = v(xfooter.mirror)
let r1 = v(xfooter.r1)
let shifted = v(xfooter.shifted)
setplot new
let point = vector(1)
let vssc = op1.vssc
let mirror = op1.mirror
let r1 = op1.r1
let shifted = op1.shifted
setscale point
wrdata clamp_startup_op.txt vssc mirror r1 shifted

* at most 3 ms in steps of up to 10 us; the string's nodes charge on 15 pA at ss_cold
save v(vfooter) v(vssc) v(xfooter.mirror) v(xfooter.r1) v(xfooter.shifted)
tran 100n 3m 0 10u
wrdata clamp_startup.txt v(vfooter) v(vssc) v(xfooter.mirror) v(xfooter.r1) v(xfooter.shifted)
.endc
.end
