* Elkora output overshoot: how far each logic output is driven above VPWR and below VGND by its own input edge
* The gate-drain capacitance couples the input edge into the output before the output's own device turns round, so
* the worst case is the fastest input and the lightest load. The input is the fastest slew of the Liberty tables
* (0.05 ns, 20 to 80 percent) and each output carries the smallest table load (0.5 fF), below any real fanout.
* A rising input lifts a high output above VPWR, and a falling input pulls a low output below VGND (the other way
* round for buf_2). Every input is switched alone, the other input of a two-input gate held at its enabling level,
* and spare_1's three gates are driven as a metal change would connect them.

.param cload=0.5f slew=0.05n ramp={slew/0.6} trise=1n tfall=4n

* STIMULUS
vpwr vpwr 0 {vdd}
vinput in 0 pwl(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)

* CELLS
xinverter in out_inverter 0 0 vpwr vpwr elkora__inv_1
xbuffer in out_buffer 0 0 vpwr vpwr elkora__buf_2
xnand_a in vpwr out_nand_a 0 0 vpwr vpwr elkora__nand2_1
xnand_b vpwr in out_nand_b 0 0 vpwr vpwr elkora__nand2_1
xnor_a in 0 out_nor_a 0 0 vpwr vpwr elkora__nor2_1
xnor_b 0 in out_nor_b 0 0 vpwr vpwr elkora__nor2_1
xspare_a in in 0 in vpwr out_spare_inv out_spare_nor_a out_spare_nand_a spare_hi_a spare_lo_a 0 0 vpwr vpwr
+ elkora__spare_1
xspare_b in 0 in vpwr in out_spare_inv_b out_spare_nor_b out_spare_nand_b spare_hi_b spare_lo_b 0 0 vpwr vpwr
+ elkora__spare_1

* LOADS
cinverter out_inverter 0 {cload}
cbuffer out_buffer 0 {cload}
cnand_a out_nand_a 0 {cload}
cnand_b out_nand_b 0 {cload}
cnor_a out_nor_a 0 {cload}
cnor_b out_nor_b 0 {cload}
cspare_inv out_spare_inv 0 {cload}
cspare_nor_a out_spare_nor_a 0 {cload}
cspare_nand_a out_spare_nand_a 0 {cload}
cspare_inv_b out_spare_inv_b 0 {cload}
cspare_nor_b out_spare_nor_b 0 {cload}
cspare_nand_b out_spare_nand_b 0 {cload}

.tran 0.5p 7n 0 0.5p

* EXTREMES of every output over both edges
.meas tran inv_top max v(out_inverter) from=0.5n to=7n
.meas tran buf_top max v(out_buffer) from=0.5n to=7n
.meas tran nda_top max v(out_nand_a) from=0.5n to=7n
.meas tran ndb_top max v(out_nand_b) from=0.5n to=7n
.meas tran nra_top max v(out_nor_a) from=0.5n to=7n
.meas tran nrb_top max v(out_nor_b) from=0.5n to=7n
.meas tran spi_top max v(out_spare_inv) from=0.5n to=7n
.meas tran sna_top max v(out_spare_nor_a) from=0.5n to=7n
.meas tran sda_top max v(out_spare_nand_a) from=0.5n to=7n
.meas tran spj_top max v(out_spare_inv_b) from=0.5n to=7n
.meas tran snb_top max v(out_spare_nor_b) from=0.5n to=7n
.meas tran sdb_top max v(out_spare_nand_b) from=0.5n to=7n
.meas tran inv_low min v(out_inverter) from=0.5n to=7n
.meas tran buf_low min v(out_buffer) from=0.5n to=7n
.meas tran nda_low min v(out_nand_a) from=0.5n to=7n
.meas tran ndb_low min v(out_nand_b) from=0.5n to=7n
.meas tran nra_low min v(out_nor_a) from=0.5n to=7n
.meas tran nrb_low min v(out_nor_b) from=0.5n to=7n
.meas tran spi_low min v(out_spare_inv) from=0.5n to=7n
.meas tran sna_low min v(out_spare_nor_a) from=0.5n to=7n
.meas tran sda_low min v(out_spare_nand_a) from=0.5n to=7n
.meas tran spj_low min v(out_spare_inv_b) from=0.5n to=7n
.meas tran snb_low min v(out_spare_nor_b) from=0.5n to=7n
.meas tran sdb_low min v(out_spare_nand_b) from=0.5n to=7n

* FIGURES, the worst output, in mV past the rail
.meas tran pairs_top param='max(max(nda_top,ndb_top),max(nra_top,nrb_top))'
.meas tran spares_top param='max(max(spi_top,spj_top),max(max(sda_top,sdb_top),max(sna_top,snb_top)))'
.meas tran pairs_low param='min(min(nda_low,ndb_low),min(nra_low,nrb_low))'
.meas tran spares_low param='min(min(spi_low,spj_low),min(min(sda_low,sdb_low),min(sna_low,snb_low)))'
.meas tran output_above_vpwr_mv param='(max(max(inv_top,buf_top),max(pairs_top,spares_top))-vdd)*1e3'
.meas tran output_below_vgnd_mv param='-min(min(inv_low,buf_low),min(pairs_low,spares_low))*1e3'
.end
