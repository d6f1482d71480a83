* elkora__spare_1: spare inverter, nand2 and nor2 with a tie of their own, for a metal change
* The block ties every input to LO of the same instance. sn and sp are the series nodes, ng and pg the tie's.
.SUBCKT elkora__spare_1 INV_A NOR_A NOR_B NAND_A NAND_B INV_Y NOR_Y NAND_Y HI LO VGND VNB VPB VPWR
XMN0 INV_Y INV_A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP0 INV_Y INV_A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMN1 NOR_Y NOR_A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN2 NOR_Y NOR_B VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP1 sp NOR_A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP2 NOR_Y NOR_B sp VPB pch_hv w=1.5 l=0.5 nf=1
XMN3 sn NAND_A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN4 NAND_Y NAND_B sn VNB nch_hv w=0.75 l=0.5 nf=1
XMP3 NAND_Y NAND_A VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP4 NAND_Y NAND_B VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMN5 ng ng VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMN6 LO pg VGND VNB nch_hv w=0.75 l=0.5 nf=1
XMP5 HI ng VPWR VPB pch_hv w=1.5 l=0.5 nf=1
XMP6 pg pg VPWR VPB pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__spare_1
