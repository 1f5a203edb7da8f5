current_design conv_ctrl

# 16 MHz bench clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# The chip's logic drives the inputs from the same clock and the outputs feed
# kit-cell buffers and level shifters, so each side gets half the period. The
# delays count from the mean clock arrival at the registers once the tree is
# built, and rst_n is timed like any other input for recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {$clk_period / 2}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
