* Generated from cells/inv_1/inv_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__inv_1 A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
.ENDS elkora__inv_1
