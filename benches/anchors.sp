* Elkora logic cells at the kit's anchor point: 0.2 ns input slew (20 to 80 percent), 10 fF load
* Each arc has its own cell and supply. Delays at 50 percent. Internal energy is the supply energy of one rise and
* one fall of the output, less the load's C*V^2 and the leakage over the same 10 ns.

.param cload=10f ramp={0.2n/0.6} trise=1n tfall=6n window=10n

* STIMULUS, one up and one down edge
vin in 0 pwl(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)
vinb inb 0 pwl(0 {vdd} {trise} {vdd} {trise+ramp} 0 {tfall} 0 {tfall+ramp} {vdd})
vhigh high 0 {vdd}

* CELLS
vinv sinv 0 {vdd}
xinv in yinv 0 0 sinv sinv elkora__inv_1
cinv yinv 0 {cload}
vbuf sbuf 0 {vdd}
xbuf in ybuf 0 0 sbuf sbuf elkora__buf_2
cbuf ybuf 0 {cload}
vnda snda 0 {vdd}
xnda in high ynda 0 0 snda snda elkora__nand2_1
cnda ynda 0 {cload}
vndb sndb 0 {vdd}
xndb high in yndb 0 0 sndb sndb elkora__nand2_1
cndb yndb 0 {cload}
vnra snra 0 {vdd}
xnra in 0 ynra 0 0 snra snra elkora__nor2_1
cnra ynra 0 {cload}
vnrb snrb 0 {vdd}
xnrb 0 in ynrb 0 0 snrb snrb elkora__nor2_1
cnrb ynrb 0 {cload}

.tran 2p 11n

* DELAYS, output rise after the input fall and output fall after the input rise (buf_2 the other way round)
.meas tran inv_rise trig v(in) val={vdd/2} fall=1 targ v(yinv) val={vdd/2} rise=1
.meas tran inv_fall trig v(in) val={vdd/2} rise=1 targ v(yinv) val={vdd/2} fall=1
.meas tran buf_rise trig v(in) val={vdd/2} rise=1 targ v(ybuf) val={vdd/2} rise=1
.meas tran buf_fall trig v(in) val={vdd/2} fall=1 targ v(ybuf) val={vdd/2} fall=1
.meas tran nda_rise trig v(in) val={vdd/2} fall=1 targ v(ynda) val={vdd/2} rise=1
.meas tran nda_fall trig v(in) val={vdd/2} rise=1 targ v(ynda) val={vdd/2} fall=1
.meas tran ndb_rise trig v(in) val={vdd/2} fall=1 targ v(yndb) val={vdd/2} rise=1
.meas tran ndb_fall trig v(in) val={vdd/2} rise=1 targ v(yndb) val={vdd/2} fall=1
.meas tran nra_rise trig v(in) val={vdd/2} fall=1 targ v(ynra) val={vdd/2} rise=1
.meas tran nra_fall trig v(in) val={vdd/2} rise=1 targ v(ynra) val={vdd/2} fall=1
.meas tran nrb_rise trig v(in) val={vdd/2} fall=1 targ v(ynrb) val={vdd/2} rise=1
.meas tran nrb_fall trig v(in) val={vdd/2} rise=1 targ v(ynrb) val={vdd/2} fall=1

* SUPPLY CHARGE over both edges, and the leakage current before the first
.meas tran inv_q integ i(vinv) from={trise-0.1n} to={trise-0.1n+window}
.meas tran buf_q integ i(vbuf) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nda_q integ i(vnda) from={trise-0.1n} to={trise-0.1n+window}
.meas tran ndb_q integ i(vndb) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nra_q integ i(vnra) from={trise-0.1n} to={trise-0.1n+window}
.meas tran nrb_q integ i(vnrb) from={trise-0.1n} to={trise-0.1n+window}
.meas tran inv_il avg i(vinv) from=0.5n to=0.9n
.meas tran buf_il avg i(vbuf) from=0.5n to=0.9n
.meas tran nda_il avg i(vnda) from=0.5n to=0.9n
.meas tran ndb_il avg i(vndb) from=0.5n to=0.9n
.meas tran nra_il avg i(vnra) from=0.5n to=0.9n
.meas tran nrb_il avg i(vnrb) from=0.5n to=0.9n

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
.end
