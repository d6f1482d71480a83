* elkora__fill_2: rails and bands only
.SUBCKT elkora__fill_2 VGND VPWR
.ENDS elkora__fill_2
