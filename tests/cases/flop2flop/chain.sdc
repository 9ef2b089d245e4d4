# Ideal clock at 1 GHz with a 20 ps edge; ONE held high and ZERO held low, so
# the NAND2 and the NOR2 pass the path.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports {d one zero}]
set_input_delay 0 -clock clk [get_ports {d one zero}]
set_output_delay 0 -clock clk [get_ports {q side1 side2}]
set_load 1.44 [get_ports {side1 side2}]
set_load 0.72 [get_ports q]
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]
