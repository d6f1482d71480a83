* Elkora spread study: inv_1 switching threshold, tie offsets under 1 uA, decap_4 capacitance at the supply
* The 1 uA drawn from HI and fed into LO is far above the leakage of any fanout a tie drives at 100 C.

vdd vpwr 0 {vdd}

* INVERTER, input swept for the switching threshold
vin a 0 0
xinv a y 0 0 vpwr vpwr elkora__inv_1

* TIE, 1 uA drawn from HI and 1 uA fed into LO
xtie hi lo 0 0 vpwr vpwr elkora__tiehilo_1
ihi hi 0 1u
ilo vpwr lo 1u

* DECAP, biased at the corner's supply as in a row, 1 V AC
vcap cap 0 dc {vdd} ac 1
xcap 0 0 cap cap elkora__decap_4

.control
op
let tie_hi_drop = v(vpwr) - v(hi)
let tie_lo_rise = v(lo)
print tie_hi_drop tie_lo_rise
let supply = v(vpwr)
set supply = $&supply
dc vin 0 $supply 0.5m
meas dc inv_vm when v(y)=v(a)
let inv_vm_frac = inv_vm / $supply
print inv_vm_frac
ac lin 1 1meg 1meg
let decap_c = abs(imag(i(vcap))) / (2 * pi * 1meg) * 1e15
print decap_c
.endc
.end
