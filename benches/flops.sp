* Elkora flip-flops dfxtp_1 and dfrtp_1: clock to Q, setup, hold, recovery, energy a cycle, input capacitance
* Inputs are linear ramps of 0.2 ns between 20 and 80 percent, Q carries 10 fF, and delays and offsets are taken at
* 50 percent. Each flop has a supply of its own, so its charge is read alone.

vpwr_x vdd_x 0 {vdd}
vpwr_r vdd_r 0 {vdd}

* DRIVERS, set by the control block
vclk_x clk_x 0 pwl(0 0 1 0)
vd_x d_x 0 pwl(0 0 1 0)
vclk_r clk_r 0 pwl(0 0 1 0)
vd_r d_r 0 pwl(0 0 1 0)
vreset_r reset_r 0 pwl(0 0 1 0)

* FLOPS, body pins on the rails as a row's taps tie them
xdfxtp clk_x d_x q_x 0 0 vdd_x vdd_x elkora__dfxtp_1
xdfrtp clk_r d_r reset_r q_r 0 0 vdd_r vdd_r elkora__dfrtp_1
cload_x q_x 0 10f
cload_r q_r 0 10f

.control
set noaskquit

* CONSTANTS, in seconds and volts, kept in the const plot so that destroy all leaves them
let vdd = @vpwr_x[dc]
let half = vdd / 2
let low_level = 0.2 * vdd
let high_level = 0.8 * vdd
let ramp = 0.2e-9 / 0.6
let half_ramp = ramp / 2
let load = 10e-15
let largest_step = 2e-12
let delay_x = 0
let delay_r = 0
let last_x = 0
let last_r = 0
let limit_x = 0
let limit_r = 0
let figure = 0

* SEARCH TIMING
* CLK rises at 0.5 ns, falls at 2.5 ns and rises again at 6.5 ns, the edge measured. D takes its first level at
* 3.1 ns, while the master is open, and its second at the offset from that edge. Offsets are whole ps.
let edge_ps = 6500
let first_ps = 3100
let pass_ps = 3000
let fail_ps = -2500
let search_stop = 10.5e-9
let search_seek = 6.0e-9
let edge_0 = 0.5e-9
let edge_1 = 2.5e-9
let edge_2 = edge_ps * 1e-12
let first = first_ps * 1e-12

