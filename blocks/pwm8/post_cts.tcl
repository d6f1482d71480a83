# LEAF SIZE
set_max_fanout 100000 [current_design]

# TIMING ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(PWM8_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after repair on the built tree: $message"
}
check_placement -verbose
