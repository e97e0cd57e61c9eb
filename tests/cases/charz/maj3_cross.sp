* je_maj3_1 cross-check: A to Y delay, input charge and supply energy at one point

* models
.lib {models} mos_tt
.temp 25

* device under test
.include "{netlist}"
.param vdd=1.2 slew=0.0966n load=0.0234p
.param ramp={slew / 0.6}
xone a one zero y_one vdd_one 0 je_maj3_1
xtwo a zero one y_two vdd_two 0 je_maj3_1
cone y_one 0 {load}
ctwo y_two 0 {load}

* sources
vone   one     0 {vdd}
vzero  zero    0 0
vsone  vdd_one 0 {vdd}
vstwo  vdd_two 0 {vdd}
va     a       0 pwl(0 0 0.2n 0 '0.2n + ramp' {vdd} 3n {vdd} '3n + ramp' 0)

* step on pin B of a third copy, A high and C low so that Y follows B, for the input charge
xstep one b zero y_step vdd_step 0 je_maj3_1
vsstep vdd_step 0 {vdd}
vb     b        0 pwl(0 0 0.2n 0 0.201n {vdd})

* analysis
.tran 0.5p 6n
.meas tran delay_one   trig v(a) val='vdd/2' rise=1 targ v(y_one) val='vdd/2' rise=1
.meas tran delay_two   trig v(a) val='vdd/2' rise=1 targ v(y_two) val='vdd/2' rise=1
.meas tran charge_one  integ i(vsone) from=0.2n to=3n
.meas tran charge_two  integ i(vstwo) from=0.2n to=3n
.meas tran charge_step integ i(vb)    from=0.1n to=1.5n
.end