* SEARCHES
* 0 setup of D rising, 1 setup of D falling, 2 hold of D rising, 3 hold of D falling, 4 recovery of RESET_B.
* D starts at start_level, takes middle_level at the first step and end_level at the offset, before the edge or,
* where after is 1, behind it; Q must end at q_level. An offset passes when Q ends there and its delay is within
* 110 percent of the delay at pass_ps. Step 0 is that reference and step 1 the far side, which must fail.
compose start_level values 0 1 1 0 1
compose middle_level values 0 1 0 1 1
compose end_level values 1 0 1 0 1
compose after values 0 0 1 1 0
compose q_level values 1 0 0 1 1
let search = 0
while search lt 5
  let d_start = start_level[search] * vdd
  let d_middle = middle_level[search] * vdd
  let d_end = end_level[search] * vdd
  let q_end = q_level[search] * vdd
  let sign = 2 * after[search] - 1
  let pass_x = pass_ps
  let pass_r = pass_ps
  let fail_x = fail_ps
  let fail_r = fail_ps
  let sound_x = 1
  let sound_r = 1
  let step = 0
  while step lt 15
    if step eq 0
      let offset_x = pass_ps
      let offset_r = pass_ps
    end
    if step eq 1
      let offset_x = fail_ps
      let offset_r = fail_ps
    end
    if step gt 1
      let offset_x = floor((pass_x + fail_x) / 2)
      let offset_r = floor((pass_r + fail_r) / 2)
    end
    let at_x = (edge_ps + sign * offset_x) * 1e-12
    let at_r = (edge_ps + sign * offset_r) * 1e-12
    let t0 = edge_0 - half_ramp
    let t1 = edge_0 + half_ramp
    let t2 = edge_1 - half_ramp
    let t3 = edge_1 + half_ramp
    let t4 = edge_2 - half_ramp
    let t5 = edge_2 + half_ramp
    let f0 = first - half_ramp
    let f1 = first + half_ramp
    let x0 = at_x - half_ramp
    let x1 = at_x + half_ramp
    let r0 = at_r - half_ramp
    let r1 = at_r + half_ramp
    alter vclk_x pwl = [ 0 0 $&t0 0 $&t1 $&vdd $&t2 $&vdd $&t3 0 $&t4 0 $&t5 $&vdd 1e-6 $&vdd ]
    alter vclk_r pwl = [ 0 0 $&t0 0 $&t1 $&vdd $&t2 $&vdd $&t3 0 $&t4 0 $&t5 $&vdd 1e-6 $&vdd ]
    alter vd_x pwl = [ 0 $&d_start $&f0 $&d_start $&f1 $&d_middle $&x0 $&d_middle $&x1 $&d_end 1e-6 $&d_end ]
    if search lt 4
      alter vd_r pwl = [ 0 $&d_start $&f0 $&d_start $&f1 $&d_middle $&r0 $&d_middle $&r1 $&d_end 1e-6 $&d_end ]
      alter vreset_r pwl = [ 0 $&vdd 1e-6 $&vdd ]
    else
      alter vd_r pwl = [ 0 $&vdd 1e-6 $&vdd ]
      alter vreset_r pwl = [ 0 0 $&r0 0 $&r1 $&vdd 1e-6 $&vdd ]
    end
    tran 1p $&search_stop 0 $&largest_step
    let search_delay_x = 1
    let search_delay_r = 1
    meas tran search_delay_x trig v(clk_x) val=$&half rise=2 targ v(q_x) val=$&half cross=1 td=$&search_seek
    meas tran search_delay_r trig v(clk_r) val=$&half rise=2 targ v(q_r) val=$&half cross=1 td=$&search_seek
    let delay_x = search_delay_x
    let delay_r = search_delay_r
    let q_now_x = v(q_x)
    let q_now_r = v(q_r)
    let last_x = q_now_x[length(q_now_x) - 1]
    let last_r = q_now_r[length(q_now_r) - 1]
    destroy all
    if step eq 0
      let limit_x = 1.1 * delay_x
      let limit_r = 1.1 * delay_r
    end
    let good_x = (delay_x le limit_x) * (abs(last_x - q_end) lt (0.1 * vdd))
    let good_r = (delay_r le limit_r) * (abs(last_r - q_end) lt (0.1 * vdd))
    if step eq 0
      let sound_x = sound_x * good_x
      let sound_r = sound_r * good_r
    end
    if step eq 1
      let sound_x = sound_x * (1 - good_x)
      let sound_r = sound_r * (1 - good_r)
    end
    if step gt 1
      if good_x
        let pass_x = offset_x
      else
        let fail_x = offset_x
      end
      if good_r
        let pass_r = offset_r
      else
        let fail_r = offset_r
      end
    end
    let step = step + 1
  end

  * A search whose reference fails or whose far side passes prints no figure.
  if search eq 0
    if sound_x
      echo "dfxtp_setup_rise_ps = $&pass_x"
    end
    if sound_r
      echo "dfrtp_setup_rise_ps = $&pass_r"
    end
  end
  if search eq 1
    if sound_x
      echo "dfxtp_setup_fall_ps = $&pass_x"
    end
    if sound_r
      echo "dfrtp_setup_fall_ps = $&pass_r"
    end
  end
  if search eq 2
    if sound_x
      echo "dfxtp_hold_rise_ps = $&pass_x"
    end
    if sound_r
      echo "dfrtp_hold_rise_ps = $&pass_r"
    end
  end
  if search eq 3
    if sound_x
      echo "dfxtp_hold_fall_ps = $&pass_x"
    end
    if sound_r
      echo "dfrtp_hold_fall_ps = $&pass_r"
    end
  end
  if search eq 4
    if sound_r
      echo "dfrtp_recovery_ps = $&pass_r"
    end
  end
  let search = search + 1
end

