# Port buffers in the sequencer's flow

## Finding

In the first run of the sequencer through the kit's OpenROAD flow, global placement added 14 input and 22 output buffers (buffer_ports), and the resizer grew each output buffer to an sg13g2_buf_8. Every output path then ran through the output register and one more buffer, which cost about 0.12 ns at the slow corner (DATA2 arrived 1.25 ns after CLK).

## Fix

The flow configuration sets DONT_BUFFER_PORTS = 1, so each output register (or the inverter behind it) drives its port alone, as the RTL intends. The worst output then arrived 1.11 ns after CLK at the slow corner. The inputs lose their buffers too, which is what the macro has, because the testbench drives them through the kit's sg13g2_buf_2, and the SDC sets that cell as their driver.
