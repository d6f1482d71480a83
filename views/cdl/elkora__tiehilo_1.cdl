* Generated from cells/tiehilo_1/tiehilo_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__tiehilo_1 HI LO VGND VNB VPB VPWR
XMN1 ng ng VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMN2 LO pg VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP1 HI ng VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP2 pg pg VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 nf=1
.ENDS elkora__tiehilo_1
