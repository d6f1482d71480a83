* Generated from cells/decap_4/decap_4.sp by elkora.netlist, do not edit
.SUBCKT elkora__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.01 l=0.975 nf=1
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.975 nf=1
.ENDS elkora__decap_4
