# tdc32 constraints: the DCO/TDC block values of spec.yaml sdc
# (tests/00_format/02_spec.tcl compares them). STOP is the clock: it
# samples the line, registers arm, the trim code and the code. START is
# timed as an input of that clock (the line's delay to each bin's D, and
# each bin's setup and hold, against STOP through its tree).
set clk_name   clk
set clk_period 10.0
set in_frac    0.20
set out_frac   0.20

create_clock -name $clk_name -period $clk_period [get_ports stop]
set_clock_uncertainty 0.10 [get_clocks $clk_name]

set_input_delay  [expr {$in_frac * $clk_period}] -clock $clk_name [get_ports {start arm trim*}]
set_output_delay [expr {$out_frac * $clk_period}] -clock $clk_name [get_ports code*]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]
