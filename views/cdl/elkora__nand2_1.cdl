* Generated from cells/nand2_1/nand2_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__nand2_1 A B Y VGND VNB VPB VPWR
XMNA sn A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMNB Y B sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMPA Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMPB Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
.ENDS elkora__nand2_1
