* elkora__buf_2: X = A, an inverter driving a two-finger output inverter
.SUBCKT elkora__buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 n1 A VPWR VPB pch_hv w=1.2 l=0.5 nf=1
XMN1 X n1 VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN2 X n1 VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP1 X n1 VPWR VPB pch_hv w=1.2 l=0.5 nf=1
XMP2 X n1 VPWR VPB pch_hv w=1.2 l=0.5 nf=1
.ENDS elkora__buf_2
