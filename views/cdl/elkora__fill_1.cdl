* Generated from cells/fill_1/fill_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__fill_1 VGND VPWR
.ENDS elkora__fill_1
