* Elkora logic cells at the kit's anchor point: 0.2 ns input slew (20 to 80 percent), 10 fF load, and 40 fF on
* the drives 4 and 8
* Each arc has its own cell and supply. Delays at 50 percent. Internal energy is the supply energy of one rise and
* one fall of the output, less the load's C*V^2 and the leakage over the same 10 ns.
* signoff supplies vdd, the models and the extracted cells, so the deck runs only through it:
* signoff sim signoff/elkora.toml anchors

.param cload=10f cwide=40f ramp={0.2n/0.6} trise=1n tfall=6n window=10n

* STIMULUS, one up and one down edge
vinput in 0 pwl(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)
vhigh high 0 {vdd}

* CELLS
vinverter supply_inverter 0 {vdd}
xinverter in out_inverter 0 0 supply_inverter supply_inverter elkora__inv_1
cinverter out_inverter 0 {cload}
vbuffer supply_buffer 0 {vdd}
xbuffer in out_buffer 0 0 supply_buffer supply_buffer elkora__buf_2
cbuffer out_buffer 0 {cload}
vnand_a supply_nand_a 0 {vdd}
xnand_a in high out_nand_a 0 0 supply_nand_a supply_nand_a elkora__nand2_1
cnand_a out_nand_a 0 {cload}
vnand_b supply_nand_b 0 {vdd}
xnand_b high in out_nand_b 0 0 supply_nand_b supply_nand_b elkora__nand2_1
cnand_b out_nand_b 0 {cload}
vnor_a supply_nor_a 0 {vdd}
xnor_a in 0 out_nor_a 0 0 supply_nor_a supply_nor_a elkora__nor2_1
cnor_a out_nor_a 0 {cload}
vnor_b supply_nor_b 0 {vdd}
xnor_b 0 in out_nor_b 0 0 supply_nor_b supply_nor_b elkora__nor2_1
cnor_b out_nor_b 0 {cload}

* DRIVES
vsupply_inv_2 supply_inv_2 0 {vdd}
xinv_2 in out_inv_2 0 0 supply_inv_2 supply_inv_2 elkora__inv_2
cinv_2 out_inv_2 0 {cload}
vsupply_inv_4 supply_inv_4 0 {vdd}
xinv_4 in out_inv_4 0 0 supply_inv_4 supply_inv_4 elkora__inv_4
cinv_4 out_inv_4 0 {cload}
vsupply_inv_4_40f supply_inv_4_40f 0 {vdd}
xinv_4_40f in out_inv_4_40f 0 0 supply_inv_4_40f supply_inv_4_40f elkora__inv_4
cinv_4_40f out_inv_4_40f 0 {cwide}
vsupply_buf_1 supply_buf_1 0 {vdd}
xbuf_1 in out_buf_1 0 0 supply_buf_1 supply_buf_1 elkora__buf_1
cbuf_1 out_buf_1 0 {cload}
vsupply_buf_4 supply_buf_4 0 {vdd}
xbuf_4 in out_buf_4 0 0 supply_buf_4 supply_buf_4 elkora__buf_4
cbuf_4 out_buf_4 0 {cload}
vsupply_buf_4_40f supply_buf_4_40f 0 {vdd}
xbuf_4_40f in out_buf_4_40f 0 0 supply_buf_4_40f supply_buf_4_40f elkora__buf_4
cbuf_4_40f out_buf_4_40f 0 {cwide}
vsupply_buf_8 supply_buf_8 0 {vdd}
xbuf_8 in out_buf_8 0 0 supply_buf_8 supply_buf_8 elkora__buf_8
cbuf_8 out_buf_8 0 {cload}
vsupply_buf_8_40f supply_buf_8_40f 0 {vdd}
xbuf_8_40f in out_buf_8_40f 0 0 supply_buf_8_40f supply_buf_8_40f elkora__buf_8
cbuf_8_40f out_buf_8_40f 0 {cwide}

.tran 2p 11n

