Row cells: DC supply current of tap_1 and fill_1 at vdd
* Each cell has a supply of its own, so the current of each source is that cell's alone.

vtap tap_vpwr 0 {vdd}
vfill fill_vpwr 0 {vdd}
xtap 0 tap_vpwr elkora__tap_1
xfill 0 fill_vpwr elkora__fill_1

.control
op
let tap_current_pa = abs(i(vtap)) * 1e12
let fill_current_pa = abs(i(vfill)) * 1e12
print tap_current_pa fill_current_pa
.endc
.end
