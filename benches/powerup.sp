* Elkora flip-flops at power-up: Q at a rail 10 ns after VPWR ramps from 0, with CLK and D low
* Each flop has a supply of its own, ramped in 1 ns or in 100 ns; dfrtp_1's RESET_B rides on its VPWR. The figure
* is Q's distance from the nearer rail over vdd, the worse of the two ramps.

.param fast=1n slow=100n settle=10n

* SUPPLIES
vfast_x fast_x 0 pwl(0 0 {fast} {vdd})
vslow_x slow_x 0 pwl(0 0 {slow} {vdd})
vfast_r fast_r 0 pwl(0 0 {fast} {vdd})
vslow_r slow_r 0 pwl(0 0 {slow} {vdd})

* FLOPS, CLK and D on VGND, body pins on the rails
xfast_x 0 0 q_fast_x 0 0 fast_x fast_x elkora__dfxtp_1
xslow_x 0 0 q_slow_x 0 0 slow_x slow_x elkora__dfxtp_1
xfast_r 0 0 fast_r q_fast_r 0 0 fast_r fast_r elkora__dfrtp_1
xslow_r 0 0 slow_r q_slow_r 0 0 slow_r slow_r elkora__dfrtp_1
cfast_x q_fast_x 0 10f
cslow_x q_slow_x 0 10f
cfast_r q_fast_r 0 10f
cslow_r q_slow_r 0 10f

.tran 10p {slow+settle} 0 100p uic

.meas tran q_fast_x find v(q_fast_x) at={fast+settle}
.meas tran q_slow_x find v(q_slow_x) at={slow+settle}
.meas tran q_fast_r find v(q_fast_r) at={fast+settle}
.meas tran q_slow_r find v(q_slow_r) at={slow+settle}
.meas tran dfxtp_powerup_off_rail param='max(vdd-abs(2*q_fast_x-vdd), vdd-abs(2*q_slow_x-vdd))/2/vdd'
.meas tran dfrtp_powerup_off_rail param='max(vdd-abs(2*q_fast_r-vdd), vdd-abs(2*q_slow_r-vdd))/2/vdd'
.end
