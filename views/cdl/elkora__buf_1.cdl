* Generated from cells/buf_1/buf_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__buf_1 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 nf=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 nf=1
.ENDS elkora__buf_1
