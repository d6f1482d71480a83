* elkora__fill_1: rails and bands only
.SUBCKT elkora__fill_1 VGND VPWR
.ENDS elkora__fill_1
