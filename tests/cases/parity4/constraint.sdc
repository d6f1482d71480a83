current_design parity4

# No register, so a virtual clock times the paths between the registers around the block.
set clk_period 20.0
set clk_io_pct 0.3

create_clock -name vclk -period $clk_period

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock vclk [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock vclk [all_outputs]

set_driving_cell -lib_cell elkora__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
