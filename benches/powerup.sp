* Elkora flip-flops at power-up: Q at a rail 10 ns after VPWR ramps from 0, with CLK and D low
* Each flop has a supply of its own, ramped in 1 ns or in 100 ns; dfrtp_1's RESET_B rides on its VPWR. The figure
* is Q's distance from the nearer rail over vdd, the worse of the two ramps.

* SUPPLIES
vfast_x fast_x 0 dc {vdd} pwl(0 0 1n {vdd})
vslow_x slow_x 0 dc {vdd} pwl(0 0 100n {vdd})
vfast_r fast_r 0 dc {vdd} pwl(0 0 1n {vdd})
vslow_r slow_r 0 dc {vdd} pwl(0 0 100n {vdd})

* FLOPS, CLK and D on VGND, body pins on the rails
xfast_x 0 0 q_fast_x 0 0 fast_x fast_x elkora__dfxtp_1
xslow_x 0 0 q_slow_x 0 0 slow_x slow_x elkora__dfxtp_1
xfast_r 0 0 fast_r q_fast_r 0 0 fast_r fast_r elkora__dfrtp_1
xslow_r 0 0 slow_r q_slow_r 0 0 slow_r slow_r elkora__dfrtp_1
cfast_x q_fast_x 0 10f
cslow_x q_slow_x 0 10f
cfast_r q_fast_r 0 10f
cslow_r q_slow_r 0 10f

* Q starts at mid-rail, so a Q that nothing drives reads 0.5 and fails.
.ic v(q_fast_x)={vdd/2} v(q_slow_x)={vdd/2} v(q_fast_r)={vdd/2} v(q_slow_r)={vdd/2}

.control
set noaskquit
let vdd = @vfast_x[dc]
tran 10p 110n 0 100p uic
meas tran q_fast_x find v(q_fast_x) at=11n
meas tran q_slow_x find v(q_slow_x) at=110n
meas tran q_fast_r find v(q_fast_r) at=11n
meas tran q_slow_r find v(q_slow_r) at=110n

* Distance from the nearer rail, (vdd - |2 q - vdd|) / 2, and the worse ramp, (a + b + |a - b|) / 2.
let fast = (vdd - abs(2 * q_fast_x - vdd)) / 2 / vdd
let slow = (vdd - abs(2 * q_slow_x - vdd)) / 2 / vdd
let figure = (fast + slow + abs(fast - slow)) / 2
echo "dfxtp_powerup_off_rail = $&figure"
let fast = (vdd - abs(2 * q_fast_r - vdd)) / 2 / vdd
let slow = (vdd - abs(2 * q_slow_r - vdd)) / 2 / vdd
let figure = (fast + slow + abs(fast - slow)) / 2
echo "dfrtp_powerup_off_rail = $&figure"
.endc
.end
