* elkora__fill_4: rails and bands only
.SUBCKT elkora__fill_4 VGND VPWR
.ENDS elkora__fill_4
