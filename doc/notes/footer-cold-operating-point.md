# Operating point of the sleeping array at ss_cold

## Finding

The footer testbench takes the settled sleep from an operating point that starts from the stored pattern (`.nodeset`). At tt, ff_hot, sf_cold and fs_hot the direct solution converges once the iteration limit is raised to 2000 (`itl1`), and every cell keeps its state. At ss_cold the direct solution, gmin stepping and source stepping all fail, and ngspice falls back to a transient operating point. That run reported VSSC at 631 mV with cells metastable, and the post rejects it because cells have lost their states.

Two other routes were tried at ss_cold. Stepping SLEEP_N down from the awake state in a DC sweep (each point starting from the one before) ended with every cell held but VSSC at 324 mV. Its first, awake point needed gmin stepping even at tt, which left the array metastable there. Tightening the current tolerance to 1 fA (`abstol=1e-15`) made the ss_cold run exceed the testbench's 10 minutes.

## Cause

The clamp's reference ladder (seven 1/8 um PMOS diodes at VDD/7 each) carries about 0.05 pA at ss_cold, and the follower bias four times that. These currents lie below ngspice's default current tolerance of 1 pA and below the gmin conductance of 1 pS at a few hundred millivolts. The ladder's node voltages are therefore not set by the solver at ss_cold, and the 324 mV result cannot be trusted. In silicon, well and junction leakage of the same order would also load the ladder, so the weakness is in the design and not only in the simulation.

## Fix (open)

The ladder needs a current at -40 C that is well above junction leakage, while it stays within the 50 nA budget at ff_hot. Both would be met by a bias whose current falls less with temperature than a subthreshold diode stack, for example a ladder of fewer, longer devices with a larger share of VDD each, or a bias current that is switched off while awake. Neither has been simulated.

## Mismatch runs

The hold testbench first solved the same sleeping array in each mismatch sample. At tt, 26 of 30 samples converged directly, and samples 3, 10, 19 and 30 ran past the 5-minute limit. The hold testbench now holds the load sources at 0.6 V, the top of the clamp window that the rows sleep_clamp_low and sleep_clamp_high demand, where the hold margin is smallest; it no longer solves the array.
