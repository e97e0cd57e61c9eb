=========================================
je_dfrtmr_1 upset and capture testbenches
=========================================


1. Circuit
==========

je_dfrtmr_1 holds three rising-edge D flip-flops with asynchronous active-low reset, and Q is the
majority of their stored values. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock, data is loaded at the rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous reset, active low, clears all three copies
   * - Q
     - output
     - majority of the three copies
   * - VDD, VSS
     - supply
     - power and ground

Each copy k (k = 1, 2, 3) is a master-slave flop of 28 transistors with its own clock inverters,
built on the topology of the kit's sg13g2_dfrbpq_1 without its Q buffer. The devices of the copies
are 0.50 um (nMOS) and 0.75 um (pMOS) wide, those of the voter 0.74 um and 1.12 um, and all are
0.13 um long. D, CLK and RESET_B reach only gates, and no two copies share a net other than a pin or
a supply, which ``tests/test_dfrtmr_schematic.py`` checks on the schematic. The nets of copy k are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - net
     - driven by
   * - c{k}n
     - inverter of CLK
   * - c{k}p
     - inverter of c{k}n
   * - d{k}n
     - NAND of D and RESET_B
   * - m{k}
     - master pass gate from d{k}n, open while CLK is low, and a NAND of m{k}n and RESET_B that
       drives only while CLK is high
   * - m{k}n
     - inverter of m{k}
   * - q{k}
     - slave pass gate from m{k}n, open while CLK is high, and an inverter of q{k}n that drives
       only while CLK is low
   * - q{k}n
     - NAND of q{k} and RESET_B

Q is one inverting majority stage on q1n, q2n and q3n, so Q = maj(q1, q2, q3). The node q{k} has
the polarity of Q. While the clock is stopped low the slave holds the state of the copy on q{k}
and q{k}n, and the master follows D.

The binding figures are those of signoff on the netlist that ``signoff extract`` writes from the
94-site layout (section 5). The critical charge, the plants of section 6 and the first runs of
section 5 were simulated on the hand schematic ``cells/je_dfrtmr_1/je_dfrtmr_1.spice``.


2. Upset testbench
==================

The testbench ``benches/dfrtmr_upset.sp`` upsets q{k} of one copy at a time and checks that Q keeps
the stored value. It holds six instances of the cell, one for each struck copy and stored value, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 30

   * - instance
     - stored value
     - struck node
     - charge
   * - xone1
     - 1
     - xone1.q1
     - drawn out of the node
   * - xone2
     - 1
     - xone2.q2
     - drawn out of the node
   * - xone3
     - 1
     - xone3.q3
     - drawn out of the node
   * - xzero1
     - 0
     - xzero1.q1
     - pushed into the node
   * - xzero2
     - 0
     - xzero2.q2
     - pushed into the node
   * - xzero3
     - 0
     - xzero3.q3
     - pushed into the node

All instances share the clock and reset. The three xone instances read D from ``d_one`` and the
three xzero instances from ``d_zero``.

Each strike is an ngspice EXP current source between the struck node and ground. It carries
120 fC in a double exponential with a rise time constant of 5 ps and a fall time constant of 50 ps,
and both of its delays are 5.5 ns.

The critical charge of q1 holding 1 was bisected at typ_1p20V_25C on the schematic, in a scratch
run with ``ngspice -b`` on 2026-12-20 from 12:45:45 to 12:46:24 UTC that is not kept in the project.
The deck held one instance with the first two clock pulses of the sequence below and the strike at
5.5 ns, and a charge counted as an upset when q1 lay below VDD/2 at 6.9 ns. A charge of 11.514 fC
flipped q1 and 11.485 fC did not, so the 120 fC strike is 10.4 times the critical charge. The other
nodes, the stored 0 and the slow corner were not bisected.

Every instance runs through the same sequence in one transient of 9 ns, and the six strikes fall
at the same time. Each data input holds the opposite of its stored value at the first clock edge,
and the second edge then loads the stored value by a transition. The clock is high for 1 ns, a
length kept from the earlier NAND-latch cell, whose extracted netlist at the slow corner did not load
with clock pulses of 0.37 ns. Every clock, reset and data ramp takes 30 ps, and the maximum time
step is 5 ps. The events are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - time (ns)
     - event
   * - 0 to 0.5
     - RESET_B is low with the clock low
   * - 1.0
     - first rising clock edge, D at the opposite of the stored value
   * - 2.0
     - clock falls
   * - 2.5
     - D changes to the stored value
   * - 3.5
     - second rising clock edge loads the stored value
   * - 4.5
     - clock falls and stays low
   * - 5.5
     - strike on q{k}
   * - 7.0
     - one more rising clock edge, D at the stored value
   * - 8.0
     - clock falls
   * - 9.0
     - end of the run

