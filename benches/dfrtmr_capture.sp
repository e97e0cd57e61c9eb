je_dfrtmr_1 capture at the fastest and slowest clock transition
* -----------------------------------------------------------------------------
* dfrtmr_capture.sp    Capture of je_dfrtmr_1 under slow clock edges
* -----------------------------------------------------------------------------

* models
.lib cornerMOSlv.lib mos_tt

* Supply for runs by hand. signoff appends the corner's .param vdd after
* this one, and the last definition wins.
.param vdd=1.2

* clock transitions
* The kit's Liberty gives a transition between 20 % and 80 % of VDD, so the
* straight ramps last the table value divided by 0.6 (31 ps and 4.179 ns).
.param ramp_fast={0.0186n / 0.6}
.param ramp_slow={2.5074n / 0.6}
.param period=12n

* sample windows
* Every window ends 100 ps before the slow clock starts to rise.
.param t_sample=200p
.param lead={ramp_slow / 2 + 100p}

* supply
vsupply vdd 0 {vdd}

* devices under test, one per clock transition
xfast clk_fast d reset_b q_fast vdd 0 je_dfrtmr_1
xslow clk_slow d reset_b q_slow vdd 0 je_dfrtmr_1

* sources
* Both clocks cross VDD/2 at the same times, rising at 6, 18, 30 and 42 ns
* and falling at 12, 24, 36 and 48 ns. D takes its next value at the middle
* of each falling ramp, so the rising edges load 0, 1, 1 and 0 after reset.
* expect holds the value loaded at the previous rising edge.
vreset   reset_b  0 pwl(0 0  1n 0  1.03n {vdd})
vfast    clk_fast 0 pulse(0 {vdd} {6n - ramp_fast / 2} {ramp_fast} {ramp_fast} {6n - ramp_fast} {period})
vslow    clk_slow 0 pulse(0 {vdd} {6n - ramp_slow / 2} {ramp_slow} {ramp_slow} {6n - ramp_slow} {period})
vdata    d        0 pwl(0 0
+                       {12n - ramp_fast / 2} 0      {12n + ramp_fast / 2} {vdd}
+                       {36n - ramp_fast / 2} {vdd}  {36n + ramp_fast / 2} 0
+                       {48n - ramp_fast / 2} 0      {48n + ramp_fast / 2} {vdd})
vexpect  expect   0 pwl(0 0  18n 0  18.03n {vdd}  42n {vdd}  42.03n 0)
vstrobe  strobe   0 pulse(0 1 {6n - lead - t_sample} 1p 1p {t_sample - 1p} {period})

* analysis, 5 ps maximum step
.tran 1p 52n 0 5p

* figures
* The strobe encloses an area of t_sample in each of the five windows, so the
* integral divided by t_sample adds 1 for every instance and window in which
* Q or a copy differs from expect. It rests on no other measure.
.meas tran wrong integ par('(
+ ((abs(v(q_fast)    - v(expect)) > v(vdd)/2) || (abs(v(xfast.q1) - v(expect)) > v(vdd)/2) ||
+  (abs(v(xfast.q2)  - v(expect)) > v(vdd)/2) || (abs(v(xfast.q3) - v(expect)) > v(vdd)/2)) +
+ ((abs(v(q_slow)    - v(expect)) > v(vdd)/2) || (abs(v(xslow.q1) - v(expect)) > v(vdd)/2) ||
+  (abs(v(xslow.q2)  - v(expect)) > v(vdd)/2) || (abs(v(xslow.q3) - v(expect)) > v(vdd)/2))
+ ) * v(strobe) / {t_sample}') from=0 to=52n

.end
