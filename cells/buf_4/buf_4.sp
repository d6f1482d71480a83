* elkora__buf_4: X = A, an inverter driving a four-finger output inverter
.SUBCKT elkora__buf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB nch_hv w=1.0 l=0.5 nf=1
XMN1 X n1 VGND VNB nch_hv w=0.7 l=0.5 nf=1
XMN2 X n1 VGND VNB nch_hv w=0.7 l=0.5 nf=1
XMN3 X n1 VGND VNB nch_hv w=0.7 l=0.5 nf=1
XMN4 X n1 VGND VNB nch_hv w=0.7 l=0.5 nf=1
XMP0 n1 A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP1 X n1 VPWR VPB pch_hv w=0.9 l=0.5 nf=1
XMP2 X n1 VPWR VPB pch_hv w=0.9 l=0.5 nf=1
XMP3 X n1 VPWR VPB pch_hv w=0.9 l=0.5 nf=1
XMP4 X n1 VPWR VPB pch_hv w=0.9 l=0.5 nf=1
.ENDS elkora__buf_4
