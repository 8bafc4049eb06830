# Sequencer RTL in a SPICE deck

The subcircuit doolatch_sequencer_cosim (benches/cosim/doolatch_sequencer_cosim.spice) has the ports of the synthesised netlist doolatch_sequencer, so a testbench swaps one for the other by its include line and the subcircuit name on the instance. Inside, adc_bridge models turn the inputs into events at half of vddd, the d_cosim instance runs build/sequencer_cosim.vvp in Icarus, and dac_bridge models drive the outputs between 0 and vddd with 50 ps edges into one kit sg13g2_buf_2 each, supplied from the subcircuit's VDD pin. The bridge levels follow the parameter vddd and the buffers the VDD pin, which the macro ties to VDDD.

## Build

`make build/sequencer_cosim.vvp` compiles the RTL and the wrapper benches/cosim/sequencer_cosim.sv with iverilog -g2012. The target `sequencer` builds it together with the netlist, and the top-level target `netlists` includes it. The wrapper's header lists the bit of each port in the two vectors.

## The .model line

The line stands in the subcircuit file:

    .model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=1p

It need not be in the deck. signoff reads every project file that a deck includes into the deck it runs, replaces $ROOT (or ${ROOT}) with the project's path in each of them, and then replaces a sim_args path under the project with a link in the run folder (./cosimN), because ngspice lowers the case of that string. ngspice itself does not expand $ROOT, so the file runs only under signoff as it stands. A deck run by hand needs the path typed out in lower case.

## Timing

The RTL has no delays, and d_cosim's output delay is set to 1 ps (its default is 1 ns). CLK to output through the bridges and buffers is 75 to 77 ps at ff_hot, 90 to 96 ps at tt and 117 to 126 ps at ss_cold (cosim_check), against 287 to 313 ps at tt and 458 to 505 ps at ss_cold for the netlist (sequencer_check). A testbench on the cosim therefore sees every phase edge 0.2 to 0.4 ns early, and an access time measured from CLK reads short by that much.

The RTL's timescale is 1 ns / 1 ps. The clock is an analog source that reaches Icarus through the input bridge, so Icarus runs no clock of its own.

## Runs and cost

cosim_check ran one read and one write at tt, ss_cold and ff_hot with no output error. At tt the whole signoff run took 8.6 s of CPU for 17 ns, against 108 s for sequencer_check on the netlist (which also carries the row decoder as a load). The log shows a few messages "XSPICE time is behind vtime" (5 at tt, none at ss_cold, 8 at ff_hot), each at a clock edge and each less than 0.2 ps. d_cosim cannot step Icarus back when ngspice rejects a time step, so Icarus stays that far ahead.
