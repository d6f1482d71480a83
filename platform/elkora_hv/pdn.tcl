# GLOBAL CONNECTIONS
source $::env(PLATFORM_DIR)/supplies.tcl
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# STRAP PAIRS
# Every block gets at least one VPWR and one VGND strap however narrow, because nothing else joins its VPWR rails.
# A wider block gets as many pairs as keep them at most 60 um apart.
set strap_width 1.6
set strap_spacing 1.6
set pair_pitch 60.0
set track_pitch 0.96

set core_width [ord::dbu_to_microns [[[ord::get_db_block] getCoreArea] dx]]
set pairs [expr {max(1, int(ceil($core_width / $pair_pitch)))}]
set pitch [expr {floor($core_width / $pairs / $track_pitch) * $track_pitch}]
set offset [expr {floor(($pitch - $strap_width - $strap_spacing) / 2 / $track_pitch) * $track_pitch}]

# STANDARD CELL GRID
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $strap_width -spacing $strap_spacing \
  -pitch $pitch -offset $offset
add_pdn_connect -grid {grid} -layers {met1 met4}