* DELAYS, output rise after the input fall and output fall after the input rise (buf_2 the other way round)
.meas tran inv_rise trig v(in) val={vdd/2} fall=1 targ v(out_inverter) val={vdd/2} rise=1
.meas tran inv_fall trig v(in) val={vdd/2} rise=1 targ v(out_inverter) val={vdd/2} fall=1
.meas tran buf_rise trig v(in) val={vdd/2} rise=1 targ v(out_buffer) val={vdd/2} rise=1
.meas tran buf_fall trig v(in) val={vdd/2} fall=1 targ v(out_buffer) val={vdd/2} fall=1
.meas tran nda_rise trig v(in) val={vdd/2} fall=1 targ v(out_nand_a) val={vdd/2} rise=1
.meas tran nda_fall trig v(in) val={vdd/2} rise=1 targ v(out_nand_a) val={vdd/2} fall=1
.meas tran ndb_rise trig v(in) val={vdd/2} fall=1 targ v(out_nand_b) val={vdd/2} rise=1
.meas tran ndb_fall trig v(in) val={vdd/2} rise=1 targ v(out_nand_b) val={vdd/2} fall=1
.meas tran nra_rise trig v(in) val={vdd/2} fall=1 targ v(out_nor_a) val={vdd/2} rise=1
.meas tran nra_fall trig v(in) val={vdd/2} rise=1 targ v(out_nor_a) val={vdd/2} fall=1
.meas tran nrb_rise trig v(in) val={vdd/2} fall=1 targ v(out_nor_b) val={vdd/2} rise=1
.meas tran nrb_fall trig v(in) val={vdd/2} rise=1 targ v(out_nor_b) val={vdd/2} fall=1

* DRIVES, inverters as inv_1 and buffers as buf_2
.meas tran inv_2_rise trig v(in) val={vdd/2} fall=1 targ v(out_inv_2) val={vdd/2} rise=1
.meas tran inv_2_fall trig v(in) val={vdd/2} rise=1 targ v(out_inv_2) val={vdd/2} fall=1
.meas tran inv_4_rise trig v(in) val={vdd/2} fall=1 targ v(out_inv_4) val={vdd/2} rise=1
.meas tran inv_4_fall trig v(in) val={vdd/2} rise=1 targ v(out_inv_4) val={vdd/2} fall=1
.meas tran inv_4_40f_rise trig v(in) val={vdd/2} fall=1 targ v(out_inv_4_40f) val={vdd/2} rise=1
.meas tran inv_4_40f_fall trig v(in) val={vdd/2} rise=1 targ v(out_inv_4_40f) val={vdd/2} fall=1
.meas tran buf_1_rise trig v(in) val={vdd/2} rise=1 targ v(out_buf_1) val={vdd/2} rise=1
.meas tran buf_1_fall trig v(in) val={vdd/2} fall=1 targ v(out_buf_1) val={vdd/2} fall=1
.meas tran buf_4_rise trig v(in) val={vdd/2} rise=1 targ v(out_buf_4) val={vdd/2} rise=1
.meas tran buf_4_fall trig v(in) val={vdd/2} fall=1 targ v(out_buf_4) val={vdd/2} fall=1
.meas tran buf_4_40f_rise trig v(in) val={vdd/2} rise=1 targ v(out_buf_4_40f) val={vdd/2} rise=1
.meas tran buf_4_40f_fall trig v(in) val={vdd/2} fall=1 targ v(out_buf_4_40f) val={vdd/2} fall=1
.meas tran buf_8_rise trig v(in) val={vdd/2} rise=1 targ v(out_buf_8) val={vdd/2} rise=1
.meas tran buf_8_fall trig v(in) val={vdd/2} fall=1 targ v(out_buf_8) val={vdd/2} fall=1
.meas tran buf_8_40f_rise trig v(in) val={vdd/2} rise=1 targ v(out_buf_8_40f) val={vdd/2} rise=1
.meas tran buf_8_40f_fall trig v(in) val={vdd/2} fall=1 targ v(out_buf_8_40f) val={vdd/2} fall=1

* SUPPLY CHARGE over both edges, and the leakage current before the first
.meas tran inv_q integ i(vinverter) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_q integ i(vbuffer) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nda_q integ i(vnand_a) from={trise-0.1n} to={trise-0.1n+window}
.meas tran ndb_q integ i(vnand_b) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nra_q integ i(vnor_a) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nrb_q integ i(vnor_b) from={trise-0.1n} to={trise-0.1n+window}
.meas tran inv_il avg i(vinverter) from=0.5n to=0.9n
.meas tran buf_il avg i(vbuffer) from=0.5n to=0.9n
.meas tran nda_il avg i(vnand_a) from=0.5n to=0.9n
.meas tran ndb_il avg i(vnand_b) from=0.5n to=0.9n
.meas tran nra_il avg i(vnor_a) from=0.5n to=0.9n
.meas tran nrb_il avg i(vnor_b) from=0.5n to=0.9n
.meas tran inv_2_q integ i(vsupply_inv_2) from={trise-0.1n} to={trise-0.1n+window}
.meas tran inv_4_q integ i(vsupply_inv_4) from={trise-0.1n} to={trise-0.1n+window}
.meas tran inv_4_40f_q integ i(vsupply_inv_4_40f) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_1_q integ i(vsupply_buf_1) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_4_q integ i(vsupply_buf_4) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_4_40f_q integ i(vsupply_buf_4_40f) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_8_q integ i(vsupply_buf_8) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_8_40f_q integ i(vsupply_buf_8_40f) from={trise-0.1n} to={trise-0.1n+window}
.meas tran inv_2_il avg i(vsupply_inv_2) from=0.5n to=0.9n
.meas tran inv_4_il avg i(vsupply_inv_4) from=0.5n to=0.9n
.meas tran inv_4_40f_il avg i(vsupply_inv_4_40f) from=0.5n to=0.9n
.meas tran buf_1_il avg i(vsupply_buf_1) from=0.5n to=0.9n
.meas tran buf_4_il avg i(vsupply_buf_4) from=0.5n to=0.9n
.meas tran buf_4_40f_il avg i(vsupply_buf_4_40f) from=0.5n to=0.9n
.meas tran buf_8_il avg i(vsupply_buf_8) from=0.5n to=0.9n
.meas tran buf_8_40f_il avg i(vsupply_buf_8_40f) from=0.5n to=0.9n

