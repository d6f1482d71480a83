* elkora__diode_2: antenna diode, cathode on DIODE, anode on the substrate (VNB)
.SUBCKT elkora__diode_2 DIODE VGND VNB VPB VPWR
XD1 VNB DIODE ndio_hv area=0.3737 perim=2.76
.ENDS elkora__diode_2
