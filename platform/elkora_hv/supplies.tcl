# Every cell's VPWR and VGND pins join the block's supply nets, and the n-well and substrate pins of a cell with
# devices join them too, as the row's taps do in the layout.
add_global_connection -net {VPWR} -pin_pattern {^VPWR$} -power
add_global_connection -net {VGND} -pin_pattern {^VGND$} -ground
add_global_connection -net {VPWR} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -pin_pattern {^VNB$}
