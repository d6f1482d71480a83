* elkora__inv_2: Y = !A, two fingers sharing the output drain
.SUBCKT elkora__inv_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN1 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP1 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__inv_2
