# python -m elkora.taps derives the distance from LU.2 and LU.3 and from tapcell's own pattern.
tapcell \
  -distance 14.4 \
  -tapcell_master $::env(TAP_CELL_NAME)
