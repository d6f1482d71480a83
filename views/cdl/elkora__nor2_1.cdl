* Generated from cells/nor2_1/nor2_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__nor2_1 A B Y VGND VNB VPB VPWR
XMNA Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMNB Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMPA sp A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.49 l=0.5 nf=1
XMPB Y B sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.49 l=0.5 nf=1
.ENDS elkora__nor2_1
