# Every cell's VPWR and VGND pins join the block's supply nets.
add_global_connection -net {VPWR} -pin_pattern {^VPWR$} -power
add_global_connection -net {VGND} -pin_pattern {^VGND$} -ground
