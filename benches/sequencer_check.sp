sequencer check: one read and one write through the synthesised netlist
.include build/doolatch_sequencer.spice

* CLK rises at 0.5 ns and every 1 ns after. RST_N is released at 2.2 ns, so
* BUSY falls after the edge at 4.5 ns. The read (row 9, select 2) is accepted
* at 5.5 ns and the write (row 5, select 1, data 1010) at 9.5 ns.
* Inputs come through kit buffers with 50 ps edges.
.param edge=50p
.csparam supply={vddd}

VDDD vddd 0 {vddd}
VDD vdd 0 {vdd}

VCLK clk_in 0 pulse(0 {vddd} 0.5n {edge} {edge} {0.5n-edge} 1n)
VRST rst_in 0 pwl(0 0 2.2n 0 2.25n {vddd})
VCEN cen_in 0 pwl(0 0 5n 0 5.05n {vddd} 6n {vddd} 6.05n 0 9n 0 9.05n {vddd} 10n {vddd} 10.05n 0)
VWEN wen_in 0 pwl(0 0 9n 0 9.05n {vddd})
VA0 a0_in 0 pwl(0 0 9n 0 9.05n {vddd})
VA1 a1_in 0 pwl(0 0 5n 0 5.05n {vddd} 9n {vddd} 9.05n 0)
VA2 a2_in 0 pwl(0 0 5n 0 5.05n {vddd})
VA3 a3_in 0 0
VA4 a4_in 0 pwl(0 0 9n 0 9.05n {vddd})
VA5 a5_in 0 pwl(0 0 5n 0 5.05n {vddd} 9n {vddd} 9.05n 0)
VD0 d0_in 0 0
VD1 d1_in 0 pwl(0 0 9n 0 9.05n {vddd})
VD2 d2_in 0 0
VD3 d3_in 0 pwl(0 0 9n 0 9.05n {vddd})

XBCLK clk clk_in vddd 0 sg13g2_buf_2
XBRST rst_n rst_in vddd 0 sg13g2_buf_2
XBCEN cen cen_in vddd 0 sg13g2_buf_2
XBWEN wen wen_in vddd 0 sg13g2_buf_2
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

XDUT clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 busy row0 row1 row2 row3 wlen
+ eq0 eq1 eq2 eq3 csel0 csel1 csel2 csel3 we sae data0 data1 data2 data3 vddd 0 doolatch_sequencer

* loads: the row decoder on ROW and WLEN, one kit inverter standing in for
* each other block's input buffer
XROWDEC row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 doolatch_rowdec
XLEQ0 eq0_b eq0 vdd 0 sg13g2_inv_2
XLEQ1 eq1_b eq1 vdd 0 sg13g2_inv_2
XLEQ2 eq2_b eq2 vdd 0 sg13g2_inv_2
XLEQ3 eq3_b eq3 vdd 0 sg13g2_inv_2
XLCS0 csel0_b csel0 vdd 0 sg13g2_inv_2
XLCS1 csel1_b csel1 vdd 0 sg13g2_inv_2
XLCS2 csel2_b csel2 vdd 0 sg13g2_inv_2
XLCS3 csel3_b csel3 vdd 0 sg13g2_inv_2
XLWE we_b we vdd 0 sg13g2_inv_2
XLSAE sae_b sae vdd 0 sg13g2_inv_2
XLD0 data0_b data0 vdd 0 sg13g2_inv_2
XLD1 data1_b data1 vdd 0 sg13g2_inv_2
XLD2 data2_b data2 vdd 0 sg13g2_inv_2
XLD3 data3_b data3 vdd 0 sg13g2_inv_2
XLBUSY busy_b busy vddd 0 sg13g2_inv_2
CWL0 wl0 0 60f
CWL5 wl5 0 60f
CWL9 wl9 0 60f

.option method=gear reltol=1e-4
.save v(clk) v(busy) v(wlen) v(sae) v(we) v(eq0) v(eq1) v(eq2) v(eq3) v(csel0) v(csel1) v(csel2) v(csel3)
+ v(row0) v(row1) v(row2) v(row3) v(data0) v(data1) v(data2) v(data3) v(wl5) v(wl9)

.control
set num_threads=1
tran 10p 17n
let half = supply / 2

* levels 0.9 ns after each of the 16 edges, against the phase table
compose expect_busy values 1 1 1 1 0 1 1 1 0 1 1 1 1 1 0 0
compose expect_wlen values 0 0 0 0 0 0 1 1 0 0 1 1 1 0 0 0
compose expect_sae values 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0
compose expect_we values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0
compose expect_eq0 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect_eq1 values 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1
compose expect_eq2 values 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1
compose expect_eq3 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose expect_csel0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_csel1 values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0
compose expect_csel2 values 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0
compose expect_csel3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_row0 values 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1
compose expect_row1 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_row2 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose expect_row3 values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0
compose expect_data0 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_data1 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose expect_data2 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expect_data3 values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1

let output_errors = 0
foreach signal busy wlen sae we eq0 eq1 eq2 eq3 csel0 csel1 csel2 csel3 row0 row1 row2 row3 data0 data1 data2 data3
  let expected = expect_$signal
  let n = 0
  while n lt 16
    let t_sample = n * 1e-9 + 1.4e-9
    meas tran level find v($signal) at=$&t_sample
    let got = level gt half
    if got ne expected[n]
      echo "mismatch: $signal at $&t_sample s"
      let output_errors = output_errors + 1
    end
    let n = n + 1
  end
end

* clock to output, 50 % to 50 %, at the edges of the read (6.5 to 8.5 ns) and the write (10.5 to 14.5 ns)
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
meas tran write_csel_rise trig v(clk) val=$&half rise=1 td=11.4n targ v(csel1) val=$&half rise=1 td=11.4n
meas tran write_we_rise trig v(clk) val=$&half rise=1 td=11.4n targ v(we) val=$&half rise=1 td=11.4n
meas tran write_wlen_fall trig v(clk) val=$&half rise=1 td=13.4n targ v(wlen) val=$&half fall=1 td=13.4n
meas tran write_we_fall trig v(clk) val=$&half rise=1 td=14.4n targ v(we) val=$&half fall=1 td=14.4n
meas tran write_eq_rise trig v(clk) val=$&half rise=1 td=14.4n targ v(eq1) val=$&half rise=1 td=14.4n
meas tran write_csel_fall trig v(clk) val=$&half rise=1 td=14.4n targ v(csel1) val=$&half fall=1 td=14.4n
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
let clk_eq_ps = max(max(read_eq_fall, read_eq_rise), max(write_eq_fall, write_eq_rise)) * 1e12
let clk_csel_ps = max(max(read_csel_rise, read_csel_fall), max(write_csel_rise, write_csel_fall)) * 1e12
let clk_we_ps = max(write_we_rise, write_we_fall) * 1e12
let clk_busy_ps = max(busy_rise, busy_fall) * 1e12
let clk_row_ps = max(read_row, write_row) * 1e12
let clk_data_ps = write_data * 1e12
let clk_wl_ps = max(read_wl_rise, write_wl_rise) * 1e12
let wl_before_sae_ps = wl_before_sae * 1e12
print output_errors clk_wl_ps wl_before_sae_ps clk_wlen_ps clk_sae_ps clk_eq_ps clk_csel_ps clk_we_ps clk_busy_ps clk_row_ps clk_data_ps
.endc
.end
