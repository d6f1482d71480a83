* Generated from cells/fill_2/fill_2.sp by elkora.netlist, do not edit
.SUBCKT elkora__fill_2 VGND VPWR
.ENDS elkora__fill_2
