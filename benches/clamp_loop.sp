Doolatch sleep clamp loop testbench: loop gain of the clamp at the settled sleep, whole array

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

* sleep_n held low
XBSLEEP sleep_n 0 vddd 0 sg13g2_buf_2

Xfooter sleep_n vssc vfooter 0 doolatch_footer

* Test currents into the two nodes of the loop, one at a time. They carry no DC, so the
* operating point is the settled sleep of the footer testbench.
IRAIL 0 vssc dc 0 ac 1
ISHIFT 0 xfooter.shifted dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The settled sleep from the operating point, as in the footer testbench. Under mismatch the
* direct solution sometimes fails from the first guess of the cells' low nodes, and its
* fallback leaves cells metastable, so two more guesses are tried. Each cell's Q - QB is
* written out, so that the post can refuse an operating point that still has a metastable cell.
foreach guess 0.5 0.6 0.4
  alterparam vssc_guess = $guess
  reset
  op
  set settled = $curplot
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
  if vecmin(abs(spread)) gt 0.2
    break
  end
end
let cells = spread
let clamp = v(vssc)
setplot new
let cell = vector(256)
let spread = {$settled}.cells
setscale cell
wrdata clamp_loop_cells.txt spread
setplot new
let point = vector(1)
let clamp = {$settled}.clamp
setscale point
wrdata clamp_loop_op.txt clamp

* one test current at a time
ac dec 20 1 1g
set first = $curplot
alter @irail[acmag] = 0
alter @ishift[acmag] = 1
ac dec 20 1 1g
let z11 = {$first}.v(vssc)
let z21 = {$first}.v(xfooter.shifted)
let z12 = v(vssc)
let z22 = v(xfooter.shifted)
let z11_re = real(z11)
let z11_im = imag(z11)
let z21_re = real(z21)
let z21_im = imag(z21)
let z12_re = real(z12)
let z12_im = imag(z12)
let z22_re = real(z22)
let z22_im = imag(z22)
wrdata clamp_loop.txt z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im
.endc
.end
