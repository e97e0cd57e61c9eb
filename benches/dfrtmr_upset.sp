je_dfrtmr_1 single-copy upsets on the slave latch
* -----------------------------------------------------------------------------
* dfrtmr_upset.sp    Single-copy upsets of je_dfrtmr_1 masked at Q
* -----------------------------------------------------------------------------

* models
.lib cornerMOSlv.lib mos_tt

* Supply for runs by hand. signoff appends the corner's .param vdd after
* this one, and the last definition wins.
.param vdd=1.2

* strike
* 120 fC in a double exponential that rises with 5 ps and falls with 50 ps.
* Both delays are equal, which makes the charge i_peak * (tau_fall - tau_rise).
.param charge=120f tau_rise=5p tau_fall=50p t_strike=5.5n
.param i_peak={charge / (tau_fall - tau_rise)}

* devices under test, one per struck copy and stored value
xone1  clk d_one  reset_b q_one1  vdd 0 je_dfrtmr_1
xone2  clk d_one  reset_b q_one2  vdd 0 je_dfrtmr_1
xone3  clk d_one  reset_b q_one3  vdd 0 je_dfrtmr_1
xzero1 clk d_zero reset_b q_zero1 vdd 0 je_dfrtmr_1
xzero2 clk d_zero reset_b q_zero2 vdd 0 je_dfrtmr_1
xzero3 clk d_zero reset_b q_zero3 vdd 0 je_dfrtmr_1

* supply
vsupply vdd 0 {vdd}

* reset, data and clock
* Each data input holds the opposite value at the first edge. The second edge
* then loads the stored value by a transition. The clock is high for 1 ns,
* because the extracted cell at the slow corner needs more than 0.4 ns.
vreset  reset_b 0 pwl(0 0     0.5n 0     0.53n {vdd})
vone    d_one   0 pwl(0 0     2.5n 0     2.53n {vdd})
vzero   d_zero  0 pwl(0 {vdd} 2.5n {vdd} 2.53n 0)
vclock  clk     0 pwl(0 0  1.0n 0  1.03n {vdd}  2.0n {vdd}  2.03n 0
+                          3.5n 0  3.53n {vdd}  4.5n {vdd}  4.53n 0
+                          7.0n 0  7.03n {vdd}  8.0n {vdd}  8.03n 0)

* strikes on the slave latches
* The strike falls with the clock stopped low, while q{k} is held by its gated
* inverter. A stored 1 has the charge drawn out of the node, a stored 0 has it
* pushed in.
ione1   xone1.q1  0         exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})
ione2   xone2.q2  0         exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})
ione3   xone3.q3  0         exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})
izero1  0         xzero1.q1 exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})
izero2  0         xzero2.q2 exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})
izero3  0         xzero3.q3 exp(0 {i_peak} {t_strike} {tau_rise} {t_strike} {tau_fall})

* analysis, 5 ps maximum step
.tran 1p 9n 0 5p

* figures
* Each figure counts the six instances at every time point in one expression
* and rests on no other measure. A struck copy is counted only while the two
* other copies of its instance hold the stored value, to avoid counting a
* failed load as an upset.
.meas tran copies_flipped min par('
+ ((v(xone1.q1)  < v(vdd)/2) && (v(xone1.q2)  > v(vdd)/2) && (v(xone1.q3)  > v(vdd)/2)) +
+ ((v(xone2.q2)  < v(vdd)/2) && (v(xone2.q1)  > v(vdd)/2) && (v(xone2.q3)  > v(vdd)/2)) +
+ ((v(xone3.q3)  < v(vdd)/2) && (v(xone3.q1)  > v(vdd)/2) && (v(xone3.q2)  > v(vdd)/2)) +
+ ((v(xzero1.q1) > v(vdd)/2) && (v(xzero1.q2) < v(vdd)/2) && (v(xzero1.q3) < v(vdd)/2)) +
+ ((v(xzero2.q2) > v(vdd)/2) && (v(xzero2.q1) < v(vdd)/2) && (v(xzero2.q3) < v(vdd)/2)) +
+ ((v(xzero3.q3) > v(vdd)/2) && (v(xzero3.q1) < v(vdd)/2) && (v(xzero3.q2) < v(vdd)/2))')
+ from=6.2n to=6.95n
.meas tran q_wrong max par('
+ (v(q_one1)  < v(vdd)/2) + (v(q_one2)  < v(vdd)/2) + (v(q_one3)  < v(vdd)/2) +
+ (v(q_zero1) > v(vdd)/2) + (v(q_zero2) > v(vdd)/2) + (v(q_zero3) > v(vdd)/2)')
+ from={t_strike} to=9n

.end
