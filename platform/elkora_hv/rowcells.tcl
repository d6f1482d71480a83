# Row cells that filler_placement can't place, put in before global routing so the router sees them.
# filler_placement fills each gap with the first master that fits, so a decap among FILL_CELLS would take every
# gap or none.

proc elkora_free_runs { block row } {
  set site_width [[$row getSite] getWidth]
  lassign [$row getOrigin] row_x row_y
  set count [$row getSiteCount]
  set row_top [expr {$row_y + [[$row getSite] getHeight]}]
  set taken [lrepeat $count 0]
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if { [$box yMax] <= $row_y || [$box yMin] >= $row_top } {
      continue
    }
    set first [expr {max(0, ([$box xMin] - $row_x) / $site_width)}]
    set last [expr {min($count, ([$box xMax] - $row_x + $site_width - 1) / $site_width)}]
    for { set site $first } { $site < $last } { incr site } {
      lset taken $site 1
    }
  }

  set runs {}
  set start -1
  for { set site 0 } { $site <= $count } { incr site } {
    set free [expr {$site < $count && ![lindex $taken $site]}]
    if { $free && $start < 0 } {
      set start $site
    } elseif { !$free && $start >= 0 } {
      lappend runs [list $start [expr {$site - $start}]]
      set start -1
    }
  }
  return $runs
}

# DECAPS
# One decap_4 at the left end of every free run of four sites or more; the rest of the run is left to the fillers.
proc elkora_place_decaps { master_name } {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if { $master == "NULL" } {
    error "no master $master_name in the cell LEF"
  }
  set sites [expr {[$master getWidth] / [[[lindex [$block getRows] 0] getSite] getWidth]}]

  set placed 0
  foreach row [$block getRows] {
    set site_width [[$row getSite] getWidth]
    lassign [$row getOrigin] row_x row_y
    foreach run [elkora_free_runs $block $row] {
      lassign $run start length
      if { $length < $sites } {
        continue
      }
      set inst [odb::dbInst_create $block $master "elkora_decap_$placed"]
      $inst setOrient [$row getOrient]
      $inst setLocation [expr {$row_x + $start * $site_width}] $row_y
      $inst setPlacementStatus PLACED
      incr placed
    }
  }
  puts "rowcells: placed $placed $master_name"
}

elkora_place_decaps elkora__decap_4
global_connect
check_placement
