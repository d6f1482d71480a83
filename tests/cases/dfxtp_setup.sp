dfxtp_1 setup sweep: D moves to NEW at each offset ahead of the rising clock edge at 6 ns, after a first edge stored OLD

* MODELS
MODEL_LINES
.include NETLIST
.temp TEMP

* SUPPLIES, STIMULUS AND LOAD
vpwr vpwr 0 VDD
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0 1.05n VDD 3n VDD 3.05n 0)
vd d 0 OLD
cq q 0 LOAD
xflop clk d q vgnd vgnd vpwr vpwr elkora__dfxtp_1

.control
set noaskquit
let edge = 6e-9
let clock_start = edge - CLOCK_RAMP / 2
let clock_end = edge + CLOCK_RAMP / 2
alter vclk pwl = [ 0 0 1e-9 0 1.05e-9 VDD 3e-9 VDD 3.05e-9 0 $&clock_start 0 $&clock_end VDD ]
foreach offset OFFSETS
  let data_start = edge - $offset - DATA_RAMP / 2
  let data_end = edge - $offset + DATA_RAMP / 2
  alter vd pwl = [ 0 OLD $&data_start OLD $&data_end NEW ]
  tran 1e-12 9e-9 0 5e-12
  let delay = -1
  meas tran delay trig v(clk) val=HALF td=5e-9 rise=1 targ v(q) val=HALF td=5e-9 EDGE=1
  echo "offset $offset delay $&delay"
  destroy all
end
echo "sweep done"
.endc
.end
