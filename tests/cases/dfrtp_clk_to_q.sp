dfrtp_1 CLK to Q rise at one table point: a first fast edge stores 0, D rises long before the clock ramp of CLOCK_RAMP (0 to 100 percent) that stores the 1, Q loaded by LOAD alone, every internal step at most STEP

* MODELS
MODEL_LINES
.include NETLIST
.temp TEMP

* SUPPLIES, STIMULUS AND LOAD
vpwr vpwr 0 VDD
vgnd vgnd 0 0
vreset reset_b 0 VDD
vclk clk 0 0
vd d 0 pwl(0 0 4n 0 4.05n VDD)
cq q 0 LOAD
xflop clk d reset_b q vgnd vgnd vpwr vpwr elkora__dfrtp_1

.control
set noaskquit
let edge = 10e-9 + CLOCK_RAMP / 2
let clock_start = edge - CLOCK_RAMP / 2
let clock_end = edge + CLOCK_RAMP / 2
let stop = clock_end + 20e-9
alter vclk pwl = [ 0 0 1e-9 0 1.05e-9 VDD 3e-9 VDD 3.05e-9 0 $&clock_start 0 $&clock_end VDD ]
tran 1e-12 $&stop 0 STEP
let delay = -1
meas tran before find v(q) at=$&clock_start
meas tran delay trig v(clk) val=HALF td=5e-9 rise=1 targ v(q) val=HALF td=5e-9 rise=1
echo "before $&before delay $&delay"
.endc
.end
