* elkora__dfxtp_1: Q takes D at the rising edge of CLK
* ckb and ckd are CLK inverted and restored; m and mb the master's nodes, s and sb the slave's; mn, mp, sn and sp
* are the keepers' series nodes.
.SUBCKT elkora__dfxtp_1 CLK D Q VGND VNB VPB VPWR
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
XMN5 mb m VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP5 mb m VPWR VPB pch_hv w=1.0 l=0.5 nf=1
XMN6 mb ckd s VNB nch_hv w=0.75 l=0.5 nf=1
XMP6 mb ckb s VPB pch_hv w=1.0 l=0.5 nf=1
XMN7 s ckb sn VNB nch_hv w=0.42 l=0.5 nf=1
XMN8 sn sb VGND VNB nch_hv w=0.42 l=0.5 nf=1
XMP7 s ckd sp VPB pch_hv w=0.42 l=0.5 nf=1
XMP8 sp sb VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMN9 sb s VGND VNB nch_hv w=0.42 l=0.5 nf=1
XMP9 sb s VPWR VPB pch_hv w=0.42 l=0.5 nf=1
XMN10 Q s VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP10 Q s VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__dfxtp_1
