sequencer check: one read and one write, sleep, wake-up and one read through the synthesised netlist
.include build/doolatch_sequencer.spice

* CLK rises at 0.5 ns and every 1 ns after. RST_N is released at 2.2 ns, so
* BUSY falls after the edge at 4.5 ns. The read (row 9, select 2) is accepted
* at 5.5 ns and the write (row 5, select 1, data 1010) at 9.5 ns, whose BUSY
* falls after the edge at 13.5 ns and whose column closes at 14.5 ns. SLEEP is
* high from 15 to 17 ns, so the edge at 15.5 ns enters sleep and the edge at
* 17.5 ns wakes. The request at 16.5 ns (row 15, select 0, data 0101) falls in
* sleep and is ignored. BUSY falls after the edge at 19.5 ns, and the read at
* 20.5 ns (row 3, select 3) captures data 0101.
* Inputs come through kit buffers with 50 ps edges.
.param edge=50p
.csparam supply={vddd}

VDDD vddd 0 {vddd}
VDD vdd 0 {vdd}

VCLK clk_in 0 pulse(0 {vddd} 0.5n {edge} {edge} {0.5n-edge} 1n)
VRST rst_in 0 pwl(0 0 2.2n 0 2.25n {vddd})
VCEN cen_in 0 pwl(0 0 5n 0 5.05n {vddd} 6n {vddd} 6.05n 0 9n 0 9.05n {vddd} 10n {vddd} 10.05n 0
+ 16n 0 16.05n {vddd} 17n {vddd} 17.05n 0 20n 0 20.05n {vddd} 21n {vddd} 21.05n 0)
VWEN wen_in 0 pwl(0 0 9n 0 9.05n {vddd} 20n {vddd} 20.05n 0)
VSLEEP sleep_in 0 pwl(0 0 15n 0 15.05n {vddd} 17n {vddd} 17.05n 0)
VA0 a0_in 0 pwl(0 0 9n 0 9.05n {vddd} 16n {vddd} 16.05n 0 20n 0 20.05n {vddd})
VA1 a1_in 0 pwl(0 0 5n 0 5.05n {vddd} 9n {vddd} 9.05n 0 20n 0 20.05n {vddd})
VA2 a2_in 0 pwl(0 0 5n 0 5.05n {vddd})
VA3 a3_in 0 pwl(0 0 16n 0 16.05n {vddd})
VA4 a4_in 0 pwl(0 0 9n 0 9.05n {vddd} 20n {vddd} 20.05n 0)
VA5 a5_in 0 pwl(0 0 5n 0 5.05n {vddd} 9n {vddd} 9.05n 0 16n 0 16.05n {vddd} 20n {vddd} 20.05n 0)
VD0 d0_in 0 pwl(0 0 16n 0 16.05n {vddd})
VD1 d1_in 0 pwl(0 0 9n 0 9.05n {vddd} 16n {vddd} 16.05n 0)
VD2 d2_in 0 pwl(0 0 16n 0 16.05n {vddd})
VD3 d3_in 0 pwl(0 0 9n 0 9.05n {vddd} 16n {vddd} 16.05n 0)

XBCLK clk clk_in vddd 0 sg13g2_buf_2
XBRST rst_n rst_in vddd 0 sg13g2_buf_2
XBCEN cen cen_in vddd 0 sg13g2_buf_2
XBWEN wen wen_in vddd 0 sg13g2_buf_2
XBSLEEP sleep sleep_in vddd 0 sg13g2_buf_2
XBA0 a0 a0_in vddd 0 sg13g2_buf_2
XBA1 a1 a1_in vddd 0 sg13g2_buf_2
XBA2 a2 a2_in vddd 0 sg13g2_buf_2
XBA3 a3 a3_in vddd 0 sg13g2_buf_2
XBA4 a4 a4_in vddd 0 sg13g2_buf_2
XBA5 a5 a5_in vddd 0 sg13g2_buf_2
XBD0 d0 d0_in vddd 0 sg13g2_buf_2
XBD1 d1 d1_in vddd 0 sg13g2_buf_2
XBD2 d2 d2_in vddd 0 sg13g2_buf_2
XBD3 d3 d3_in vddd 0 sg13g2_buf_2

XDUT clk rst_n cen wen sleep a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 busy row0 row1 row2 row3 wlen
+ eq0 eq1 eq2 eq3 csel0 csel1 csel2 csel3 we wa sae sleep_n data0 data1 data2 data3 vddd 0 doolatch_sequencer

