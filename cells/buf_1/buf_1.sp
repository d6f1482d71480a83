* elkora__buf_1: X = A, a small inverter driving a one-finger output inverter
.SUBCKT elkora__buf_1 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB nch_hv w=0.55 l=0.5 nf=1
XMN1 X n1 VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 n1 A VPWR VPB pch_hv w=1.0 l=0.5 nf=1
XMP1 X n1 VPWR VPB pch_hv w=1.2 l=0.5 nf=1
.ENDS elkora__buf_1
