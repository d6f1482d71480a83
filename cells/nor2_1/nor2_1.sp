* elkora__nor2_1: Y = !(A | B), A at the VPWR end of the p stack
.SUBCKT elkora__nor2_1 A B Y VGND VPWR
XMNA Y A VGND VGND nch_hv w=0.73 l=0.5 nf=1
XMNB Y B VGND VGND nch_hv w=0.73 l=0.5 nf=1
XMPA sp A VPWR VPWR pch_hv w=1.48 l=0.5 nf=1
XMPB Y B sp VPWR pch_hv w=1.48 l=0.5 nf=1
.ENDS elkora__nor2_1
