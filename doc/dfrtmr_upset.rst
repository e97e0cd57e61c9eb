=======================================
je_dfrtmr_1 single-copy upset testbench
=======================================


1. Circuit
==========

je_dfrtmr_1 holds three rising-edge D flip-flops with asynchronous active-low reset, and a majority
voter drives Q from their output nodes s1, s2 and s3. Each copy k is built from three NAND latches
and has its own pair of clock inverters, which give c{k}n and c{k}p. The two input latches drive
m{k}s and m{k}r, and these set and reset the output latch formed by s{k} and s{k}n. While the clock
is stopped low, m{k}s and m{k}r are both high and the output latch holds the state of the copy. The
node s{k} has the polarity of Q.

The testbench ``benches/dfrtmr_upset.sp`` upsets s{k} of one copy at a time and checks that Q keeps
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
     - xone1.s1
     - drawn out of the node
   * - xone2
     - 1
     - xone2.s2
     - drawn out of the node
   * - xone3
     - 1
     - xone3.s3
     - drawn out of the node
   * - xzero1
     - 0
     - xzero1.s1
     - pushed into the node
   * - xzero2
     - 0
     - xzero2.s2
     - pushed into the node
   * - xzero3
     - 0
     - xzero3.s3
     - pushed into the node

All instances share the clock and reset. The three xone instances read D from ``d_one`` and the
three xzero instances from ``d_zero``.


2. Strike
=========

Each strike is an ngspice EXP current source between the struck node and ground. It carries
120 fC in a double exponential with a rise time constant of 5 ps and a fall time constant of 50 ps,
and both of its delays are 5.5 ns.

The critical charges of the struck nodes are listed below. They come from schematic runs only, made
as scratch bisections with ``ngspice -b`` on 2026-12-20 from 09:15 to 09:19 UTC and not kept in the
project. Those runs used the earlier sequence of the testbench, in which the strike fell at 2.2 ns.
Each run held the six instances of the testbench with the same pulse, and each instance had a charge
of its own. A value is the smallest charge tried that left the node on the far side of VDD/2 at
3.4 ns, which is 1.2 ns after the strike. The largest charge tried that did not flip the node lies
less than 0.05 fC below it. No critical-charge run was made on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 14 24 24

   * - node
     - stored value
     - typ_1p20V_25C (fC)
     - slow_1p08V_125C (fC)
   * - s1
     - 1
     - 18.5
     - 13.9
   * - s1
     - 0
     - 15.9
     - 11.8
   * - s2
     - 1
     - 20.9
     - 16.0
   * - s2
     - 0
     - 18.4
     - 13.8
   * - s3
     - 1
     - 21.3
     - 16.3
   * - s3
     - 0
     - 18.7
     - 14.1

s2 and s3 need more charge than s1 because each of them drives two branches of the voter. The
120 fC strike is 5.6 times the highest value in the table.


3. Sequence
===========

Every instance runs through the same sequence in one transient of 9 ns, and the six strikes fall
at the same time. Each data input holds the opposite of its stored value at the first clock edge,
and the second edge then loads the stored value by a transition. The clock is high for 1 ns because
the extracted cell at the slow corner did not load its copies with the earlier clock pulses of
0.37 ns. The events are listed below. Every clock, reset and data ramp takes 30 ps, and the maximum
time step is 5 ps over the whole run.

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
     - strike
   * - 7.0
     - one more rising clock edge, D at the stored value
   * - 8.0
     - clock falls
   * - 9.0
     - end of the run


4. Figures
==========

The testbench prints the two figures below. Each is counted over the six instances at every time
point by one ``.meas`` expression that rests on no other measure.

.. list-table::
   :header-rows: 1
   :widths: 16 54 14 16

   * - figure
     - counts the strikes for which
     - limit
     - row
   * - copies_flipped
     - the struck s{k} lies on the far side of VDD/2 while the two other copies hold the stored
       value, lowest count from 6.2 ns to 6.95 ns
     - 6
     - upset_applied
   * - q_wrong
     - Q lies on the wrong side of VDD/2, highest count from 5.5 ns to 9 ns
     - 0
     - upset_masked

A flip is judged on the level that the node holds before the extra clock edge. A node that only dips
through VDD/2 during the pulse and recovers is not counted. The condition on the other two copies
keeps a failed load from passing for an upset. The q_wrong window includes the extra clock edge, and
q_wrong is 0 only if Q crossed VDD/2 in no instance at any time after the strike.

The figures were checked against two planted faults in scratch copies of the extracted-netlist run
decks of an earlier 130-site layout of the cell, which has the same schematic. The copies were run with
``ngspice -b`` on 2026-12-20 from 10:16 to 10:18 UTC and are not kept in the project. They were not
repeated on the present 111-site layout. In the second plant, a strike of
the same charge and time was added on the next copy of each instance (s2 after s1, s3 after s2, s1
after s3). Each plant gave the same figures at both corners, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 14

   * - plant
     - copies_flipped
     - q_wrong
   * - charge lowered to 5 fC
     - 0
     - 0
   * - second strike on another copy in every instance
     - 0
     - 6

In the 5 fC run all 18 copies still held the stored value at 6.9 ns.


5. Results
==========

The figures below were printed by the following command on 2026-12-20 at 11:03 UTC. The command
simulates the netlist that Magic extracts from ``build/gds/je_dfrtmr_1.gds`` (111 sites), with
coupling capacitances and without wire resistance. netgen matched that netlist to the schematic in
the same run.

.. code-block:: sh

   OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive PDK=ihp-sg13g2 signoff sim signoff/jerkfree.toml dfrtmr_upset

Both rows are met at both corners, with the figures listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 24

   * - figure
     - limit
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - copies_flipped
     - at least 6
     - 6
     - 6
   * - q_wrong
     - 0
     - 0
     - 0
