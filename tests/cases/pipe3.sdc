# The period leaves setup slack on every path at tt
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports {a b cin sel c}]
set_output_delay 0.2 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports q]
