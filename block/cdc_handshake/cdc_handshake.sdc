# The two clocks of the testbench; they are unrelated, so paths between them are not timed
create_clock -name clk_a -period 10.0 [get_ports clk_a]
create_clock -name clk_b -period 7.3 [get_ports clk_b]
set_clock_groups -asynchronous -group clk_a -group clk_b

set_input_delay 2.0 -clock clk_a [get_ports {rst_a send data_in[*]}]
set_input_delay 2.0 -clock clk_b [get_ports rst_b]
set_output_delay 2.0 -clock clk_a [get_ports busy]
set_output_delay 2.0 -clock clk_b [get_ports {valid data_out[*]}]
set_load 0.006 [all_outputs]
