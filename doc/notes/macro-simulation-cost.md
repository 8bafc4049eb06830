# Simulation time of the whole macro

The whole macro at transistor level (about 1,540 cell devices and 1,000 more in the periphery and the kit's buffers) takes 5 to 6.5 s of CPU for each nanosecond simulated at tt. ngspice's own figures for a 20 ns run show that 90% of the time is the loading of the device models, about 14 ms for each Newton iteration at 3.6 iterations a time point. The KLU solver gave no gain, and the trapezoidal method saved about 20%.

The first pattern testbench was one deck of 851 ns (every word read twice), which would have needed about 90 CPU minutes at tt. The double read now stands in the macro testbench, which runs at every corner, and the pattern reads each word once. The pattern is split into three segments (checkerboard, inverse, address-unique pass) of about 220 ns each, which the pattern command runs side by side. Each segment starts from the cell state that the segments before it leave, given as initial conditions.

signoff's `minutes` is a time-out of the run, not a budget. The first runs used 15 and 20 minutes for the energy and macro testbenches and were stopped before they finished. The settings now leave room for the slow corners.
