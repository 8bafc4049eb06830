rowdec check: every address, wordline timing, wrong-wordline peak, awake idle leakage
.include build/kit_stdcells.spice

.include benches/rowdec_fixture.inc

XDUT a0 a1 a2 a3 wlen sleep_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 doolatch_rowdec

.option method=gear reltol=1e-4
.save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(xdut.vdrv) i(VDD)

.control
set num_threads=1
* awake idle at address 0, from the operating point; the header is on while SLEEP_N is high
op
let leakage_na = -i(VDD) * 1e9
let vdrv_standby_mv = v(xdut.vdrv) * 1e3
print leakage_na vdrv_standby_mv

tran 2p 64n

* worst over the 16 accesses
let rise_delay = 0
let fall_delay = 0
let rise_time = 0
let fall_time = 0
let wrong_peak = 0
let reached = 0
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
let k = 0
while k lt 16
  if k % 2 eq 0
    let r = k / 2
  else
    let r = 15 - (k - 1) / 2
  end
  let n = k + 1
  let t_start = k * 4e-9
  let t_end = t_start + 4e-9
  meas tran d_rise trig v(wlen) val=$&half rise=$&n targ v(wl$&r) val=$&half rise=1
  meas tran d_fall trig v(wlen) val=$&half fall=$&n targ v(wl$&r) val=$&half fall=1
  meas tran t_rise trig v(wl$&r) val=$&low rise=1 targ v(wl$&r) val=$&high rise=1
  meas tran t_fall trig v(wl$&r) val=$&high fall=1 targ v(wl$&r) val=$&low fall=1
  meas tran peak max v(wl$&r) from=$&t_start to=$&t_end
  let rise_delay = max(rise_delay, d_rise)
  let fall_delay = max(fall_delay, d_fall)
  let rise_time = max(rise_time, t_rise)
  let fall_time = max(fall_time, t_fall)
  if peak gt high
    let reached = reached + 1
  end
  let k = k + 1
end

* peak of every wordline outside its own access
let r = 0
while r lt 16
  if r lt 8
    let own = 2 * r
  else
    let own = 31 - 2 * r
  end
  let t_start = own * 4e-9
  let t_end = t_start + 4e-9
  if own gt 0
    meas tran before max v(wl$&r) from=0 to=$&t_start
    let wrong_peak = max(wrong_peak, before)
  end
  if own lt 15
    meas tran after max v(wl$&r) from=$&t_end to=64n
    let wrong_peak = max(wrong_peak, after)
  end
  let r = r + 1
end
meas tran vdrv_min min v(xdut.vdrv) from=1n to=64n

* supply energy of one access, address change included (15 to 1)
meas tran charge integ i(VDD) from=8n to=12n
let access_pj = -charge * supply * 1e12

echo "rows_selected = $&reached"
let wl_rise_delay_ps = rise_delay * 1e12
let wl_fall_delay_ps = fall_delay * 1e12
let wl_rise_ps = rise_time * 1e12
let wl_fall_ps = fall_time * 1e12
let wrong_wl_peak_mv = wrong_peak * 1e3
let vdrv_min_mv = vdrv_min * 1e3
print wl_rise_delay_ps wl_fall_delay_ps wl_rise_ps wl_fall_ps wrong_wl_peak_mv vdrv_min_mv access_pj
.endc
.end
