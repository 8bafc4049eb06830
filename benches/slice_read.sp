Doolatch slice read check: one column of 16 cells, one data path slice, write 1 and 0 then read 1, 0, 1

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.option method=gear reltol=1e-4

* supplies
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* sequencer phases, 1 ns clock, 50 ps edges
VEQ0 seq_eq0 0 pwl(0 {vddd} 4n {vddd} 4.05n 0 7n 0 7.05n {vddd} 10n {vddd} 10.05n 0 13n 0 13.05n {vddd}
+ 15n {vddd} 15.05n 0 17n 0 17.05n {vddd} 19n {vddd} 19.05n 0 21n 0 21.05n {vddd} 23n {vddd} 23.05n 0 25n 0 25.05n {vddd})
VCSEL0 seq_csel0 0 pwl(0 0 4n 0 4.05n {vddd} 7n {vddd} 7.05n 0 10n 0 10.05n {vddd} 13n {vddd} 13.05n 0
+ 15n 0 15.05n {vddd} 17n {vddd} 17.05n 0 19n 0 19.05n {vddd} 21n {vddd} 21.05n 0 23n 0 23.05n {vddd} 25n {vddd} 25.05n 0)
VWE seq_we 0 pwl(0 0 4n 0 4.05n {vddd} 7n {vddd} 7.05n 0 10n 0 10.05n {vddd} 13n {vddd} 13.05n 0)
VWA seq_wa 0 pwl(0 0 4n 0 4.05n {vddd} 5n {vddd} 5.05n 0 10n 0 10.05n {vddd} 11n {vddd} 11.05n 0)
VD seq_d 0 pwl(0 0 2n 0 2.05n {vddd} 8n {vddd} 8.05n 0)
VSAE seq_sae 0 pwl(0 0 16n 0 16.05n {vddd} 17n {vddd} 17.05n 0 20n 0 20.05n {vddd} 21n {vddd} 21.05n 0
+ 24n 0 24.05n {vddd} 25n {vddd} 25.05n 0)
* the wordlines lead SAE at the slice by 0.84 ns at ss_cold and 0.89 ns at tt, against 0.89 and 0.95 ns
* in the macro testbench behind the sense delay
VWL0 seq_wl0_n 0 pwl(0 {vddd} 3n {vddd} 3.05n 0 6n 0 6.05n {vddd} 15n {vddd} 15.05n 0 17n 0 17.05n {vddd}
+ 23n {vddd} 23.05n 0 25n 0 25.05n {vddd})
VWL1 seq_wl1_n 0 pwl(0 {vddd} 9n {vddd} 9.05n 0 12n 0 12.05n {vddd} 19n {vddd} 19.05n 0 21n 0 21.05n {vddd})
VLOW seq_low 0 0

* inputs through the kit's buffers
XBEQ0 EQ0 seq_eq0 VDDD 0 sg13g2_buf_2
XBEQ1 EQ1 VDDD VDDD 0 sg13g2_buf_2
XBEQ2 EQ2 VDDD VDDD 0 sg13g2_buf_2
XBEQ3 EQ3 VDDD VDDD 0 sg13g2_buf_2
XBCS0 CSEL0 seq_csel0 VDDD 0 sg13g2_buf_2
XBCS1 CSEL1 seq_low VDDD 0 sg13g2_buf_2
XBCS2 CSEL2 seq_low VDDD 0 sg13g2_buf_2
XBCS3 CSEL3 seq_low VDDD 0 sg13g2_buf_2
XBWE WE seq_we VDDD 0 sg13g2_buf_2
XBD D seq_d VDDD 0 sg13g2_buf_2
XBSAE SAE seq_sae VDDD 0 sg13g2_buf_2
XBWA WA seq_wa VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP_N VDDD VDDD 0 sg13g2_buf_2
XBWL0 wl0_n seq_wl0_n VDDD 0 sg13g2_buf_2
XBWL1 wl1_n seq_wl1_n VDDD 0 sg13g2_buf_2

* wordline drivers, with the gates and wire of the other 15 columns (6 fF each)
XWD0 WL0 wl0_n VDDA 0 sg13g2_inv_4
XWD1 WL1 wl1_n VDDA 0 sg13g2_inv_4
CWL0 WL0 0 90f
CWL1 WL1 0 90f

* column 0, 16 cells, bitline wire 134 um
XC0 WL0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC1 WL1 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC2 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC3 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC4 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC5 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC6 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC7 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC8 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC9 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC10 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC11 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC12 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC13 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC14 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
XC15 0 BL0 BLB0 VDDC0 0 0 doolatch_bitcell
CBL0 BL0 0 27f
CBLB0 BLB0 0 27f
CBL1 BL1 0 27f
CBLB1 BLB1 0 27f
CBL2 BL2 0 27f
CBLB2 BLB2 0 27f
CBL3 BL3 0 27f
CBLB3 BLB3 0 27f