A flip is judged on the level that q{k} holds before the extra clock edge, which reloads the copy
from its master. A node that only dips through VDD/2 during the pulse and recovers is not counted.


3. Capture testbench
====================

During a slow clock edge both latches of a master-slave flop can be open for a moment. At the rising
edge this is harmless, because D is held. At the falling edge the master opens while the slave is
still closing, and a new D that reaches q{k} before the slave has closed is kept there until the
next rising edge. The testbench ``benches/dfrtmr_capture.sp`` looks for that case.

It holds two instances, xfast and xslow, with the kit's smallest and largest input transition on
CLK. The kit's Liberty gives transitions between 20 % and 80 % of VDD with a derating factor of 1,
so each clock ramp is a straight ramp that lasts the table value divided by 0.6. This reading is
the harder one, because the ramps last longer than those of a 0 to 100 % reading of the same
values. The ramps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26

   * - instance
     - transition, 20 % to 80 % (ns)
     - ramp, 0 to 100 % (ns)
   * - xfast
     - 0.0186
     - 0.031
   * - xslow
     - 2.5074
     - 4.179

Both clocks cross VDD/2 at the same times, so both instances share D, which changes at the middle of
each falling ramp with a ramp of 31 ps. The loads after reset are 0 to 0, 0 to 1, 1 to 1 and 1 to 0,
and at three of the four falling edges D changes while the copies hold the opposite value. Q and the
three copies of each instance are sampled in windows of 200 ps that end 100 ps before the slow clock
starts to rise, where both clocks have settled low. The events are listed below, and the maximum
time step is 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - time (ns)
     - event
   * - 0 to 1.0
     - RESET_B is low, both clocks low, D at 0
   * - 3.61 to 3.81
     - sample, 0 expected from the reset
   * - 6
     - rising edge loads 0
   * - 12
     - falling edge, D changes to 1
   * - 15.61 to 15.81
     - sample, 0 expected
   * - 18
     - rising edge loads 1
   * - 24
     - falling edge, D stays 1
   * - 27.61 to 27.81
     - sample, 1 expected
   * - 30
     - rising edge loads 1
   * - 36
     - falling edge, D changes to 0
   * - 39.61 to 39.81
     - sample, 1 expected
   * - 42
     - rising edge loads 0
   * - 48
     - falling edge, D changes to 1
   * - 51.61 to 51.81
     - sample, 0 expected
   * - 52
     - end of the run

The clock times are those at which the clocks cross VDD/2. The source vexpect holds the expected
value on the node ``expect``. A strobe source of unit height over each window is integrated with the
indicator of a wrong sample and divided by the window length, so that every instance and window in
which Q, q1, q2 or q3 lies on the wrong side of VDD/2 adds 1.


4. Figures
==========

The testbenches print the three figures below. Each is computed over all instances by one ``.meas``
expression that rests on no other measure.

.. list-table::
   :header-rows: 1
   :widths: 16 54 14 18

   * - figure
     - counts
     - limit
     - row
   * - dfrtmr_upset.copies_flipped
     - strikes after which the struck q{k} lies on the far side of VDD/2 while the two other copies
       hold the stored value, lowest count from 6.2 ns to 6.95 ns
     - at least 6
     - upset_applied
   * - dfrtmr_upset.q_wrong
     - instances in which Q lies on the wrong side of VDD/2, highest count from 5.5 ns to 9 ns
     - 0
     - upset_masked
   * - dfrtmr_capture.wrong
     - instances and sample windows in which Q or a copy differs from the value loaded at the
       previous rising edge
     - 0
     - capture_slow_clock

The condition on the other two copies keeps a failed load from passing for an upset. The q_wrong
window includes the extra clock edge, and q_wrong is 0 only if Q crossed VDD/2 in no instance at any
time after the strike.


5. Results
==========

