* Stand-in for elkora__dfrtp_1 in the power-up bench: Q is the fraction early of VPWR before 50 ns and late after
.subckt elkora__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
bq Q VGND v = v(VPWR, VGND) * (time < 50e-9 ? {early} : {late})
.ends elkora__dfrtp_1
