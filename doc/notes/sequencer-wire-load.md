# Column select at the slow corner with wire load

## Finding

At ss_cold some accesses raised no column select: a write left its cells unwritten and a read returned the previous word. The testbenches simulated the synthesised sequencer with the kit's schematic cells and no wire load on any net, the only setting in which ss_cold passed.

The seqwire testbench (benches/sequencer_wire.sp) now shows it. Two copies of the sequencer's transistor netlist take the macro testbench's stimulus, one with CLK through an sg13g2_buf_2 and one through an sg13g2_buf_4, each other input through its own sg13g2_buf_2 and each output into 20 fF. doolatch.post.seqwire steps the phase-table model with the inputs at each CLK pin edge and reads every output at the next one. Runs at ss_cold on the netlist before the change, worse copy of the two:

| Wire load on every net | Accesses with the right column select (of 42) | Edges with an output wrong |
|---|---|---|
| none | 42 | |
| 2 fF | 36 (the write at 16 ns, the reads at 60, 72, 99, 111 and 187 ns) | 14 |
| 4 fF | 0 | 162 |
| 2 fF and 1 fF a load | 2 | 133 |

## Wire load

The netlist converter now adds a capacitor to ground on every net of the sequencer: 2 fF and 1 fF for each load on the net, a cell input or the port where the net leaves the block (rtl/sequencer.mk). The figure comes from the routed sequencer of the flow (make seqflow on the netlist before the change, wire capacitance of 6_final.spef, a one-off count not kept as a script). By fan-out the routed nets carry 2.43 fF at one load, 3.33 at two, 4.43 at three and 6.02 at four on average; the model gives 3, 4, 5 and 6 fF. The wire of 101 of the 117 nets inside the block is below the model, and the model's sum is about 1.2 times the routed one. In the routed sequencer of the design as changed here (make seqflow on the RTL of commit 1278cb5, outside CI, same one-off count) 108 of 117 are below it and the sum is about 1.35 times the routed one. The clock net, one sg13g2_buf_16 driving 44 loads in the netlist, gets 46 fF, against 76 fF of wire on the routed clock nets (the port, the root and seven leaves). The macro, standby and readpath testbenches simulate the same netlist; the pattern and energy testbenches run the RTL through d_cosim.

## Cause

The select register was loaded through an sg13g2_mux2_1 whose select input was a NAND of CEN and a copy of ready, a half-cycle path from CEN. At ss_cold with the wire load, CEN reached the pin 0.50 ns before the CLK pin edge and the registers' clock came 0.18 ns after that edge; the NAND and the mux's select-to-output path took most of the 0.68 ns between, and the register's setup at ss and -40 C (about 0.2 ns with a slow data edge) took the rest. With the wire load two more paths missed their edge: the state register's input ran from READY through the accept AND, which had five loads, into the idle term (0.94 ns after the clock), and the sleep entry ran from SLEEP and CEN through an sg13g2_nand3b_1, an AND of six loads and the EQ term.

## Attempts

Each attempt is one seqwire run at ss_cold with both CLK drivers; figures are of the worse copy.

| Attempt | Wire load | Column select right | Every output right | Edges wrong |
|---|---|---|---|---|
| 1. Select's hold mux enabled by the copy of ready alone, CEN off its path | 2 fF and 1 fF a load | 28 | 17 | 98 |
| 2. As 1, the idle term without the accept AND | 2 fF and 1 fF a load | 22 | 22 | 57 |
| 3. As 2, clock root of two sg13g2_buf_16, the clock gate on the first | 2 fF and 1 fF a load | 32 | 32 | 29 |
| 4. As 3 with every register an sg13g2_dfrbpq_2 | 2 fF and 1 fF a load | 32 | 32 | 29 |
| 5. As 3 with the column window's start register decoded | 2 fF and 1 fF a load | 42 | 42 | 1 (sleep entry) |
| 6. As 5 without the two-stage clock root | 2 fF and 1 fF a load | 42 | 42 | 1 (sleep entry) |
| 7. As 5, the sleep terms in one OAI, the access's end tokens at the idle term's last gate | 2 fF and 1 fF a load | 42 | 42 | 1 (sleep entry: EQ and SLEEP_N) |
| 8. As 7, the EQ outputs' sleep term from a copy of its own, built from a register copy of BUSY's state | 2 fF and 1 fF a load | 42 | 42 | 1 (sleep entry: EQ) |
| 9. As 8, that copy read at the inverted output of an sg13g2_dfrbp_1, two copies of two EQ bits each | 2 fF and 1 fF a load | 42 | 42 | 0 |

