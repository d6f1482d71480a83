* Stand-in for elkora__dfxtp_1 in the flops bench. It sees D high above theta * VPWR, and samples it until 10 ps
* (an RC lag on CLK) after CLK crosses VPWR / 2. With theta 0.8 and 0.2 ns ramps, setup is 90 ps for a rising D and
* -110 ps for a falling one, hold -90 and 110 ps. Q moves through 20 kohm, so CLK to Q is about 139 ps, and a node k
* of c_e follows CLK between the rails, so the energy a cycle is c_e * vdd^2.
.subckt elkora__dfxtp_1 CLK D Q VGND VNB VPB VPWR
bseen seen VGND v = v(D, VGND) > {theta} * v(VPWR, VGND) ? 1 : 0
eclock clock VGND CLK VGND 1
rlag clock lag 10k
clag lag VGND 1f
bwindow window VGND v = (v(CLK, VGND) > v(VPWR, VGND) / 2 && v(lag, VGND) < v(VPWR, VGND) / 2) ? 1 : 0
ssample seen held window VGND fast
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
.model fast sw vt=0.5 vh=0 ron=1k roff=1e12
.model slow sw vt=0.5 vh=0 ron=20k roff=1e12
.ends elkora__dfxtp_1
