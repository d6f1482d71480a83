* inv_1 switching threshold from one operating point, input tied to output

vdd vpwr 0 {vdd}
xinv vm vm 0 0 vpwr vpwr elkora__inv_1

.control
op
let inv_vm = v(vm)
print inv_vm
.endc
.end
