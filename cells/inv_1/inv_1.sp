* elkora__inv_1: Y = !A
.SUBCKT elkora__inv_1 A Y VGND VPWR
XMN Y A VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMP Y A VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__inv_1
