# eliminate_dead_logic at floorplan removes any cell whose outputs reach no port, so the spares are kept here:
# every elkora__spare_1, and every instance whose name begins with spare_ (a bank of spare drives and registers
# with its own tie). global_connect leaves dont_touch cells alone, so their rails are joined first.
set spares [get_cells -quiet -filter "ref_name == elkora__spare_1" *]
foreach cell [get_cells -quiet spare_*] {
  if { [lsearch -exact $spares $cell] < 0 } {
    lappend spares $cell
  }
}
if { [llength $spares] > 0 } {
  source $::env(PLATFORM_DIR)/supplies.tcl
  global_connect
  set_dont_touch $spares
}
puts "keep_spares: [llength $spares] spare cells kept"
