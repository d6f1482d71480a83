* Generated from cells/tap_1/tap_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__tap_1 VGND VPWR
.ENDS elkora__tap_1
