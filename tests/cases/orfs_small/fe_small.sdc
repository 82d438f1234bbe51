# fe_small: one clock on its port (a user's constraints; the values are
# spec.yaml sdc's, as the blocks').
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay  2.0 -clock clk [get_ports {en sel d trim*}]
set_output_delay 2.0 -clock clk [get_ports {q y z count*}]
