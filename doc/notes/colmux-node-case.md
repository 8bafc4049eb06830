# Column mux inputs shorted to their own buffers

The first column mux named the buffered equaliser and select nets `eq0` and
`csel0`, the same names as the ports `EQ0` and `CSEL0`. SPICE names are not
case sensitive, so each local buffer drove its own input. In the first energy
testbench run at tt the select input sat at 0.83 V and VDDA drew 2.18 mA with
the macro idle.

The buffered nets are now `clamp0` to `clamp3` and `pass0` to `pass3`. The same
run then drew 0.3 uA idle. Slice benches that drive CSEL from an ideal source
did not show the fault, because the source overrode the buffer.