* loads: the row decoder on ROW and WLEN, one kit inverter standing in for
* each other block's input buffer
XROWDEC row0 row1 row2 row3 wlen sleep_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 doolatch_rowdec
XLEQ0 eq0_b eq0 vdd 0 sg13g2_inv_2
XLEQ1 eq1_b eq1 vdd 0 sg13g2_inv_2
XLEQ2 eq2_b eq2 vdd 0 sg13g2_inv_2
XLEQ3 eq3_b eq3 vdd 0 sg13g2_inv_2
XLCS0 csel0_b csel0 vdd 0 sg13g2_inv_2
XLCS1 csel1_b csel1 vdd 0 sg13g2_inv_2
XLCS2 csel2_b csel2 vdd 0 sg13g2_inv_2
XLCS3 csel3_b csel3 vdd 0 sg13g2_inv_2
XLWE we_b we vdd 0 sg13g2_inv_2
XLWA wa_b wa vdd 0 sg13g2_inv_2
XLSAE sae_b sae vdd 0 sg13g2_inv_2
XLSLP sleep_n_b sleep_n vdd 0 sg13g2_inv_2
XLD0 data0_b data0 vdd 0 sg13g2_inv_2
XLD1 data1_b data1 vdd 0 sg13g2_inv_2
XLD2 data2_b data2 vdd 0 sg13g2_inv_2
XLD3 data3_b data3 vdd 0 sg13g2_inv_2
XLBUSY busy_b busy vddd 0 sg13g2_inv_2
CWL0 wl0 0 60f
CWL3 wl3 0 60f
CWL5 wl5 0 60f
CWL9 wl9 0 60f

* KLU: the default solver took over 20 CPU minutes for the first 9 ns at ss_cold
.option method=gear reltol=1e-4 klu
.save v(clk) v(busy) v(wlen) v(sae) v(we) v(wa) v(sleep_n) v(eq0) v(eq1) v(eq2) v(eq3) v(csel0) v(csel1) v(csel2) v(csel3)
+ v(row0) v(row1) v(row2) v(row3) v(data0) v(data1) v(data2) v(data3) v(wl5) v(wl9)

.control
set num_threads=1
tran 10p 25n
let half = supply / 2

* levels 0.9 ns after each of the 24 edges, against the phase table
compose expect_busy values 1 1 1 1 0 1 1 1 0 1 1 1 1 0 0 1 1 1 1 0 1 1 1 0
compose expect_wlen values 0 0 0 0 0 0 1 1 0 0 1 1 1 0 0 0 0 0 0 0 0 1 1 0
compose expect_sae values 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0
compose expect_we values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0
compose expect_wa values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_sleep_n values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1
compose expect_eq0 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1
compose expect_eq1 values 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 0 0 1 1 1 1 1 1 1
compose expect_eq2 values 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1
compose expect_eq3 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 1
compose expect_csel0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_csel1 values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0
compose expect_csel2 values 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_csel3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0
compose expect_row0 values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect_row1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose expect_row2 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0
compose expect_row3 values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_data0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose expect_data1 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0
compose expect_data2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
compose expect_data3 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0

* a level that differs from the table is a mismatch, and a crossing of half
* the supply after 1 ns that the table does not explain is a glitch
let late = time gt 1e-9
let output_errors = 0
let glitches = 0
foreach signal busy wlen sae we wa sleep_n eq0 eq1 eq2 eq3 csel0 csel1 csel2 csel3 row0 row1 row2 row3 data0 data1 data2 data3
  let expected = expect_$signal
  let n = 0
  let changes = 0
  while n lt 24
    let t_sample = n * 1e-9 + 1.4e-9
    meas tran level find v($signal) at=$&t_sample
    let got = level gt half
    if got ne expected[n]
      echo "mismatch: $signal at $&t_sample s"
      let output_errors = output_errors + 1
    end
    if n gt 0
      let changes = changes + abs(expected[n] - expected[n - 1])
    end
    let n = n + 1
  end
  let above = v($signal) gt half
  let points = length(above)
  let steps = abs(above[1,points - 1] - above[0,points - 2]) * late[1,points - 1]
  let crossings = mean(steps) * length(steps)
  if abs(crossings - changes) gt 0.5
    echo "glitch: $signal crosses half the supply $&crossings times, want $&changes"
    let glitches = glitches + 1
  end
end

