Doolatch standby testbench: whole macro after reset with the clock stopped, leakage from VDDA

.include build/kit_stdcells.spice
.include build/doolatch_sequencer.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.include cells/doolatch_core.spice
.include cells/doolatch_macro.spice
.include benches/stimulus/array_ic_macro.inc
* KLU: the sparse solver's factor time dominated at ss_cold (note "Simulation time of the whole macro")
.option method=gear reltol=1e-3 klu

* supplies
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}

* reset over four clocks, then the clock stops low
VSCLK STIM_CLK 0 pulse(0 {vddd} 1n 50p 50p 450p 1n 6)
VSRST STIM_RST_N 0 pwl(0 0 2.5n 0 2.55n {vddd})
XBCLK CLK STIM_CLK VDDD 0 sg13g2_buf_2
XBRST RST_N STIM_RST_N VDDD 0 sg13g2_buf_2
XBCEN CEN 0 VDDD 0 sg13g2_buf_2
XBWEN WEN 0 VDDD 0 sg13g2_buf_2
XBA0 A0 0 VDDD 0 sg13g2_buf_2
XBA1 A1 0 VDDD 0 sg13g2_buf_2
XBA2 A2 0 VDDD 0 sg13g2_buf_2
XBA3 A3 0 VDDD 0 sg13g2_buf_2
XBA4 A4 0 VDDD 0 sg13g2_buf_2
XBA5 A5 0 VDDD 0 sg13g2_buf_2
XBD0 D0 0 VDDD 0 sg13g2_buf_2
XBD1 D1 0 VDDD 0 sg13g2_buf_2
XBD2 D2 0 VDDD 0 sg13g2_buf_2
XBD3 D3 0 VDDD 0 sg13g2_buf_2

XDUT CLK RST_N CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 BUSY VDDA VDDD 0 doolatch_macro

* output loads
XLQ0 LQ0 Q0 VDDD 0 sg13g2_buf_1
XLQ1 LQ1 Q1 VDDD 0 sg13g2_buf_1
XLQ2 LQ2 Q2 VDDD 0 sg13g2_buf_1
XLQ3 LQ3 Q3 VDDD 0 sg13g2_buf_1
XLBUSY LBUSY BUSY VDDD 0 sg13g2_buf_1
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f

.control
set num_threads=1
save i(vvdda) v(busy) v(clk)
tran 20p 60n
meas tran supply_a avg i(vvdda) from=40n to=60n
let leakage = -supply_a * 1e9
echo "leakage_na = $&leakage"
.endc
.end
