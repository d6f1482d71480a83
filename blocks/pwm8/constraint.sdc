current_design pwm8

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The flow reads this file again once the tree is built, and from then on the clock is timed through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set synchronous_inputs [get_ports {load duty[*]}]
set_driving_cell -lib_cell elkora__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets count from the mean clock arrival at the registers, which is the clock port itself before the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 3.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.1 $synchronous_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous to clk and reaches only the synchroniser, so its assertion is bounded to one period and
# its hold is not timed. The synchroniser times the release.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
