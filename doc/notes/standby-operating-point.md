# Standby testbench operating point with current-sense sources

## Finding

The first standby testbench fed every block from VDDA through a 0 V source of its own, to read each block's current. Every operating-point method failed (gmin stepping, source stepping and the transient fallback) at tt and at ff_hot, while the same circuit with each 0 V source replaced by a 1 mOhm resistor converged at once.

## Cause

Not found in ngspice. The node VDDA was then joined only to voltage sources, seven in series pairs with VVDDA.

## Fix

Each block now has its own source at {vdd} to ground, and the total is the sum of their currents. The 0 V sources between the slices' headers and the array's column supplies stay, and converge.
