# Array cells starting metastable

Without mismatch every cell is symmetric, so the operating point of the whole
macro can settle with both nodes of a cell near mid-rail. Each such cell then
draws crowbar current, and in an idle test of the array at tt VDDA drew 608 uA.

The macro testbenches now include initial conditions for every cell
(`benches/stimulus/array_ic_macro.inc` and `array_ic_core.inc`, typed out by
`scripts/gen_array_ic.py` from a fixed seed). The same idle test then drew
239 nA.