* clock to output, 50 % to 50 %, at the edges of the first read (6.5 to 8.5 ns), the write (10.5 to 14.5 ns),
* sleep entry (15.5 ns), wake (17.5 and 19.5 ns); the write's column is released at 11.5 ns
meas tran read_wlen_rise trig v(clk) val=$&half rise=1 td=6.4n targ v(wlen) val=$&half rise=1 td=6.4n
meas tran read_eq_fall trig v(clk) val=$&half rise=1 td=6.4n targ v(eq2) val=$&half fall=1 td=6.4n
meas tran read_csel_rise trig v(clk) val=$&half rise=1 td=6.4n targ v(csel2) val=$&half rise=1 td=6.4n
meas tran read_sae_rise trig v(clk) val=$&half rise=1 td=7.4n targ v(sae) val=$&half rise=1 td=7.4n
meas tran read_wlen_fall trig v(clk) val=$&half rise=1 td=8.4n targ v(wlen) val=$&half fall=1 td=8.4n
meas tran read_sae_fall trig v(clk) val=$&half rise=1 td=8.4n targ v(sae) val=$&half fall=1 td=8.4n
meas tran read_eq_rise trig v(clk) val=$&half rise=1 td=8.4n targ v(eq2) val=$&half rise=1 td=8.4n
meas tran read_csel_fall trig v(clk) val=$&half rise=1 td=8.4n targ v(csel2) val=$&half fall=1 td=8.4n
meas tran write_wlen_rise trig v(clk) val=$&half rise=1 td=10.4n targ v(wlen) val=$&half rise=1 td=10.4n
meas tran write_eq_fall trig v(clk) val=$&half rise=1 td=11.4n targ v(eq1) val=$&half fall=1 td=11.4n
meas tran write_csel_rise trig v(clk) val=$&half rise=1 td=10.4n targ v(csel1) val=$&half rise=1 td=10.4n
meas tran write_we_rise trig v(clk) val=$&half rise=1 td=11.4n targ v(we) val=$&half rise=1 td=11.4n
meas tran write_wa_rise trig v(clk) val=$&half rise=1 td=10.4n targ v(wa) val=$&half rise=1 td=10.4n
meas tran write_wa_fall trig v(clk) val=$&half rise=1 td=12.4n targ v(wa) val=$&half fall=1 td=12.4n
meas tran write_wlen_fall trig v(clk) val=$&half rise=1 td=13.4n targ v(wlen) val=$&half fall=1 td=13.4n
meas tran write_we_fall trig v(clk) val=$&half rise=1 td=14.4n targ v(we) val=$&half fall=1 td=14.4n
meas tran write_eq_rise trig v(clk) val=$&half rise=1 td=14.4n targ v(eq1) val=$&half rise=1 td=14.4n
meas tran write_csel_fall trig v(clk) val=$&half rise=1 td=14.4n targ v(csel1) val=$&half fall=1 td=14.4n
meas tran sleep_n_fall trig v(clk) val=$&half rise=1 td=15.4n targ v(sleep_n) val=$&half fall=1 td=15.4n
meas tran sleep_eq_fall trig v(clk) val=$&half rise=1 td=15.4n targ v(eq0) val=$&half fall=1 td=15.4n
meas tran sleep_busy_rise trig v(clk) val=$&half rise=1 td=15.4n targ v(busy) val=$&half rise=1 td=15.4n
meas tran sleep_n_rise trig v(clk) val=$&half rise=1 td=17.4n targ v(sleep_n) val=$&half rise=1 td=17.4n
meas tran wake_eq_rise trig v(clk) val=$&half rise=1 td=17.4n targ v(eq0) val=$&half rise=1 td=17.4n
meas tran wake_busy_fall trig v(clk) val=$&half rise=1 td=19.4n targ v(busy) val=$&half fall=1 td=19.4n
meas tran busy_rise trig v(clk) val=$&half rise=1 td=5.4n targ v(busy) val=$&half rise=1 td=5.4n
meas tran busy_fall trig v(clk) val=$&half rise=1 td=8.4n targ v(busy) val=$&half fall=1 td=8.4n
meas tran read_row trig v(clk) val=$&half rise=1 td=5.4n targ v(row3) val=$&half rise=1 td=5.4n
meas tran write_row trig v(clk) val=$&half rise=1 td=9.4n targ v(row3) val=$&half fall=1 td=9.4n
meas tran write_data trig v(clk) val=$&half rise=1 td=9.4n targ v(data3) val=$&half rise=1 td=9.4n

* through the row decoder: edge 1 to the wordline, and the wordline's lead on SAE
meas tran read_wl_rise trig v(clk) val=$&half rise=1 td=6.4n targ v(wl9) val=$&half rise=1 td=6.4n
meas tran write_wl_rise trig v(clk) val=$&half rise=1 td=10.4n targ v(wl5) val=$&half rise=1 td=10.4n
meas tran wl_before_sae trig v(wl9) val=$&half rise=1 td=6.4n targ v(sae) val=$&half rise=1 td=6.4n

let clk_wlen_ps = max(max(read_wlen_rise, read_wlen_fall), max(write_wlen_rise, write_wlen_fall)) * 1e12
let clk_sae_ps = max(read_sae_rise, read_sae_fall) * 1e12
let clk_eq_ps = max(max(max(read_eq_fall, read_eq_rise), max(write_eq_fall, write_eq_rise)), max(sleep_eq_fall, wake_eq_rise)) * 1e12
let clk_csel_ps = max(max(read_csel_rise, read_csel_fall), max(write_csel_rise, write_csel_fall)) * 1e12
let clk_we_ps = max(write_we_rise, write_we_fall) * 1e12
let clk_wa_ps = max(write_wa_rise, write_wa_fall) * 1e12
let clk_sleep_n_ps = max(sleep_n_fall, sleep_n_rise) * 1e12
let clk_busy_ps = max(max(busy_rise, busy_fall), max(sleep_busy_rise, wake_busy_fall)) * 1e12
let clk_row_ps = max(read_row, write_row) * 1e12
let clk_data_ps = write_data * 1e12
let clk_wl_ps = max(read_wl_rise, write_wl_rise) * 1e12
let wl_before_sae_ps = wl_before_sae * 1e12
print output_errors glitches clk_wl_ps wl_before_sae_ps clk_wlen_ps clk_sae_ps clk_eq_ps clk_csel_ps clk_we_ps clk_wa_ps clk_sleep_n_ps clk_busy_ps clk_row_ps clk_data_ps
.endc
.end
