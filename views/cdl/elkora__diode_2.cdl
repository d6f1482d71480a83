* Generated from cells/diode_2/diode_2.sp by elkora.netlist, do not edit
.SUBCKT elkora__diode_2 DIODE VGND VNB VPB VPWR
XD1 VNB DIODE sky130_fd_pr__diode_pw2nd_11v0 area=0.3737 perim=2.76
.ENDS elkora__diode_2
