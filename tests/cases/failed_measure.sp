RC stage whose output never reaches the level that the measure waits for
vin in 0 pwl(0 0 0.1n 0 0.6n 1)
r1 in out 1k
c1 out 0 10f

.control
tran 1p 2n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=LEVEL rise=1
echo "result 0 $&delay"
echo "result end"
.endc
.end
