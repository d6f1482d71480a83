* elkora__tap_1: n-well tie to VPWR and substrate tie to VGND, no devices
.SUBCKT elkora__tap_1 VGND VPWR
.ENDS elkora__tap_1
