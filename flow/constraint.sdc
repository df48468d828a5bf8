# Skomon sequencer timing
source /opt/signoff/sdc.tcl

# Clock
set clk_period 6250
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates and limits
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# Host drivers and level-shifter loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Host on the same 1.2 V supply, clocked by clk
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous pins
# The host may change PD, RANGE, FREQ, TEST_EN and TEST_CODE at any time. Each
# reaches one flip-flop stage that resolves within a clock period (the release
# synchroniser, the TEST_EN, RANGE and FREQ samples) or the code and range lines
# at once, so no path from them is timed.
set_false_path -from [get_ports {pd range_sel[*] freq_sel[*] test_en test_code[*]}]
