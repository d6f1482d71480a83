proc elkora_margins { value } {
  if { [llength $value] == 1 } {
    return [lrepeat 4 $value]
  }
  if { [llength $value] != 4 } {
    error "CORE_MARGIN takes one value or four (bottom top left right), not '$value'"
  }
  return $value
}

proc elkora_snap_up { value grid } {
  return [expr {int(ceil($value / $grid - 1e-9)) * $grid}]
}

proc elkora_master_area { name } {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    error "no master $name in the cell LEF"
  }
  return [expr {[ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

proc elkora_core_from_utilization { } {
  set utilization [expr {double($::env(CORE_UTILIZATION)) / 100.0}]
  if { $utilization <= 0.0 || $utilization > 1.0 } {
    error "CORE_UTILIZATION $::env(CORE_UTILIZATION) is not a percentage above 0 and at most 100"
  }
  set aspect [expr {double($::env(CORE_ASPECT_RATIO))}]
  lassign [elkora_margins $::env(CORE_MARGIN)] bottom top left right

  # GRID
  set site "NULL"
  foreach lib [[ord::get_db] getLibs] {
    if { $site == "NULL" } {
      set site [$lib findSite $::env(PLACE_SITE)]
    }
  }
  if { $site == "NULL" } {
    error "no site $::env(PLACE_SITE) in the technology LEF"
  }
  set site_width [ord::dbu_to_microns [$site getWidth]]
  set row_height [ord::dbu_to_microns [$site getHeight]]
  set track_pitch [ord::dbu_to_microns [[[ord::get_db_tech] findLayer met1] getPitch]]

  # CELLS THAT PLACEMENT WILL HOLD
  set block [ord::get_db_block]
  set cells 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cells [expr {$cells + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
  # buffer_ports takes the library's smallest buffer, elkora__buf_1. MIN_BUF_CELL_AND_PORTS, which names it too,
  # reaches only the synthesis step.
  set buffer [elkora_master_area elkora__buf_1]
  set diode [elkora_master_area elkora__diode_2]
  set ports 0
  set inputs 0
  foreach bterm [$block getBTerms] {
    if { [$bterm getSigType] != "SIGNAL" } {
      continue
    }
    incr ports
    if { [$bterm getIoType] == "INPUT" } {
      incr inputs
    }
  }
  set placed [expr {$cells + $ports * $buffer + $inputs * $diode}]

  # CORE
  # Taps take at most one site in every TAP_DISTANCE of a row.
  set tap_share [expr {$site_width / $::env(TAP_DISTANCE)}]
  set area [expr {$placed / ($utilization * (1.0 - $tap_share))}]
  set rows [expr {max(1, int(round(sqrt($area * $aspect) / $row_height)))}]
  set sites [expr {int(ceil($area / ($rows * $row_height) / $site_width))}]
  set core_width [expr {$sites * $site_width}]
  set core_height [expr {$rows * $row_height}]

  set core_x [elkora_snap_up $left $site_width]
  # initialize_floorplan starts the rows on a whole row height from the die origin.
  set core_y [elkora_snap_up $bottom $row_height]
  set die_width [elkora_snap_up [expr {$core_x + $core_width + $right}] $site_width]
  set die_height [elkora_snap_up [expr {$core_y + $core_height + $top}] $track_pitch]

  set ::env(CORE_AREA) [format "%.3f %.3f %.3f %.3f" $core_x $core_y \
    [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
  set ::env(DIE_AREA) [format "0 0 %.3f %.3f" $die_width $die_height]
  unset ::env(CORE_UTILIZATION)
  puts [format "core_area: %.1f um2 of cells, %d port buffers and %d input diodes at %s percent:\
    %d rows of %d sites, CORE_AREA %s, DIE_AREA %s" $cells $ports $inputs [expr {$utilization * 100}] \
    $rows $sites $::env(CORE_AREA) $::env(DIE_AREA)]
}

# CORE FROM CORE_UTILIZATION
# initialize_floorplan -utilization sizes the core from the synthesised cells alone and then snaps it inward to whole
# rows counted from the die origin, which on a small block loses most of a 4.07 um row. Placement then adds a buf_2
# on every port, rowcells.tcl a diode_2 on every input and tapcell its taps, which can be half the synthesised area
# again. A block that sets only CORE_UTILIZATION therefore gets DIE_AREA and CORE_AREA from here, sized for all of
# them, with the core corner on the track grid and the core a whole number of sites and rows.
if { [env_var_exists_and_non_empty CORE_UTILIZATION] && ![env_var_exists_and_non_empty DIE_AREA] \
    && ![env_var_exists_and_non_empty CORE_AREA] && ![env_var_exists_and_non_empty FLOORPLAN_DEF] \
    && ![env_var_exists_and_non_empty FOOTPRINT] } {
  elkora_core_from_utilization
}
