* elkora__inv_4: Y = !A, four fingers with shared sources
.SUBCKT elkora__inv_4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN1 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN2 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN3 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP1 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP2 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP3 Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__inv_4