Attempt 4 gained nothing and was dropped. With 2 fF and 1.5 fF a load, attempts 3 and 5 kept BUSY low through every access: the state register missed the edge after a write's close, where the end token reached the idle term's inner node through two gates 0.65 ns after the clock and had two more to pass (hand run of the first 20 ns of attempt 5, copy A), and the state then disagreed with the tokens. Attempt 7 put the end tokens at the last gate and held BUSY right at that load. In attempt 8 the EQ registers' input settled 0.136 ns before their clock at the sleep entry (hand run of the first 90 ns of copy A): READY's copy left its register 0.32 ns after the clock, went through the inverting input of an sg13g2_nor2b_1 (0.19 ns) and an OAI that drove four EQ gates (0.21 ns).

## Fix

- The window's start register is decoded: column_start has a bit a column, loaded on the capture edge with the NOR of a NAND of CEN and a copy of READY and a gate of A[1:0] (two gates from each input), and the column copy holds the select after it. The decoded select register, its hold mux and the NAND into the mux's select are gone. A longer setup (SETUP_CYCLES above 1, a test build) keeps a select register, now enabled by the copy of READY alone.
- The idle term takes CEN and SLEEP through one NOR and the end tokens at its last gate, without the accept AND.
- The sleep terms are one OAI each: awake_next (SLEEP_N and the sleep state) from READY, and two copies for the EQ bits from two sg13g2_dfrbp_1 copies of BUSY's state, read at their inverted output so that no inverter stands between the register and the NOR with CEN.
- The RTL's clock root is two sg13g2_buf_16, root and leaf, the depth of the tree that the flow builds; the clock gate hangs on the root as in that tree. The flow removes both and builds its own. Attempt 6 shows that the column select holds without it.
- Every net of the transistor netlist carries the estimated wire load above, in every testbench that simulates the sequencer.

The sequencer has 52 registers against 51 (50 sg13g2_dfrbpq_1 and the two sg13g2_dfrbp_1). The Icarus self-check (four builds, the last on the synthesised netlist) and the cocotb testbench pass, and the planted BUSY fault gives 1436 failed checks.

## Figures

Attempt 9 is the design. Its runs, made before the CI run of commit 1278cb5:

| Run | Result |
|---|---|
| seqwire at ss_cold, 2 fF and 1 fF a load (`signoff sim ... seqwire`) | 42 of 42 accesses with every output right, 0 edges wrong, both CLK drivers |
| seqwire at tt, ff_hot, sf_cold, fs_hot, same load (`signoff sim ... --corner`, outside CI) | 42 of 42 accesses with every output right, 0 edges wrong, both CLK drivers, at each corner |
| seqwire at ss_cold with 2 fF and 1.5 fF a load, hand run | 42 of 42 column selects and accesses right; one edge wrong, SLEEP_N one edge late at the sleep entry with CLK through the sg13g2_buf_2 |
| seqflow (`scripts/seqflow.py`) | 0 violations, slow +0.0279 ns, fast +0.1247 ns |
| `.ci/run` on a fresh clone of 1278cb5 | both configurations SIGNOFF PASS; seqwire at ss_cold 42 of 42, 0 edges wrong; read access 3.871 ns at ss_cold against 3.768 before, the later clock root and the wire load |
| Icarus self-check, four builds, and the cocotb testbench | PASS; 0 failures, 0 unknown outputs |

At 2 fF and 1.5 fF a load, which is beyond the stated wire load, the sleep term of SLEEP_N and the sleep state still runs from READY through the inverting input of an sg13g2_nor2b_1, the path that attempt 9 took out of the EQ bits; it is the next to mend if the wire load is raised.
