current_design sequencer
source /opt/signoff/sdc.tcl

# sequencer clock at 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set control_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $control_inputs
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers, once the tree is built
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $control_inputs
set_input_delay {*}$outside -min 0.0 $control_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
