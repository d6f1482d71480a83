* elkora__decap_4: VPWR to VGND capacitance, thick-oxide gate capacitors on both bands
.SUBCKT elkora__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB nch_hv w=1.01 l=0.975 nf=1
XMP VPWR VGND VPWR VPB pch_hv w=1.5 l=0.975 nf=1
.ENDS elkora__decap_4
