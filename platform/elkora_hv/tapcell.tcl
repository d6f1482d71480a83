# python -m elkora.taps derives TAP_DISTANCE from LU.2 and LU.3 and from tapcell's own pattern.
tapcell \
  -distance $::env(TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME)
