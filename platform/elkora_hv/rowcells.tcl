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

proc elkora_master { name } {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    error "no master $name in the cell LEF"
  }
  return $master
}

proc elkora_place { block master name x y orient } {
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  return $inst
}

# ANTENNA DIODES
# One diode_2 on the net of every input port, in the free run of three sites or more nearest the port's pin, because
# the wire that reaches the port from outside the block is not seen here. A port with no such run left gets none.
proc elkora_place_diodes { master_name } {
  set block [ord::get_db_block]
  set master [elkora_master $master_name]
  set placed 0
  set missed {}
  foreach bterm [$block getBTerms] {
    if { [$bterm getIoType] != "INPUT" || [$bterm getSigType] != "SIGNAL" } {
      continue
    }
    set pin_box [$bterm getBBox]
    set pin_x [expr {([$pin_box xMin] + [$pin_box xMax]) / 2}]
    set pin_y [expr {([$pin_box yMin] + [$pin_box yMax]) / 2}]

    set best {}
    foreach row [$block getRows] {
      set site_width [[$row getSite] getWidth]
      set sites [expr {[$master getWidth] / $site_width}]
      lassign [$row getOrigin] row_x row_y
      set middle [expr {$row_y + [[$row getSite] getHeight] / 2}]
      foreach run [elkora_free_runs $block $row] {
        lassign $run start length
        if { $length < $sites } {
          continue
        }
        set first [expr {$row_x + $start * $site_width}]
        set last [expr {$row_x + ($start + $length - $sites) * $site_width}]
        set wanted [expr {$pin_x - [$master getWidth] / 2}]
        set x [expr {min($last, max($first, $wanted - ($wanted - $row_x) % $site_width))}]
        set distance [expr {abs($x + [$master getWidth] / 2 - $pin_x) + abs($middle - $pin_y)}]
        if { $best == {} || $distance < [lindex $best 0] } {
          set best [list $distance $x $row_y [$row getOrient]]
        }
      }
    }
    if { $best == {} } {
      lappend missed [$bterm getName]
      continue
    }

    lassign $best distance x y orient
    set inst [elkora_place $block $master "elkora_diode_$placed" $x $y $orient]
    [$inst findITerm DIODE] connect [$bterm getNet]
    incr placed
  }
  puts "rowcells: placed $placed $master_name"
  if { [llength $missed] > 0 } {
    puts "rowcells: no free run for a $master_name on the ports [join $missed {, }]"
  }
}

# DECAPS
# One decap_4 at the left end of every free run of four sites or more; the rest of the run is left to the fillers.
proc elkora_place_decaps { master_name } {
  set block [ord::get_db_block]
  set master [elkora_master $master_name]

  set placed 0
  foreach row [$block getRows] {
    set site_width [[$row getSite] getWidth]
    set sites [expr {[$master getWidth] / $site_width}]
    lassign [$row getOrigin] row_x row_y
    foreach run [elkora_free_runs $block $row] {
      lassign $run start length
      if { $length < $sites } {
        continue
      }
      elkora_place $block $master "elkora_decap_$placed" [expr {$row_x + $start * $site_width}] $row_y [$row getOrient]
      incr placed
    }
  }
  puts "rowcells: placed $placed $master_name"
}

elkora_place_diodes elkora__diode_2
elkora_place_decaps elkora__decap_4
global_connect
check_placement
