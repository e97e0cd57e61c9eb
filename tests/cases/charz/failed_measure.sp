* RC step whose second measure never triggers

* circuit
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 10f

* analysis
.control
tran 1p 200p
meas tran delay1 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran delay2 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 fall=1
echo "charz point 0 0 0"
echo "charz value delay1 $&delay1"
echo "charz value delay2 $&delay2"
quit
.endc
.end
