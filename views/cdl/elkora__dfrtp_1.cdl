* Generated from cells/dfrtp_1/dfrtp_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
XMN0 ckb CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMN1 ckd ckb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1
XMP1 ckd ckb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMN2 D ckb m VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP2 D ckd m VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN3 m ckd mn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN4 mn mb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP3 m ckb mp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP4 mp mb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN5 rn RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMN6 mb m rn VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMP5 mb RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMP6 mb m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMN7 mb ckd s VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP7 mb ckb s VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMN8 s ckb sn1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN9 sn1 sb sn2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN10 sn2 RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP8 s ckd sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP9 sp sb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP10 s RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN11 sb s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMP11 sb s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1
XMN12 Q s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP12 Q s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
.ENDS elkora__dfrtp_1
