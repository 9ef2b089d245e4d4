# Ideal clock at 1 GHz with a 20 ps edge; B held low, so the NOR2 passes the path.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports {d b}]
set_input_delay 0 -clock clk [get_ports {d b}]
set_output_delay 0 -clock clk [get_ports q]
set_load 1.44 [get_ports q]
set_case_analysis 0 [get_ports b]
