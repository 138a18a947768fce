current_design taps

# the register shifts on the falling edge, half a period after the comparator decides
create_clock -name clk -period 1000 [get_ports CLK]

# comparator decision and reset both come from the rising edge
set_input_delay -max 50 -clock clk [get_ports {D RST_N}]
set_input_delay -min 0 -clock clk [get_ports {D RST_N}]

# tap drivers and the bitstream pin
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
