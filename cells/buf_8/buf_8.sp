* elkora__buf_8: X = A, a three-finger inverter driving an eight-finger output inverter
.SUBCKT elkora__buf_8 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB nch_hv w=0.9 l=0.5 nf=1
XMN1 n1 A VGND VNB nch_hv w=0.9 l=0.5 nf=1
XMN2 n1 A VGND VNB nch_hv w=0.9 l=0.5 nf=1
XMN3 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN4 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN5 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN6 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN7 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN8 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN9 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMN10 X n1 VGND VNB nch_hv w=0.65 l=0.5 nf=1
XMP0 n1 A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP1 n1 A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP2 n1 A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP3 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP4 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP5 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP6 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP7 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP8 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP9 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
XMP10 X n1 VPWR VPB pch_hv w=0.8 l=0.5 nf=1
.ENDS elkora__buf_8