* FIGURES, the slower pin of a two-input cell
.meas tran inv_1_rise_ps param='inv_rise*1e12'
.meas tran inv_1_fall_ps param='inv_fall*1e12'
.meas tran buf_2_rise_ps param='buf_rise*1e12'
.meas tran buf_2_fall_ps param='buf_fall*1e12'
.meas tran nand2_1_rise_ps param='max(nda_rise,ndb_rise)*1e12'
.meas tran nand2_1_fall_ps param='max(nda_fall,ndb_fall)*1e12'
.meas tran nor2_1_rise_ps param='max(nra_rise,nrb_rise)*1e12'
.meas tran nor2_1_fall_ps param='max(nra_fall,nrb_fall)*1e12'
.meas tran inv_1_energy_fj param='(-vdd*(inv_q-inv_il*window) - cload*vdd*vdd)*1e15'
.meas tran buf_2_energy_fj param='(-vdd*(buf_q-buf_il*window) - cload*vdd*vdd)*1e15'
.meas tran nand2_1_energy_fj param='max(-vdd*(nda_q-nda_il*window), -vdd*(ndb_q-ndb_il*window))*1e15 - cload*vdd*vdd*1e15'
.meas tran nor2_1_energy_fj param='max(-vdd*(nra_q-nra_il*window), -vdd*(nrb_q-nrb_il*window))*1e15 - cload*vdd*vdd*1e15'
.meas tran inv_2_rise_ps param='inv_2_rise*1e12'
.meas tran inv_2_fall_ps param='inv_2_fall*1e12'
.meas tran inv_4_rise_ps param='inv_4_rise*1e12'
.meas tran inv_4_fall_ps param='inv_4_fall*1e12'
.meas tran inv_4_40f_rise_ps param='inv_4_40f_rise*1e12'
.meas tran inv_4_40f_fall_ps param='inv_4_40f_fall*1e12'
.meas tran buf_1_rise_ps param='buf_1_rise*1e12'
.meas tran buf_1_fall_ps param='buf_1_fall*1e12'
.meas tran buf_4_rise_ps param='buf_4_rise*1e12'
.meas tran buf_4_fall_ps param='buf_4_fall*1e12'
.meas tran buf_4_40f_rise_ps param='buf_4_40f_rise*1e12'
.meas tran buf_4_40f_fall_ps param='buf_4_40f_fall*1e12'
.meas tran buf_8_rise_ps param='buf_8_rise*1e12'
.meas tran buf_8_fall_ps param='buf_8_fall*1e12'
.meas tran buf_8_40f_rise_ps param='buf_8_40f_rise*1e12'
.meas tran buf_8_40f_fall_ps param='buf_8_40f_fall*1e12'
.meas tran inv_2_energy_fj param='(-vdd*(inv_2_q-inv_2_il*window) - cload*vdd*vdd)*1e15'
.meas tran inv_4_energy_fj param='(-vdd*(inv_4_q-inv_4_il*window) - cload*vdd*vdd)*1e15'
.meas tran inv_4_40f_energy_fj param='(-vdd*(inv_4_40f_q-inv_4_40f_il*window) - cwide*vdd*vdd)*1e15'
.meas tran buf_1_energy_fj param='(-vdd*(buf_1_q-buf_1_il*window) - cload*vdd*vdd)*1e15'
.meas tran buf_4_energy_fj param='(-vdd*(buf_4_q-buf_4_il*window) - cload*vdd*vdd)*1e15'
.meas tran buf_4_40f_energy_fj param='(-vdd*(buf_4_40f_q-buf_4_40f_il*window) - cwide*vdd*vdd)*1e15'
.meas tran buf_8_energy_fj param='(-vdd*(buf_8_q-buf_8_il*window) - cload*vdd*vdd)*1e15'
.meas tran buf_8_40f_energy_fj param='(-vdd*(buf_8_40f_q-buf_8_40f_il*window) - cwide*vdd*vdd)*1e15'
.end
