current_design doolatch_sequencer

set clock_period 1.0

create_clock -name clk -period $clock_period [get_ports clk]

# The testbenches drive every macro input through a kit sg13g2_buf_2 and move
# the data inputs at the falling clock edge. Half a period is therefore taken
# as both the latest and the earliest arrival after CLK at the macro pin.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay 0.5 -clock clk $data_inputs

# The read access budget allows 0.8 ns from CLK to a phase output at the slow
# corner, so 0.2 ns of the cycle is kept outside. ROW and DATA are captured a
# cycle before WLEN and WE rise, so they only have to settle by the next edge.
# The decoder and slices take every output on static gates, which need no hold
# time.
set address_outputs [get_ports {row[*] data[*]}]
set_output_delay -max 0.2 -clock clk [all_outputs]
set_output_delay -max 0.0 -clock clk $address_outputs
set_output_delay -min 0.0 -clock clk [all_outputs]

# loads
# Each control line reaches the input buffers of four slices or the decoder's
# WLEN and address inverters (about 3 to 12 fF of gate) plus its wire, so 20 fF
# covers the largest. BUSY drives one sg13g2_buf_1.
set_load 0.020 [all_outputs]
set_load 0.005 [get_ports busy]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
