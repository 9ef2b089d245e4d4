# Ideal clock at 1 GHz with a 20 ps edge, as on the flop-to-flop path
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports {q side1 side2}]
set_load 1.44 [get_ports {q side1 side2}]
