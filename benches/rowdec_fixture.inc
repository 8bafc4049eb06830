* Fixture of the row decoder's testbenches: the supplies, an address walk
* through all 16 rows, the wordline enable and the wordline loads.
* Addresses run 0 15 1 14 2 13 ... so that most bits change between accesses.
* Each access takes 4 ns: the address changes at its start, WLEN is high from
* 1 ns to 3 ns. Inputs come through kit buffers on VDDD with 50 ps edges.
.param slot=4n
.param edge=50p
.csparam supply={vdd}

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

VA0 a0_in 0 pwl(0 0 4n 0 4.05n {vddd} 12n {vddd} 12.05n 0 20n 0 20.05n {vddd} 28n {vddd} 28.05n 0 36n 0 36.05n {vddd} 44n {vddd} 44.05n 0 52n 0 52.05n {vddd} 60n {vddd} 60.05n 0)
VA1 a1_in 0 pwl(0 0 4n 0 4.05n {vddd} 8n {vddd} 8.05n 0 12n 0 12.05n {vddd} 20n {vddd} 20.05n 0 24n 0 24.05n {vddd} 28n {vddd} 28.05n 0 36n 0 36.05n {vddd} 40n {vddd} 40.05n 0 44n 0 44.05n {vddd} 52n {vddd} 52.05n 0 56n 0 56.05n {vddd} 60n {vddd} 60.05n 0)
VA2 a2_in 0 pwl(0 0 4n 0 4.05n {vddd} 8n {vddd} 8.05n 0 12n 0 12.05n {vddd} 16n {vddd} 16.05n 0 20n 0 20.05n {vddd} 24n {vddd} 24.05n 0 28n 0 28.05n {vddd} 36n {vddd} 36.05n 0 40n 0 40.05n {vddd} 44n {vddd} 44.05n 0 48n 0 48.05n {vddd} 52n {vddd} 52.05n 0 56n 0 56.05n {vddd} 60n {vddd} 60.05n 0)
VA3 a3_in 0 pwl(0 0 4n 0 4.05n {vddd} 8n {vddd} 8.05n 0 12n 0 12.05n {vddd} 16n {vddd} 16.05n 0 20n 0 20.05n {vddd} 24n {vddd} 24.05n 0 28n 0 28.05n {vddd} 32n {vddd} 32.05n 0 36n 0 36.05n {vddd} 40n {vddd} 40.05n 0 44n 0 44.05n {vddd} 48n {vddd} 48.05n 0 52n 0 52.05n {vddd} 56n {vddd} 56.05n 0 60n 0 60.05n {vddd})
VEN wlen_in 0 pulse(0 {vddd} 1n {edge} {edge} {2n-edge} {slot})

XB0 a0 a0_in vddd 0 sg13g2_buf_2
XB1 a1 a1_in vddd 0 sg13g2_buf_2
XB2 a2 a2_in vddd 0 sg13g2_buf_2
XB3 a3 a3_in vddd 0 sg13g2_buf_2
XBEN wlen wlen_in vddd 0 sg13g2_buf_2

* awake throughout, since the fixture has no sleep
XBSLEEP sleep_n vddd vddd 0 sg13g2_buf_2

* 16 cells of 32 access gates and 16 pitches of wire, upper estimate
CW0 wl0 0 60f
CW1 wl1 0 60f
CW2 wl2 0 60f
CW3 wl3 0 60f
CW4 wl4 0 60f
CW5 wl5 0 60f
CW6 wl6 0 60f
CW7 wl7 0 60f
CW8 wl8 0 60f
CW9 wl9 0 60f
CW10 wl10 0 60f
CW11 wl11 0 60f
CW12 wl12 0 60f
CW13 wl13 0 60f
CW14 wl14 0 60f
CW15 wl15 0 60f