Signoff runs both testbenches on the extracted netlist of the layout at both corners. The run below
was made with ``signoff run signoff/jerkfree.toml --only drc,lvs,pex,lef,original,abutment,spec,goals``
on 2026-12-20, ending at 15:17 UTC, on the layout of 94 sites, and every row is met.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - dfrtmr_upset.copies_flipped
     - 6
     - 6
   * - dfrtmr_upset.q_wrong
     - 0
     - 0
   * - dfrtmr_capture.wrong
     - 0
     - 0

Before the layout existed, each testbench was run on the hand schematic at both corners with the
command below, where BENCH and CORNER stand for the values in the table.

.. code-block:: sh

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive signoff sim signoff/jerkfree.toml BENCH --schematic --corner CORNER

All three rows are met at both corners, with the figures listed below. The runs were made on
2026-12-20, and the times are in UTC.

.. list-table::
   :header-rows: 1
   :widths: 18 20 24 10 22

   * - BENCH
     - CORNER
     - figures
     - limit met
     - run
   * - dfrtmr_upset
     - typ_1p20V_25C
     - copies_flipped = 6, q_wrong = 0
     - yes
     - 13:04:28 to 13:05:02
   * - dfrtmr_upset
     - slow_1p08V_125C
     - copies_flipped = 6, q_wrong = 0
     - yes
     - 13:05:13 to 13:05:47
   * - dfrtmr_capture
     - typ_1p20V_25C
     - wrong = 0
     - yes
     - 13:04:28 to 13:05:13
   * - dfrtmr_capture
     - slow_1p08V_125C
     - wrong = 0
     - yes
     - 13:05:13 to 13:06:01

With the clock ramps read as 0 to 100 % values (0.0186 and 2.5074 ns), a scratch copy of the capture
deck also gave wrong = 0 at both corners, run with ``ngspice -b`` on 2026-12-20 from 13:03:17 to
13:03:59 UTC and not kept in the project.


6. Planted faults
=================

The testbenches were checked against planted faults in a scratch copy of the project
(``/tmp/capture_plant``, not kept), with the command of section 5 on the hand schematic. The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 22 22

   * - plant
     - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - master pass gate of copy 1 with its pMOS gate on CLK in place of c1p
     - wrong
     - 0 (12:49:04 to 12:49:50)
     - 0 (12:46:30 to 12:47:15)
   * - strike charge lowered to 5 fC
     - copies_flipped, q_wrong
     - 0, 0 (13:02:19 to 13:02:44)
     - 0, 0 (13:02:44 to 13:03:14)

All runs were made on 2026-12-20, and the times are in UTC. The 5 fC strike flipped no copy, so
upset_applied was missed as intended.

The plant on the master pass gate was not caught. The master of each copy is held by its NAND, which
drives while c{k}p is high, and c{k}p is also the net that closes the slave. The planted pMOS opens
early, but with its gate near VDD/2 it cannot overpower that NAND before c1p falls, and by then the
slave has closed. In a scratch probe of the plant at slow_1p08V_125C (``ngspice -b``, 2026-12-20
from 13:06:24 to 13:07:33 UTC), q1 of the slow instance stayed within 0.06 V of its stored level at
all three falling edges at which D changed.

Further scratch runs with ``ngspice -b`` on 2026-12-20 from 12:50:06 to 13:01:34 UTC, not kept in the
project, gave the results below. In them, D moved earlier on the falling ramp means that D changed
10 %, 20 %, 30 % or 40 % of the slow ramp before its VDD/2 point.

.. list-table::
   :header-rows: 1
   :widths: 56 18 18

   * - circuit
     - corners
     - wrong
   * - the plant above, D moved earlier on the falling ramp
     - typ, slow
     - 0
   * - the cell without plants, D moved earlier on the falling ramp
     - typ, slow
     - 0
   * - the plant above and the cell without plants, each with 50 fF from c1p to VSS
     - typ
     - 0
   * - the plant above with the nMOS enable of the master NAND also on CLK in place of c1p
     - typ, slow
     - 0
   * - the same plant and D moved 10 % or 20 % earlier
     - typ, slow
     - 0
   * - the same plant with 50 fF from c1p to VSS
     - typ
     - 0
   * - the same plant with 100 fF from c1p to VSS
     - typ, slow
     - 2
   * - slave pass gate of copy 1 with its nMOS gate on VDD
     - typ
     - 2

