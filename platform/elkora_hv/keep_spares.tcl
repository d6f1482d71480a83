# eliminate_dead_logic at floorplan removes any cell whose outputs reach no port, so the spares are kept here.
# global_connect leaves dont_touch cells alone, so their rails are joined first.
set spares [get_cells -quiet -filter "ref_name == elkora__spare_1" *]
if { [llength $spares] > 0 } {
  source $::env(PLATFORM_DIR)/supplies.tcl
  global_connect
  set_dont_touch $spares
}
puts "keep_spares: [llength $spares] elkora__spare_1 kept"
