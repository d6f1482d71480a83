* elkora__spare_1: spare inverter, nand2 and nor2 with a tie of their own, for a metal change
* The block ties every input to LO of the same instance. sn and sp are the series nodes, ng and pg the tie's.
.SUBCKT elkora__spare_1 INV_A NOR_A NOR_B NAND_A NAND_B INV_Y NOR_Y NAND_Y HI LO VGND VPWR
XMN0 INV_Y INV_A VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMP0 INV_Y INV_A VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
XMN1 NOR_Y NOR_A VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMN2 NOR_Y NOR_B VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMP1 sp NOR_A VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
XMP2 NOR_Y NOR_B sp VPWR pch_hv w=1.5 l=0.5 nf=1
XMN3 sn NAND_A VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMN4 NAND_Y NAND_B sn VGND nch_hv w=0.75 l=0.5 nf=1
XMP3 NAND_Y NAND_A VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
XMP4 NAND_Y NAND_B VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
XMN5 ng ng VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMN6 LO pg VGND VGND nch_hv w=0.75 l=0.5 nf=1
XMP5 HI ng VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
XMP6 pg pg VPWR VPWR pch_hv w=1.5 l=0.5 nf=1
.ENDS elkora__spare_1