The last two rows show that the figure counts a copy that holds a wrong value. A scratch copy of the
100 fF deck at typ_1p20V_25C with one more measure for each instance (``ngspice -b``, 2026-12-20
from 13:08:09 to 13:08:42 UTC) showed that each instance failed once, the slow one in the sample
before 42 ns, so the fault was seen with the fast clock as well as the slow one.

A racing copy whose slave closes late was planted in a second scratch copy of the project
(``/tmp/capture_race``, not kept), in which only the hand schematic was changed. The plants are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 66

   * - plant
     - change to copy 1
   * - A
     - slave pass gate nMOS (MN9, q1 to m1n) with its gate on CLK in place of c1p, so that it stays
       on during a slow falling edge until CLK nears the nMOS threshold
   * - B
     - plant A, and the master pass gate pMOS (MP4, m1 to d1n) with its gate on CLK in place of c1p
   * - C
     - plant B, and the nMOS enable of the master NAND (MN5) with its gate on VSS in place of c1p

Taking the slave keeper enables from CLK was not tried, because a pMOS enable on CLK turns on
earlier than one on c1p and an nMOS enable on CLK drives in the wrong clock phase. Plant C is not a
pin connection. It removes the hold of the master NAND on a stored 0, so that m1 can rise as soon as
the master pass gate opens, and was added to test whether an early master makes the copy race.

Every run was made on the hand schematic in the scratch copy with the command below. The runs
marked fast clock add ``--at ramp_slow=0.031n``, which gives xslow the 31 ps ramps of xfast and
leaves the deck unchanged.

.. code-block:: sh

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive signoff sim signoff/jerkfree.toml dfrtmr_capture --schematic --corner CORNER

The printed figure wrong is listed below for each corner, with the run times in UTC on 2026-12-20.
The unplanted cell was run first in the same copy.

.. list-table::
   :header-rows: 1
   :widths: 14 16 24 24

   * - circuit
     - clock ramps
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - no plant
     - as in the deck
     - 0 (13:20:07 to 13:20:53)
     - 0 (13:21:01 to 13:21:42)
   * - plant A
     - as in the deck
     - 0 (13:21:48 to 13:22:29)
     - 0 (13:22:29 to 13:23:11)
   * - plant B
     - as in the deck
     - 0 (13:24:22 to 13:25:06)
     - 0 (13:26:07 to 13:26:49)
   * - plant B
     - fast clock
     - 0 (13:27:04 to 13:27:35)
     - 0 (13:27:56 to 13:28:29)
   * - plant C
     - as in the deck
     - 0 (13:28:39 to 13:29:30)
     - 0 (13:29:30 to 13:30:24)
   * - plant C
     - fast clock
     - 0 (13:30:24 to 13:31:08)
     - 0 (13:31:08 to 13:31:51)

None of the plants was caught. Because the slow clock gave no failure, the fast clock runs cannot
show whether a failure would come from the slow edge alone.

The cause was found in scratch probes of the slow instance at typ_1p20V_25C, made with
``ngspice -b`` on the run deck with the nodes of copy 1 written out and not kept in the project.
They cover the falling edge at 36 ns, at which D changes from 1 to 0 while q1 holds 1. The clock
level at which each node crossed VDD/2 and the lowest level of q1 from 35.5 ns to 38.5 ns are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 26

   * - plant
     - CLK at c1n (V)
     - CLK at c1p (V)
     - CLK at m1n (V)
     - lowest q1 (V)
     - probe run (UTC, 2026-12-20)
   * - A
     - 0.529
     - 0.499
     - 0.468
     - 1.165
     - 13:33:48 to 13:34:17
   * - B
     - 0.529
     - 0.502
     - 0.451
     - 1.158
     - 13:24:22 to 13:24:55
   * - C
     - 0.536
     - 0.513
     - 0.502
     - 1.153
     - 13:32:00 to 13:32:37

The clock inverters switch just below VDD/2, and D changes when CLK crosses VDD/2, so the new value
reaches m1n only when CLK has fallen to about 0.45 V to 0.50 V. An nMOS with its gate at that level
cannot pull q1 against the slave keeper, which c1p enables at the same time. The planted slave
therefore closes before the new data arrives, and no race occurs. The slow corner was not probed.

None of plants A to C is exposed by the slow clock. Because D changes at VDD/2 of the falling clock,
a slave that closes late is seen only if it still conducts after CLK has fallen to about 0.5 V at
typ_1p20V_25C.

