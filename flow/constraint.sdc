set clk_period 1.0
set inputs [list [get_ports rst_n] [get_ports test_en] [get_ports strobe] [get_ports win_ok]]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, a fifth of the period
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.05 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
