# Merged output register in synthesis

## Finding

With the default phase lengths, the next state of the SAE register equals that of the last read phase register. Yosys (opt_merge in synth) merged the two, so the SAE register also drove the state logic: three gate inputs besides the port, which loads the signal that sets the read access time.

## Fix

The synthesis script sets the keep attribute on every register after proc and before synth, so no register is merged. The netlist then has 36 registers, each output register drives only its port, and no register drives more than four loads (read_phase[1] has four).