* CYCLE TIMING
* CLK rises at 1, 11, 21 and 31 ns and falls at 6, 16 and 26 ns; two cycles are read from 7.5 to 27.5 ns. With Q
* toggling, D rises at 8 ns and falls at 18 ns, so Q rises after 11 ns and falls after 21 ns. Quiet, D stays at 0,
* and dfrtp_1's RESET_B falls at 29 ns and rises at 32 ns for its capacitance.
let cycle_start = 7.5e-9
let cycle_end = 27.5e-9
let c1a = 1e-9 - half_ramp
let c1b = 1e-9 + half_ramp
let c6a = 6e-9 - half_ramp
let c6b = 6e-9 + half_ramp
let c11a = 11e-9 - half_ramp
let c11b = 11e-9 + half_ramp
let c16a = 16e-9 - half_ramp
let c16b = 16e-9 + half_ramp
let c21a = 21e-9 - half_ramp
let c21b = 21e-9 + half_ramp
let c26a = 26e-9 - half_ramp
let c26b = 26e-9 + half_ramp
let c31a = 31e-9 - half_ramp
let c31b = 31e-9 + half_ramp
let d8a = 8e-9 - half_ramp
let d8b = 8e-9 + half_ramp
let d18a = 18e-9 - half_ramp
let d18b = 18e-9 + half_ramp
let r29a = 29e-9 - half_ramp
let r29b = 29e-9 + half_ramp
let r32a = 32e-9 - half_ramp
let r32b = 32e-9 + half_ramp
alter vclk_x pwl = [ 0 0 $&c1a 0 $&c1b $&vdd $&c6a $&vdd $&c6b 0 $&c11a 0 $&c11b $&vdd $&c16a $&vdd $&c16b 0 $&c21a 0 $&c21b $&vdd $&c26a $&vdd $&c26b 0 $&c31a 0 $&c31b $&vdd 1e-6 $&vdd ]
alter vclk_r pwl = [ 0 0 $&c1a 0 $&c1b $&vdd $&c6a $&vdd $&c6b 0 $&c11a 0 $&c11b $&vdd $&c16a $&vdd $&c16b 0 $&c21a 0 $&c21b $&vdd $&c26a $&vdd $&c26b 0 $&c31a 0 $&c31b $&vdd 1e-6 $&vdd ]

* TOGGLING
alter vd_x pwl = [ 0 0 $&d8a 0 $&d8b $&vdd $&d18a $&vdd $&d18b 0 1e-6 0 ]
alter vd_r pwl = [ 0 0 $&d8a 0 $&d8b $&vdd $&d18a $&vdd $&d18b 0 1e-6 0 ]
alter vreset_r pwl = [ 0 $&vdd 1e-6 $&vdd ]
tran 1p 34e-9 0 $&largest_step
meas tran charge_x integ i(vpwr_x) from=$&cycle_start to=$&cycle_end
meas tran charge_r integ i(vpwr_r) from=$&cycle_start to=$&cycle_end
meas tran rise_x trig v(clk_x) val=$&half rise=2 targ v(q_x) val=$&half rise=1 td=10.5e-9
meas tran fall_x trig v(clk_x) val=$&half rise=3 targ v(q_x) val=$&half fall=1 td=20.5e-9
meas tran rise_r trig v(clk_r) val=$&half rise=2 targ v(q_r) val=$&half rise=1 td=10.5e-9
meas tran fall_r trig v(clk_r) val=$&half rise=3 targ v(q_r) val=$&half fall=1 td=20.5e-9
meas tran rise_slew_x trig v(q_x) val=$&low_level rise=1 td=10.5e-9 targ v(q_x) val=$&high_level rise=1 td=10.5e-9
meas tran fall_slew_x trig v(q_x) val=$&high_level fall=1 td=20.5e-9 targ v(q_x) val=$&low_level fall=1 td=20.5e-9
meas tran rise_slew_r trig v(q_r) val=$&low_level rise=1 td=10.5e-9 targ v(q_r) val=$&high_level rise=1 td=10.5e-9
meas tran fall_slew_r trig v(q_r) val=$&high_level fall=1 td=20.5e-9 targ v(q_r) val=$&low_level fall=1 td=20.5e-9
meas tran d_rise_x integ i(vd_x) from=7.5e-9 to=9.5e-9
meas tran d_fall_x integ i(vd_x) from=17.5e-9 to=19.5e-9
meas tran d_rise_r integ i(vd_r) from=7.5e-9 to=9.5e-9
meas tran d_fall_r integ i(vd_r) from=17.5e-9 to=19.5e-9
let figure = rise_x * 1e12
echo "dfxtp_clk_to_q_rise_ps = $&figure"
let figure = fall_x * 1e12
echo "dfxtp_clk_to_q_fall_ps = $&figure"
let figure = rise_r * 1e12
echo "dfrtp_clk_to_q_rise_ps = $&figure"
let figure = fall_r * 1e12
echo "dfrtp_clk_to_q_fall_ps = $&figure"
let figure = rise_slew_x * 1e12
echo "dfxtp_q_rise_slew_ps = $&figure"
let figure = fall_slew_x * 1e12
echo "dfxtp_q_fall_slew_ps = $&figure"
let figure = rise_slew_r * 1e12
echo "dfrtp_q_rise_slew_ps = $&figure"
let figure = fall_slew_r * 1e12
echo "dfrtp_q_fall_slew_ps = $&figure"

