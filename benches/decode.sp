Doolatch row decoder testbench: every address in turn, each wordline must rise alone

* The decoder alone with its wordline loads; its schematic comes from the listed
* cells. An address counts when its own wordline passes 90% of the supply while
* every other wordline stays below 10% (doolatch.post.decode).
.include build/kit_stdcells.spice
.include benches/rowdec_fixture.inc
.option method=gear reltol=1e-3

XDUT a0 a1 a2 a3 wlen sleep_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 doolatch_rowdec

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(wlen) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 10p 64n 0 50p
wrdata decode.txt v(wlen) v(a0) v(a1) v(a2) v(a3)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
