* Stand-in for elkora__dfrtp_1 in the flops bench: as the dfxtp_1 stand-in, cleared while RESET_B is below
* theta * VPWR, so recovery is 90 ps with theta 0.8.
.subckt elkora__dfrtp_1 CLK D RESET_B Q VGND VNB VPB VPWR
bseen seen VGND v = v(D, VGND) > {theta} * v(VPWR, VGND) ? 1 : 0
bclear clear VGND v = v(RESET_B, VGND) < {theta} * v(VPWR, VGND) ? 1 : 0
eclock clock VGND CLK VGND 1
rlag clock lag 10k
clag lag VGND 1f
bwindow window VGND v = (v(CLK, VGND) > v(VPWR, VGND) / 2 && v(lag, VGND) < v(VPWR, VGND) / 2) ? 1 : 0
ssample seen held window VGND fast
sclear held VGND clear VGND strong
cheld held VGND 1f
bhigh high VGND v = v(held, VGND) > 0.5 ? 1 : 0
blow low VGND v = 1 - v(high, VGND)
sup VPWR Q high VGND slow
sdown Q VGND low VGND slow
bkhigh k_high VGND v = v(CLK, VGND) > v(VPWR, VGND) / 2 ? 1 : 0
bklow k_low VGND v = 1 - v(k_high, VGND)
skup VPWR k k_high VGND slow
skdown k VGND k_low VGND slow
ck k VGND {c_e}
cclk CLK VGND {c_clk}
cd D VGND {c_d}
creset RESET_B VGND {c_reset}
.model fast sw vt=0.5 vh=0 ron=1k roff=1e12
.model slow sw vt=0.5 vh=0 ron=20k roff=1e12
.model strong sw vt=0.5 vh=0 ron=100 roff=1e12
.ends elkora__dfrtp_1