* stored data: 1 in row 0, 0 in row 1, then alternating; the writes below keep it
.ic v(xc0.q)=1 v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)=1
.ic v(xc2.q)=1 v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)=1
.ic v(xc4.q)=1 v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)=1
.ic v(xc6.q)=1 v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)=1
.ic v(xc8.q)=1 v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)=1
.ic v(xc10.q)=1 v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)=1
.ic v(xc12.q)=1 v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)=1
.ic v(xc14.q)=1 v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)=1

XDP BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDDC0 VDDC1 VDDC2 VDDC3 EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3
+ WA SAE WE SLEEP_N D Q VDDA 0 doolatch_datapath

* column supply wire and n-well of 16 rows
CVDDC0 VDDC0 0 30f
CVDDC1 VDDC1 0 30f
CVDDC2 VDDC2 0 30f
CVDDC3 VDDC3 0 30f

* output load
XLQ LQ Q VDDD 0 sg13g2_buf_1
CQ Q 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDA) v(WL0) v(WL1) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(xdp.dl) v(xdp.dlb)
+ v(SAE) v(Q) v(xdp.xsense.a) v(xdp.xsense.b) v(xdp.xsense.setin) v(xdp.xsense.rstin) v(xdp.xsense.sa) v(xdp.xsense.sb) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb)
+ @n.xdp.xsense.xn5.nsg13_lv_nmos[vth] @n.xdp.xsense.xn6.nsg13_lv_nmos[vth]
tran 20p 26n

let vsup = v(VDDA)[0]
let half = 0.5 * vsup

* data at the end of each read
meas tran q_read1 find v(Q) at=17.9n
meas tran q_read0 find v(Q) at=21.9n
meas tran q_read1b find v(Q) at=25.9n
let reads_ok = (q_read1 gt half) + (q_read0 lt half) + (q_read1b gt half)
print reads_ok

* sense enable to output, from the port
meas tran sae_q1 trig v(SAE) val=$&half rise=3 targ v(Q) val=$&half rise=1 td=23n
meas tran sae_q0 trig v(SAE) val=$&half rise=2 targ v(Q) val=$&half fall=1 td=19n
let sae_q1_ns = sae_q1 * 1e9
let sae_q0_ns = sae_q0 * 1e9
print sae_q1_ns sae_q0_ns

* stack headroom on the side carrying the cell current, when the other output crosses half supply
meas tran t_cross1 when v(xdp.xsense.b)=$&half fall=1 td=16n
meas tran t_cross0 when v(xdp.xsense.a)=$&half fall=1 td=20n
meas tran stack_sa find v(xdp.xsense.sa) at=$&t_cross1
meas tran stack_vth5 find @n.xdp.xsense.xn5.nsg13_lv_nmos[vth] at=$&t_cross1
meas tran stack_sb find v(xdp.xsense.sb) at=$&t_cross0
meas tran stack_vth6 find @n.xdp.xsense.xn6.nsg13_lv_nmos[vth] at=$&t_cross0
let stack1 = stack_sa + stack_vth5
let stack0 = stack_sb + stack_vth6
let headroom_mv = 1000 * (vsup - 0.5 * (stack1 + stack0 + abs(stack1 - stack0)))
print headroom_mv

* peak swing of every bitline and data line, wordline rise to 0.5 ns after its fall
let swing = 0
foreach node BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 xdp.dl xdp.dlb
  foreach window 15n 19n 23n
    let stop = $window + 2.6n
    meas tran peak max v($node) from=$window to=$&stop
    let swing = 0.5 * (swing + peak + abs(swing - peak))
  end
end
let swing_mv = 1000 * swing
print swing_mv

* sense input on the side of the stored 0: data line peak, bitline peak and bitline level just before SAE
meas tran zero_dl1 max v(xdp.dlb) from=15n to=17.6n
meas tran zero_dl0 max v(xdp.dl) from=19n to=21.6n
meas tran zero_bl1 max v(BLB0) from=15n to=17.6n
meas tran zero_bl0 max v(BL0) from=19n to=21.6n
meas tran zero_static1 find v(BLB0) at=16n
meas tran zero_static0 find v(BL0) at=20n
let zero_dl_mv = 500 * (zero_dl1 + zero_dl0 + abs(zero_dl1 - zero_dl0))
let zero_bl_mv = 500 * (zero_bl1 + zero_bl0 + abs(zero_bl1 - zero_bl0))
let zero_static_mv = 500 * (zero_static1 + zero_static0 + abs(zero_static1 - zero_static0))
print zero_dl_mv zero_bl_mv zero_static_mv

* sense input on the side of the stored 1 just before SAE, the higher of the two reads
meas tran one_static1 find v(BL0) at=15.95n
meas tran one_static0 find v(BLB0) at=19.95n
let one_static_mv = 500 * (one_static1 + one_static0 + abs(one_static1 - one_static0))
print one_static_mv

wrdata slice_read.txt v(WL0) v(WL1) v(BL0) v(BLB0) v(xdp.dl) v(xdp.dlb) v(SAE) v(Q) v(xdp.xsense.a) v(xdp.xsense.b) v(xdp.xsense.setin) v(xdp.xsense.rstin) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb)
.endc
.end
