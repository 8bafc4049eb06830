# Stacked long pmos and the direct operating point

## Finding

ngspice finds no direct operating point for the sleeping array when a clamp device is drawn as a stack of 10 um gates in series with one gate node. The half-supply clamp needed 0.15/200 um pmos, and a stack of twenty 0.15/10 um devices fell back to gmin stepping, with every cell metastable, at all five corners and six crossings of a reduced footer testbench (one column of 16 cells, whose current is copied 15 times for the rest of the array). The clamp in use was also tried with each string diode and XC1 drawn as two, three or four 0.15/10 um devices in series, each in its own well, in the same reduced testbench. Two in series already failed at ss_cold and at ss, 1.32 V, -40 C, and four failed at eight of the eleven conditions, also with guesses (`.nodeset`) for every inner node of the stacks.

The failure is already seen on one device. A diode of four 0.15/10 um pmos in series across 0.6 V at tt needs gmin stepping from the default start, while three in series converge. Neither more iterations (`itl1` up to 100000) nor other tolerances (`abstol`, `reltol`, `vntol`, `gmin`) helped.

## Cause

Not found in ngspice. In the settled stack the inner nodes lie within a few hundred millivolts of the source, far from the 0 V start, but guesses near the settled levels did not help in the whole testbench.

## Fix

Every clamp device is a single gate of at most 10 um, which the kit's PCell draws. The least current density of a pmos diode is then that of 0.15/10 um, and this bounds the reference string's current from below (23 nA at ff_hot, note "Operating point of the sleeping array at ss_cold").
