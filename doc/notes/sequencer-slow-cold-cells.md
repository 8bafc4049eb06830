# Sequencer logic depth at ss and -40 C

## Finding

In sequencer_check at ss_cold, WLEN fell one edge late at the end of both the read and the write, while SAE and WE were on time. ABC had built the wordline window as a nand2b_1 of a nor4_1 of four phase registers. After the last of those registers fell, the nor4_1 output took 0.75 ns to rise through its four series PMOS, and with the register's clock to output the path missed the 1 ns cycle. At tt the same path met it.

With the stacked cells left out, EQ and CSEL still closed one edge late at the end of the read. Their window was an OR of five phase registers, built as nor2, nand3b with a fan-out of eight, and and2 in front of each output register.

The kit's Liberty files do not cover this case. The slow one is at 1.08 V and 125 C, and an lv PMOS at 1.08 V is weaker at -40 C than at 125 C. At ss_cold a register's clock to output, with the clock buffer, is about 0.45 ns, which leaves about 0.4 ns of logic in a 1 ns cycle.

## Fix

ABC is told not to use nor3, nor4, or3, or4 and a221oi, the cells with three or more PMOS in series.

The RTL now builds each windowed output from a set term and a hold term. The phase token one edge before the window sets the output, a copy register holds it, and the token of the window's last edge clears it. Where a read and a write end the same window on different tokens, an OR of the two is registered one edge earlier (wordline_close, column_close). The set terms are kept wires, so that ABC cannot fold them into each output's gate and raise the fan-out of the phase registers. Every output register's input is now two cells deep (an or2 or a21o, then an a21o or nor2b), and sequencer_check passes at ss_cold.
