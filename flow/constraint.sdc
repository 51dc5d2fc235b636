current_design sequencer

# sequencer clock at 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port budgets
set control_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $control_inputs
set_input_delay -min 0.0 -clock clk $control_inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $control_inputs
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
