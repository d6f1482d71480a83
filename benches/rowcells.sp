Row cells: DC supply current of tap, fill and decap cells, decap_4's supply capacitance and the antenna diode both ways
* Each cell has a supply of its own, so the current of each source is that cell's alone.

vtap tap_vpwr 0 {vdd}
vfill1 fill1_vpwr 0 {vdd}
vfill2 fill2_vpwr 0 {vdd}
vfill4 fill4_vpwr 0 {vdd}
vdecap decap_vpwr 0 dc {vdd} ac 1
xtap 0 tap_vpwr elkora__tap_1
xfill1 0 fill1_vpwr elkora__fill_1
xfill2 0 fill2_vpwr elkora__fill_2
xfill4 0 fill4_vpwr elkora__fill_4
xdecap 0 0 decap_vpwr decap_vpwr elkora__decap_4

* DIODE held at vdd for the reverse current, and 10 uA drawn out of a second diode for its forward drop
vreverse reverse 0 {vdd}
xreverse reverse 0 0 vpwr_diode vpwr_diode elkora__diode_2
iforward forward 0 10u
xforward forward 0 0 vpwr_diode vpwr_diode elkora__diode_2
vdiode vpwr_diode 0 {vdd}

.control
* ngspice's default gmin of 1e-12 S would pass 3.3 pA across the reverse-biased diode, more than it leaks.
option gmin=1e-15
op
let tap_current_pa = abs(i(vtap)) * 1e12
let fill_current_pa = abs(i(vfill1)) * 1e12
let fill_2_current_pa = abs(i(vfill2)) * 1e12
let fill_4_current_pa = abs(i(vfill4)) * 1e12
let decap_current_pa = abs(i(vdecap)) * 1e12
let diode_reverse_pa = abs(i(vreverse)) * 1e12
let diode_forward_v = -v(forward)
print tap_current_pa fill_current_pa fill_2_current_pa fill_4_current_pa decap_current_pa
print diode_reverse_pa diode_forward_v

* DECAP capacitance seen by its own source at vdd
ac lin 1 1meg 1meg
let decap_supply_c_ff = abs(imag(i(vdecap))) / (2 * pi * 1meg) * 1e15
print decap_supply_c_ff
.endc
.end
