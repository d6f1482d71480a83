* Generated from cells/spare_1/spare_1.sp by elkora.netlist, do not edit
.SUBCKT elkora__spare_1 INV_A NOR_A NOR_B NAND_A NAND_B INV_Y NOR_Y NAND_Y HI LO VGND VNB VPB VPWR
XMN0 INV_Y INV_A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP0 INV_Y INV_A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMN1 NOR_Y NOR_A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMN2 NOR_Y NOR_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP1 sp NOR_A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMP2 NOR_Y NOR_B sp VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMN3 sn NAND_A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMN4 NAND_Y NAND_B sn VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP3 NAND_Y NAND_A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMP4 NAND_Y NAND_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMN5 ng ng VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMN6 LO pg VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=1
XMP5 HI ng VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
XMP6 pg pg VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1
.ENDS elkora__spare_1
