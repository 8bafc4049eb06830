Doolatch sleep entry testbench: the whole array on the footer and clamp, from awake into sleep

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.option method=gear reltol=1e-4 itl1=2000

* the array, its bitline devices and its stored pattern
.include benches/sleep_array.inc
.include benches/sleep_pattern.inc

.param vssc_guess=0.5

* supplies; the footer has its own branch
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VFOOTER vdda vfooter 0

* sleep_n from the sequencer: the settled sleep of the operating point, the wake at 2 ns, and
* the sleep entry at 200 us, once the clamp's inner node has discharged
VSTIM stim 0 pwl(0 0 2n 0 2.05n {vddd} 200u {vddd} 200.00005u 0)
XBSLEEP sleep_n stim vddd 0 sg13g2_buf_2

Xfooter sleep_n vssc vfooter 0 doolatch_footer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Steps of up to 5 us. The cold corners take up to 1 ms to charge the rail from the array's
* leakage, so every corner runs for 2 ms after the entry.
save v(sleep_n) v(vssc) v(xfooter.shifted)
tran 100n 2.2m 0 5u
wrdata sleep_entry.txt v(sleep_n) v(vssc) v(xfooter.shifted)
.endc
.end
