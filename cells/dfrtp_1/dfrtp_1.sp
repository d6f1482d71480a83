* elkora__dfrtp_1: Q takes D at the rising edge of CLK, and is cleared while RESET_B is low
* ckb and ckd are CLK inverted and restored; m and mb the master's nodes, s and sb the slave's; mn, mp, rn, sn1,
* sn2 and sp are series nodes.
.SUBCKT elkora__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
XMN0 ckb CLK VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 ckb CLK VPWR VPB pch_hv w=1.0 l=0.5 nf=1
XMN1 ckd ckb VGND VNB nch_hv w=0.5 l=0.5 nf=1
XMP1 ckd ckb VPWR VPB pch_hv w=0.75 l=0.5 nf=1
XMN2 D ckb m VNB nch_hv w=0.42 l=0.5 nf=1
XMP2 D ckd m VPB pch_hv w=0.42 l=0.5 nf=1
XMN3 m ckd mn VNB nch_hv w=0.42 l=0.5 nf=1
XMN4 mn mb VGND VNB nch_hv w=0.42 l=0.5 nf=1
XMP3 m ckb mp VPB pch_hv w=0.42 l=0.5 nf=1
XMP4 mp mb VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMN5 rn RESET_B VGND VNB nch_hv w=1.0 l=0.5 nf=1
XMN6 mb m rn VNB nch_hv w=1.0 l=0.5 nf=1
XMP5 mb RESET_B VPWR VPB pch_hv w=1.0 l=0.5 nf=1
XMP6 mb m VPWR VPB pch_hv w=1.0 l=0.5 nf=1
XMN7 mb ckd s VNB nch_hv w=0.75 l=0.5 nf=1
XMP7 mb ckb s VPB pch_hv w=1.0 l=0.5 nf=1
XMN8 s ckb sn1 VNB nch_hv w=0.42 l=0.5 nf=1
XMN9 sn1 sb sn2 VNB nch_hv w=0.42 l=0.5 nf=1
XMN10 sn2 RESET_B VGND VNB nch_hv w=0.42 l=0.5 nf=1
XMP8 s ckd sp VPB pch_hv w=0.42 l=0.5 nf=1
XMP9 sp sb VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMP10 s RESET_B VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMN11 sb s VGND VNB nch_hv w=0.42 l=0.5 nf=1
XMP11 sb s VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMN12 Q s VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP12 Q s VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__dfrtp_1
