* elkora__inv_1: Y = !A
.SUBCKT elkora__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__inv_1
