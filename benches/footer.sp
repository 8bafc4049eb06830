Doolatch footer testbench: the whole array in sleep on the footer and clamp, then the wake

.include build/kit_stdcells.spice
.include cells/doolatch_bitcell.spice
.include cells/doolatch_array.spice
.option method=gear reltol=1e-4 itl1=2000

* the array in sleep, its bitline devices and its stored pattern
.include benches/sleep_array.inc
.include benches/sleep_pattern.inc
.param vssc_guess=0.5

* supplies; the footer has its own branch
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VFOOTER vdda vfooter 0

* sleep_n from the sequencer, rising at 20 ns
VSTIM stim 0 pwl(0 0 20n 0 20.05n {vddd})
XBSLEEP sleep_n stim vddd 0 sg13g2_buf_2

Xfooter sleep_n vssc vfooter 0 doolatch_footer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settled sleep from the operating point, which starts from the stored pattern. It needs more
* than the default 100 iterations, and its fallback, gmin stepping, leaves cells metastable.
op
let clamp = v(vssc)
let supply = -i(vvdda)
let footer = i(vfooter)
setplot new
let point = vector(1)
let clamp = op1.clamp
let supply = op1.supply
let footer = op1.footer
setscale point
wrdata footer_op.txt clamp supply footer
setplot op1

* each cell's Q - QB, in row order
let spread = vector(256)
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set cell = xarray.xr$&row
    set cell = {$cell}c$&column
    let spread[16 * row + column] = v({$cell}.q) - v({$cell}.qb)
    let column = column + 1
  end
  let row = row + 1
end
let cells = spread
setplot new
let cell = vector(256)
let spread = op1.cells
setscale cell
wrdata footer_cells.txt spread

* the same sleep in a transient, then the wake
save v(vssc) v(sleep_n)
tran 10p 24n 0 20p
wrdata footer_wake.txt v(sleep_n) v(vssc)
.endc
.end
