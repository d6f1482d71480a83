* elkora__nand2_1: Y = !(A & B), A at the VGND end of the n stack
.SUBCKT elkora__nand2_1 A B Y VGND VNB VPB VPWR
XMNA sn A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMNB Y B sn VNB nch_hv w=0.75 l=0.5 nf=1
XMPA Y A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMPB Y B VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__nand2_1
