* Thick-oxide inverter with an antenna diode on its input
.SUBCKT inv_hv A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB nch_hv w=0.75 l=0.5 nf=1
XM2 Y A VPWR VPB pch_hv
+ w=1.5 l=0.5 nf=1
XD1 VNB A ndio_hv area=0.2 perim=1.8
.ENDS inv_hv
