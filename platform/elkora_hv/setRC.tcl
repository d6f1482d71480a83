# GLOBAL ROUTE ESTIMATE
# estimate_parasitics -global_routing joins every pin to the centre of its 7.2 um gcell on met1 and runs the rest
# gcell to gcell, so on our short nets it counts 3.5 times the met1 and 1.2 times the met2 that detailed routing
# draws. The wire capacitances below therefore fold that geometry in. They are the least-squares fit, over the 80
# signal nets of eq4 and tests/cases/eq4_density, of signoff's extracted wire capacitance at ss_100C_3v00 (its
# SPEF) on the estimate's own length per layer, in the run of the RC calibration (2026-12-21). met4 carries too
# little of the global route there to fit alone and shares met3's figure.
# Resistances are the fit of the same SPEF's wire resistance, less its cuts, on the routed length per layer (met4
# again takes met3's). They are about twice the sheet resistance over the minimum width, because signoff extracts
# the slow corner with the kit's max rules, and they move the comparator's paths by less than a picosecond. li1
# keeps ORFS's sky130hd figures, because no signal is routed on it.
set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 4.15e-05 -resistance 1.778e-03
set_layer_rc -layer met2 -capacitance 8.99e-05 -resistance 1.724e-03
set_layer_rc -layer met3 -capacitance 9.29e-05 -resistance 2.73e-04
set_layer_rc -layer met4 -capacitance 9.29e-05 -resistance 2.73e-04

# Cuts take the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), because sky130hd's via3 figure is the kit's via4
# resistance.
set_layer_rc -via mcon -resistance 9.30e-03
set_layer_rc -via via -resistance 4.50e-03
set_layer_rc -via via2 -resistance 3.41e-03
set_layer_rc -via via3 -resistance 3.41e-03

# PLACEMENT ESTIMATE
# Steiner trees come close to the routed lengths, so placement takes the fit of the same extracted capacitance on
# the routed length of each net over all layers (0.139 fF/um, against 0.147, 0.133 and 0.130 on met1 to met3 alone).
set_wire_rc -signal -resistance 1.724e-03 -capacitance 1.388e-04
set_wire_rc -clock -resistance 2.73e-04 -capacitance 1.388e-04
