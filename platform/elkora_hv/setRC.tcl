# Wires take the per-um values of ORFS's sky130hd setRC.tcl, correlated there against the kit's extraction, since
# our metals and minimum widths are the kit's. Cuts take the kit's technology LEF (sky130_fd_sc_hd__nom.tlef),
# because sky130hd's via3 figure is the kit's via4 resistance.
set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 1.72375e-04 -resistance 8.929e-04
set_layer_rc -layer met2 -capacitance 1.36233e-04 -resistance 8.929e-04
set_layer_rc -layer met3 -capacitance 2.14962e-04 -resistance 1.567e-04
set_layer_rc -layer met4 -capacitance 1.48128e-04 -resistance 1.567e-04

set_layer_rc -via mcon -resistance 9.30e-03
set_layer_rc -via via -resistance 4.50e-03
set_layer_rc -via via2 -resistance 3.41e-03
set_layer_rc -via via3 -resistance 3.41e-03

set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
