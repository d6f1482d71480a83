current_design eq4

# The comparator holds no register, so a virtual clock of 50 MHz times its paths between the registers around it.
set clk_period 20.0
create_clock -name vclk -period $clk_period
set_clock_uncertainty -setup 0.2 [get_clocks vclk]
set_clock_uncertainty -hold 0.05 [get_clocks vclk]

# ON-CHIP VARIATION, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell elkora__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Each side of the block may take 6 ns of the period, and at least 0.1 ns of hold on the inputs.
set_input_delay -max 6.0 -clock vclk [all_inputs]
set_input_delay -min 0.1 -clock vclk [all_inputs]
set_output_delay -max 6.0 -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]
