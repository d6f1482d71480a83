* Generated from cells/fill_4/fill_4.sp by elkora.netlist, do not edit
.SUBCKT elkora__fill_4 VGND VPWR
.ENDS elkora__fill_4
