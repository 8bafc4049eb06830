Doolatch cell leakage testbench: one column of 16 cells in sleep, its column supply current at the operating point

* The sleep rail at the top of the clamp window, as in the hold testbench. The bitlines float,
* loaded by the slice's devices in sleep; at ff_hot their nanoamps hold the operating point well
* clear of the solver's conductance floor.
.include cells/doolatch_bitcell.spice
.param vssc_sleep=0.6
.option method=gear reltol=1e-4 itl1=2000

.subckt bitline_sleep BL VDD VSS
* off equaliser clamp, and the junctions and overlaps of the off pass gates, far side left out
XCL BL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG BL VSS BL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPP BL VDD BL VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends

VVDDA vdda 0 {vdd}
VCOLUMN vddc 0 {vdd}
VVSSC vssc 0 {vssc_sleep}

* checkerboard down the column
XR0 0 bl blb vddc vssc 0 doolatch_bitcell
XR1 0 bl blb vddc vssc 0 doolatch_bitcell
XR2 0 bl blb vddc vssc 0 doolatch_bitcell
XR3 0 bl blb vddc vssc 0 doolatch_bitcell
XR4 0 bl blb vddc vssc 0 doolatch_bitcell
XR5 0 bl blb vddc vssc 0 doolatch_bitcell
XR6 0 bl blb vddc vssc 0 doolatch_bitcell
XR7 0 bl blb vddc vssc 0 doolatch_bitcell
XR8 0 bl blb vddc vssc 0 doolatch_bitcell
XR9 0 bl blb vddc vssc 0 doolatch_bitcell
XR10 0 bl blb vddc vssc 0 doolatch_bitcell
XR11 0 bl blb vddc vssc 0 doolatch_bitcell
XR12 0 bl blb vddc vssc 0 doolatch_bitcell
XR13 0 bl blb vddc vssc 0 doolatch_bitcell
XR14 0 bl blb vddc vssc 0 doolatch_bitcell
XR15 0 bl blb vddc vssc 0 doolatch_bitcell
XSLBL bl vdda 0 bitline_sleep
XSLBLB blb vdda 0 bitline_sleep
.nodeset v(xr0.q)={vdd} v(xr0.qb)={vssc_sleep}
.nodeset v(xr1.q)={vssc_sleep} v(xr1.qb)={vdd}
.nodeset v(xr2.q)={vdd} v(xr2.qb)={vssc_sleep}
.nodeset v(xr3.q)={vssc_sleep} v(xr3.qb)={vdd}
.nodeset v(xr4.q)={vdd} v(xr4.qb)={vssc_sleep}
.nodeset v(xr5.q)={vssc_sleep} v(xr5.qb)={vdd}
.nodeset v(xr6.q)={vdd} v(xr6.qb)={vssc_sleep}
.nodeset v(xr7.q)={vssc_sleep} v(xr7.qb)={vdd}
.nodeset v(xr8.q)={vdd} v(xr8.qb)={vssc_sleep}
.nodeset v(xr9.q)={vssc_sleep} v(xr9.qb)={vdd}
.nodeset v(xr10.q)={vdd} v(xr10.qb)={vssc_sleep}
.nodeset v(xr11.q)={vssc_sleep} v(xr11.qb)={vdd}
.nodeset v(xr12.q)={vdd} v(xr12.qb)={vssc_sleep}
.nodeset v(xr13.q)={vssc_sleep} v(xr13.qb)={vdd}
.nodeset v(xr14.q)={vdd} v(xr14.qb)={vssc_sleep}
.nodeset v(xr15.q)={vssc_sleep} v(xr15.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the operating point, then each cell's Q - QB, so that a cell that the solver left metastable shows
op
let column_current = -i(vcolumn)
let bitline = v(bl)
let complement = v(blb)
setplot new
let point = vector(1)
let column_current = op1.column_current
let bitline = op1.bitline
let complement = op1.complement
setscale point
wrdata cell_leak_op.txt column_current bitline complement
setplot op1
let spread = vector(16)
let row = 0
while row lt 16
  set cell = xr$&row
  let spread[row] = v({$cell}.q) - v({$cell}.qb)
  let row = row + 1
end
let cells = spread
setplot new
let cell = vector(16)
let spread = op1.cells
setscale cell
wrdata cell_leak.txt spread
.endc
.end