Two more plants were tried in a third scratch copy of the project (``/tmp/capture_race2``, not
kept), again with only the hand schematic changed. The copy held one plant at a time, and the
changes to copy 1 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 66

   * - plant
     - change to copy 1
   * - D
     - slave pass gate nMOS (MN9) with its gate on CLK in place of c1p, and the slave keeper
       disabled, with its nMOS enable (MN10) on VSS in place of c1n and its pMOS enable (MP10) on
       VDD in place of c1p
   * - E
     - master pass gate pMOS (MP4, m1 to d1n) with its gate on VSS in place of c1p, and the master
       NAND disabled, with its nMOS enable (MN5) on VSS in place of c1p and its pMOS enable (MP5) on
       VDD in place of c1n. The slave is not changed.

In plant E the master passes a rising d1n to m1 as soon as D changes, while the slave still closes
on c1p. The copy races if c1p is still high when the new value reaches m1n, which is possible only
on a slow falling edge. Plant E also leaves the master open to a rising d1n while CLK is high, which
the testbench does not exercise because D is held while CLK is high.

Both plants were run on the hand schematic with the command above in ``/tmp/capture_race2``. The
printed figure wrong is listed below, with the run times in UTC on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 14 16 24 24

   * - circuit
     - clock ramps
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - plant D
     - as in the deck
     - 0 (13:56:48 to 13:57:50)
     - 2 (13:57:50 to 13:58:46)
   * - plant D
     - fast clock
     - 0 (13:58:48 to 13:59:27)
     - 2 (13:59:27 to 14:00:10)
   * - plant E
     - as in the deck
     - 1 (14:07:18 to 14:07:58)
     - 1 (14:07:58 to 14:08:39)
   * - plant E
     - fast clock
     - 0 (14:09:06 to 14:09:47)
     - 0 (14:09:47 to 14:10:34)

The figure does not tell which instance or window failed, so this was read from scratch probes. They
were made with ``ngspice -b`` on the run decks of the scratch copy with the nodes of copy 1 written
out, and are not kept in the project.

The count of plant D at slow_1p08V_125C comes from reset and not from a race. In probes of the deck
and of the fast clock at that corner (14:00:30 to 14:02:17 UTC), q1 of both instances lay at 0.564 V
in the first sample window, above VDD/2 (0.54 V). With the slave keeper disabled nothing drives q1
while RESET_B and CLK are low, and q1 keeps the level of the DC operating point until the first
rising edge. At the falling edge at 36 ns, m1n of the slow instance crossed VDD/2 only when CLK had
fallen to 0.374 V, and q1 did not fall below 1.079 V. The typical corner was not probed.

Two further probes at slow_1p08V_125C (14:02:59 to 14:04:46 UTC) added to plant D the master pass
gate pMOS on CLK in place of c1p and the master NAND disabled as in plant E. One kept the slave
keeper of plant D, and the other left the keeper's nMOS enable on c1n so that reset reaches q1. m1n
of the slow instance then crossed VDD/2 at CLK = 0.398 V, q1 did not fall below 1.079 V, and wrong
was 2 and 0. A pMOS with its gate on CLK conducts only weakly while CLK is near VDD/2, so the new
value still reached m1n after the pass nMOS on CLK had nearly turned off.

Plant E was probed at both corners with the clock ramps of the deck (14:05:30 to 14:07:01 UTC). The
results at the falling edge at 36 ns, at which D changes from 1 to 0 while the copies hold 1, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 22 22

   * - corner
     - CLK at m1n of xslow (V)
     - lowest q1 of xslow (V)
     - lowest q1 of xfast (V)
   * - typ_1p20V_25C
     - 0.565
     - -0.012
     - 1.141
   * - slow_1p08V_125C
     - 0.490
     - -0.011
     - 1.034

q1 of the slow instance held 0 through the sample before 42 ns, which is the count of 1 at each
corner. Q of both instances stayed correct, because copies 2 and 3 outvoted copy 1. With the fast
clock q1 kept its value, and the runs met the row. The capture testbench therefore catches a copy
that races only on a slow falling clock edge. This was shown on the hand schematic only.

Note that with ``--at ramp_slow=0.031n`` the sample windows move to end 100 ps before the rising
edges, and the fifth window starts after the end of the run at 52 ns. The fast clock runs therefore
sample four windows of each instance, and the falling edge at 48 ns is not checked in them.
