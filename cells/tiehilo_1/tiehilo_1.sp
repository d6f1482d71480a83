* elkora__tiehilo_1: HI = 1, LO = 0
* ng is held low by the diode-connected XMN1 and turns XMP1 on; pg is held high by XMP2 and turns XMN2 on.
.SUBCKT elkora__tiehilo_1 HI LO VGND VNB VPB VPWR
XMN1 ng ng VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN2 LO pg VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP1 HI ng VPWR VPB pch_hv w=0.75 l=0.5 nf=1
XMP2 pg pg VPWR VPB pch_hv w=0.75 l=0.5 nf=1
.ENDS elkora__tiehilo_1