* Energy a cycle: the supply's charge over two cycles times vdd, halved, less the load's C*V^2/2 of each Q edge.
let figure = (-vdd * charge_x / 2 - load * vdd * vdd / 2) * 1e15
echo "dfxtp_energy_toggle_fj = $&figure"
let figure = (-vdd * charge_r / 2 - load * vdd * vdd / 2) * 1e15
echo "dfrtp_energy_toggle_fj = $&figure"

* D's charge reaches the master through its open gate, so it is the driver's and is given as a capacitance.
let figure = (d_fall_x - d_rise_x) / vdd / 2 * 1e15
echo "dfxtp_d_cap_ff = $&figure"
let figure = (d_fall_r - d_rise_r) / vdd / 2 * 1e15
echo "dfrtp_d_cap_ff = $&figure"
destroy all

* QUIET
alter vd_x pwl = [ 0 0 1e-6 0 ]
alter vd_r pwl = [ 0 0 1e-6 0 ]
alter vreset_r pwl = [ 0 $&vdd $&r29a $&vdd $&r29b 0 $&r32a 0 $&r32b $&vdd 1e-6 $&vdd ]
tran 1p 34e-9 0 $&largest_step
meas tran charge_x integ i(vpwr_x) from=$&cycle_start to=$&cycle_end
meas tran charge_r integ i(vpwr_r) from=$&cycle_start to=$&cycle_end
meas tran clk_rise_x integ i(vclk_x) from=10.5e-9 to=12.5e-9
meas tran clk_fall_x integ i(vclk_x) from=15.5e-9 to=17.5e-9
meas tran clk_rise_r integ i(vclk_r) from=10.5e-9 to=12.5e-9
meas tran clk_fall_r integ i(vclk_r) from=15.5e-9 to=17.5e-9
meas tran reset_fall_r integ i(vreset_r) from=28.5e-9 to=30.5e-9
meas tran reset_rise_r integ i(vreset_r) from=31.5e-9 to=33.5e-9
let figure = -vdd * charge_x / 2 * 1e15
echo "dfxtp_energy_quiet_fj = $&figure"
let figure = -vdd * charge_r / 2 * 1e15
echo "dfrtp_energy_quiet_fj = $&figure"

* Input capacitance: the driver's charge over a swing, the mean of the rising and the falling edge.
let figure = (clk_fall_x - clk_rise_x) / vdd / 2 * 1e15
echo "dfxtp_clk_cap_ff = $&figure"
let figure = (clk_fall_r - clk_rise_r) / vdd / 2 * 1e15
echo "dfrtp_clk_cap_ff = $&figure"
let figure = (reset_fall_r - reset_rise_r) / vdd / 2 * 1e15
echo "dfrtp_reset_b_cap_ff = $&figure"
destroy all

* RESET TO Q
* D at 1; CLK rises at 1 ns and falls at 6 ns; RESET_B falls at 8 ns with CLK low and rises at 10 ns; CLK rises at
* 11 ns, so Q is 1 again, and RESET_B falls at 13 ns with CLK high.
let r8a = 8e-9 - half_ramp
let r8b = 8e-9 + half_ramp
let r10a = 10e-9 - half_ramp
let r10b = 10e-9 + half_ramp
let r13a = 13e-9 - half_ramp
let r13b = 13e-9 + half_ramp
alter vclk_r pwl = [ 0 0 $&c1a 0 $&c1b $&vdd $&c6a $&vdd $&c6b 0 $&c11a 0 $&c11b $&vdd 1e-6 $&vdd ]
alter vd_r pwl = [ 0 $&vdd 1e-6 $&vdd ]
alter vreset_r pwl = [ 0 $&vdd $&r8a $&vdd $&r8b 0 $&r10a 0 $&r10b $&vdd $&r13a $&vdd $&r13b 0 1e-6 0 ]
tran 1p 16e-9 0 $&largest_step
meas tran clear_low trig v(reset_r) val=$&half fall=1 targ v(q_r) val=$&half fall=1 td=7.5e-9
meas tran clear_high trig v(reset_r) val=$&half fall=2 targ v(q_r) val=$&half fall=1 td=12.5e-9
let figure = clear_low * 1e12
echo "dfrtp_reset_to_q_clk_low_ps = $&figure"
let figure = clear_high * 1e12
echo "dfrtp_reset_to_q_clk_high_ps = $&figure"
destroy all

.endc
.end
