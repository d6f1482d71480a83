* Model library in the form of the kit's combined library, whose thick-oxide devices carry no mismatch term.
* The nfet's threshold has no MC_MM_SWITCH term at all; the pfet's has one whose coefficient is zero.

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 0
.param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 0.0

.option scale=1.0u

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5*(0.10*8/l+0.90)}
.model nhv_model nmos
+ level = 54 version = 4.5 toxe = 1.16E-8 epsrox = 3.9 vth0 = 0.79
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model phv_model pmos
+ level = 54 version = 4.5 toxe = 1.175E-8 epsrox = 3.9 vth0 = -1.01
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__diode_pw2nd_11v0 a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__diode_pw2nd_11v0 a c ndiode_h area = {area} pj = {perim}
.model ndiode_h d
+ level = 3 js = 3.75e-016 n = 1.0773
.ends sky130_fd_pr__diode_pw2nd_11v0
.endl tt
