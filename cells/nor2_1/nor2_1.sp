* elkora__nor2_1: Y = !(A | B), A at the VPWR end of the p stack
.SUBCKT elkora__nor2_1 A B Y VGND VNB VPB VPWR
XMNA Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMNB Y B VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMPA sp A VPWR VPB pch_hv w=1.49 l=0.5 nf=1
XMPB Y B sp VPB pch_hv w=1.49 l=0.5 nf=1
.ENDS elkora__nor2_1
