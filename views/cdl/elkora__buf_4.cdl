* Generated from cells/buf_4/buf_4.sp by elkora.netlist, do not edit
.SUBCKT elkora__buf_4 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 nf=1
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 nf=1
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 nf=1
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5 nf=1
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 nf=1
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 nf=1
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 nf=1
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5 nf=1
.ENDS elkora__buf_4
