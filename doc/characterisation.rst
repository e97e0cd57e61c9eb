====================================
jerkfree characterisation and models
====================================


1. Method
=========

Every library cell is characterised by ``jerkfree.charz`` in ngspice on the netlist that
``signoff extract`` writes from its layout (parasitics "c", the netlist that signoff's own checks
simulate), with the kit's PSP models through the kit's ``.spiceinit`` and the corner sections of
``cornerMOSlv.lib``. Corner names, process, VDD and temperature are read from the locked limits
file, and the two corners of the Liberty files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 14 40

   * - corner
     - process
     - VDD
     - temperature
     - Liberty
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - ``lib/jerkfree_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - ``lib/jerkfree_slow_1p08V_125C.lib``

The tables and figures of each cell are obtained as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - item
     - how
   * - delay and transition
     - 7 x 8 tables (``TIMING_DELAY_7x8ds1``), the kit's input transitions 0.0186 to 2.5074 ns by the
       kit's loads 0.001 to 0.3 pF with 0.0085 pF added. Delay at 50 %, transition 20 to 80 %,
       input edges straight ramps of the transition over 0.6.
   * - side inputs
     - every state of the other inputs in which the input changes the output is run, and each table
       point holds the slowest of them, with that state's transition and energy. No arc carries a
       ``when``.
   * - internal energy
     - ``POWER_7x8ds1`` tables per arc and output edge: the energy from the supply over the edge's
       window, less the leakage over the window and, on a rising output, C VDD^2 of the load.
   * - pin capacitance
     - charge over swing of the input's source, for a rising and a falling 0.0966 ns ramp at every
       state of the other inputs, outputs unloaded. ``capacitance`` is the mean of all, the rise and
       fall values the means of each edge, and the ranges their extremes.
   * - leakage
     - operating point at every input state, current from VDD times VDD, and the cell's mean.
   * - limits
     - max_capacitance 0.3 pF on outputs and max_transition 2.5074 ns on every pin, the ends of
       the characterised grid.
   * - attributes
     - ``dont_use`` on every cell, so that no flow inserts or removes a voter on its own.

Each edge starts from the operating point of its input state, so the rising and the falling input
of a table point are run apart. A window ends 0.2 ns plus 10 ns/pF of load after the input ramp.
When the output is then farther than 2 % of VDD from its rail, the point is run again with the
window doubled, and the doubling is kept for the points that follow (at most five doublings,
after which the table step stops with the deck's path).


2. Decks
========

Each (cell, corner, arc) is one ngspice deck, which sweeps its side states, transitions and loads in
``.control`` loops with ``alterparam`` and ``reset``. Every table point prints its measures under a
marker, and the characteriser reads each expected measure back. ngspice reports a failed ``meas``,
creates no vector and still exits 0, so a missing or empty value stops the build with the deck's
path. Pin capacitance and leakage have one deck each per cell and corner. The decks run on a pool of
``nproc`` workers, each in its own folder under ``build/charz/CORNER/CELL/ARC``, with
``OMP_NUM_THREADS=1`` and ``OMP_WAIT_POLICY=passive``. Liberty is written only when every deck of
every cell succeeded.

One transient could drive eight copies of the cell, one for each load of a table row. That form
was measured first, on je_maj3_1, A rising with B high and C low, tt, seven rows of eight loads in a
12 ns window at a 10 ps step, with two runs side by side on this machine: the seven transients of
eight copies took 20.5 s and the 56 single transients 20.1 s. The single form was kept, because it
costs the same and lets each load have its own window.

The time step is the coarsest of 5, 10, 20 and 40 ps whose delays stay within 0.5 % of a 1 ps
maximum-step run of the same arc. ``tests/test_charz_step.py`` runs the whole table of je_maj3_1
from A to Y in one side state at tt at 1, 20 and 40 ps, and requires 20 ps within that bound and
40 ps beyond it. Its last run gave 0.48 % at 20 ps and 0.89 % at 40 ps, so the step is
20 ps.


3. Flip-flop
============

je_dfrtmr_1 is characterised by the same program, on the netlist of ``signoff extract``, with the
arcs, constraints and energies listed below. Its layout source names the flop's Liberty function
and the level of every storage node while a copy holds a one (``FLOP``, ``HOLDING_ONE``), and the
slave node of Q's polarity that the probes read in each copy (q1, q2 and q3).

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - item
     - how
   * - CLK to Q
     - ``rising_edge``, ``non_unate``, 7 x 8 delay and transition tables for Q rising (D high) and
       falling (D low), RESET_B high.
   * - RESET_B to Q
     - ``clear``, ``positive_unate``, Q falling, the slowest of the four states of CLK and D at
       each point.
   * - setup and hold of D
     - ``setup_rising`` and ``hold_rising`` against CLK, separate ``rise_constraint`` and
       ``fall_constraint`` tables.
   * - recovery and removal of RESET_B
     - ``recovery_rising`` and ``removal_rising`` against CLK, ``rise_constraint``.
   * - pulse widths
     - ``min_pulse_width`` of CLK high (``rise_constraint``), CLK low and RESET_B low
       (``fall_constraint``).
   * - internal energy
     - ``POWER_7x8ds1`` tables of Q from CLK and from RESET_B, taken over the same edges as the
       delays, and ``passive_POWER_7x1ds1`` tables of every input edge that leaves Q unchanged,
       one group for each state of the other inputs and Q, named by its ``when``.
   * - leakage
     - the 12 states in which the flop can rest (Q is 0 while RESET_B is low), each from an
       operating point with a ``.nodeset`` on every storage node, whose Q is checked.

Constraint tables are 3 x 3 (``CONSTRAINT_3x3``) over 0.0186, 0.51636 and 2.5074 ns, rows by the
transition of the constrained pin and columns by that of CLK. Pulse-width tables are 1 x 3
(``mpw_CONSTRAINT_3x1``) over the transition of the pulsed pin. Interpolation at 1.263 ns, between
grid points, was not simulated here. The architecture (section 4) puts its optimism at about 40 ps.

Every delay run and every probe starts from a known state. A ``.ic`` line sets the slave nodes of
all three copies to the stored level, and the master nodes as well when CLK starts high, because
the master is then closed. Each probe also reads Q and the three slave nodes before its first
edge, and a wrong start state stops the build.

3.1 Probes
----------

A probe is one transient at a 5 ps largest step with 0.001 pF on Q. In sweeps of 21 data offsets
0.1 ps apart near one hold boundary (D falling at 0.51636 ns, CLK at 0.0186 ns, typical corner),
run on 2026-12-20 with the probes of commit abcc24a, the delay of Q moved by up to 1.8 ps from one
offset to the next, and not always in one direction, at a 20 ps step. At 5 ps it rose by 0.12 to
0.14 ps for each 0.1 ps. Times are between half-swing crossings, as
in the delay tables. The probes of each table are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 40 22

   * - table
     - Q at start
     - inputs
     - Q and copies at end
   * - setup, D rising
     - 0
     - D rises the value ahead of CLK
     - 1
   * - setup, D falling
     - 1
     - D falls the value ahead of CLK
     - 0
   * - hold, D rising
     - 1
     - D low at CLK, rises the value after it
     - 0
   * - hold, D falling
     - 0
     - D high at CLK, falls the value after it
     - 1
   * - recovery
     - 0 (in reset)
     - D high, RESET_B rises the value ahead of CLK
     - 1
   * - removal
     - 0 (in reset)
     - D high, RESET_B rises the value after CLK
     - 0 throughout
   * - CLK high
     - 0
     - D high, CLK high for the value
     - 1
   * - CLK low
     - 0
     - D high, CLK starts high and is low for the value
     - 1
   * - RESET_B low
     - 1
     - D high, CLK low, RESET_B low for the value
     - 0

Setup, hold, recovery and pulse-width probes pass when Q's delay from its trigger edge is at most
1.1 times its reference and Q and the three slave nodes are within 10 % of VDD of the expected
rail at the end of the window. The window ends two reference delays, and at least 0.5 ns, after the
last input edge. The reference is the same run with D 1 ns ahead of the clock, or with a pulse 1 ns
plus two ramps wide, at the same clock transition, in a window of 1.5 ns. A removal probe passes
when Q and the three slave nodes stay below 10 % of VDD from the start of the clock edge to the end
of the window.

The references of a table share one deck, and so do the two warm-start probes of all its points.
Every other probe has a deck of its own. Each run in a shared deck resets the circuit and starts from
its own operating point. In a warm run of all 126 searches with shared decks every point was
confirmed, as it had been with a deck for each probe.

A delay measure that fails, because Q never crossed half swing, makes the probe a fail. Every
other measure must be printed, and a missing one, an ngspice error or a Q that crosses before its
trigger stops the build with the probe's path. A pulse narrower than its two ramps is a triangle
through the same half-swing crossings, so that at 2.5074 ns a pulse of the written width need not
reach the rail.

3.2 Search
----------

Each point is searched on its own with the convention that a larger value is safer, so a probe
passes at and above the constraint and fails below it. The search starts from the value in the
committed Liberty (``--warm lib``). When a probe there passes and one a resolution step below
fails, the committed value is written after those two probes. Otherwise a first bracket is placed
about a guess from the two nearest solved points of the row or column, extrapolated linearly in
the transition, or found by a scan outward from 0 at the first point of a table. It is widened
by doubling steps until a pass and a fail are both seen within -3 to +6 ns, else the table fails.
Secant steps on Q's push-out with the Illinois correction, or halving where a fail has no delay,
narrow it until its width is at most the resolution, the smaller of 1 ps and 10 % of the value's
magnitude and never below 0.1 ps. The passing end is written. A pass found below a fail stops the
table with both values.

The tests of the search and the probes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - test
     - checks
   * - ``tests/test_search.py``
     - edges outside the first bracket on each side, values at -2.7 ps, +-0.05 ps and 0, values
       just inside and past -3 and +6 ns, warm starts that agree and that disagree either way, probe
       errors, garbled and non-monotonic probes, and the choice of points for extrapolation. Three
       cases at -2.7 ps are listed misses: they ask for a bracket of 0.1 ps, while the rule stops
       at 0.27 ps there.
   * - ``tests/test_flop_probes.py``
     - probe waveforms, the push-out limit just inside and just past, a stale copy, the start
       state, the removal level on Q and on a copy, and the reading of committed values.
   * - ``tests/test_flop_search.py``
     - in ngspice on the extracted cell, a probe whose delay measure fails is a fail, a removal
       probe in which Q switches is a fail, and a copy slowed by halving the nMOS pair of the NAND
       ahead of its master, as copy 1 and as copy 3, sets the written setup.

In a run of the searches of that test outside pytest on 2026-12-20, with copy 1 slowed, the setup of
D rising at 0.0186 ns on both pins was 157.7 ps, against 110.7 ps for the cell as drawn. At 110.7 ps
Q switched while copy 1 kept its old level, and Q's delay was 1.34 times its reference. A search
judged on Q alone gave the same 157.7 ps on that netlist, because Q switching against one copy that
has not switched is that much slower, so Q's own push-out already fails there.


4. Verilog models
=================

``jerkfree.views.verilog`` writes ``verilog/jerkfree.v`` from the typical Liberty file. Each module
has the cell's pins, an ``assign`` per output from its Liberty function, and a ``specify`` block
whose delays are ``cell_rise`` and ``cell_fall`` at 0.0966 ns input transition and 0.0085 pF load,
with ``+=>``, ``-=>`` or ``=>`` by the arc's timing sense. The file names its source and the entry
in its banner.

The module of je_dfrtmr_1 holds its state in a register written on the rising edge of CLK and
cleared while RESET_B is low, as the Liberty ``ff`` group says. Its ``specify`` block has the CLK
to Q and RESET_B to Q delays from the same entry, ``$setuphold`` for each edge of D, ``$recrem``
for RESET_B and ``$width`` for CLK high, CLK low and RESET_B low, each limit from the entry at
0.0186 ns on both pins. A timing check toggles a notifier that sets the register to x. Icarus
Verilog reads the checks and does not perform them, and with ``-gspecify`` it warns once for each.


5. Kit reference
================

``signoff/kitref.toml`` characterises the kit cells of the composites (sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1, sg13g2_xnor2_1) with the same code on their
extracted layouts, and signoff's ``reference`` check holds the median error of their delays and
slews against the kit's own tables. The kit reference adds a load of 0.003 pF, so its tables are
7 x 9. With the library's 7 x 8 grid, signoff's between-points item of sg13g2_a21oi_1 (B1 to Y,
falling, slow corner, 0.952 ns and 4.75 fF) was 5.7 % above the interpolated table, while every
grid point of that arc agreed.

The run of ``signoff run signoff/kitref.toml`` of 2026-12-20 gave the median errors below, against
signoff's bound of 10 % for extracted layouts. Its ``logic``, ``liberty`` and ``arcs`` checks passed
too.

.. list-table::
   :header-rows: 1
   :widths: 24 24

   * - corner
     - median error (%)
   * - typ_1p20V_25C
     - 4.17
   * - slow_1p08V_125C
     - 3.51


6. Cross-checks
===============

Each kind of figure that is not re-simulated by signoff's own runs is compared at one point with a
deck written apart from the characteriser (``tests/cases/charz/maj3_cross.sp``), in
``tests/test_charz_cross.py``. The point is je_maj3_1, A to Y, rising output, 0.0966 ns and
0.0234 pF, typical corner.

The three comparisons and the figures of their run on the committed Liberty of 2026-12-20 are
listed below. Each bound is tight enough to catch a factor of 2 or a swapped edge.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 22 14

   * - figure
     - second method
     - Liberty
     - second method
     - bound
   * - delay
     - ``.tran`` at 0.5 ps with ``.meas`` in both side states that pass A, the slower taken
     - 157.82 ps (``cell_rise``)
     - 157.71 ps (B high, C low)
     - 1 %
   * - pin capacitance
     - charge of a 1 ps step on B over VDD, A high and C low
     - 4.381 fF (range of the rising edge 3.722 to 5.085 fF)
     - 5.105 fF
     - within the range, 10 % margin, and within 30 % of the mean
   * - energy
     - supply charge over the rising edge, times VDD
     - 3.35 fJ (``rise_power``) plus 33.70 fJ of C VDD^2
     - 37.15 fJ
     - 3 %


The setup of je_dfrtmr_1 is compared in ``tests/test_flop_cross.py`` with a sweep of D in 1 ps steps
from 5 ps below to 5 ps above the written value, in a deck written apart from the probes. The point
is D rising at 0.51636 ns with CLK at 0.0186 ns, typical corner. The sweep passes where Q's delay
is at most 1.1 times that with D 2 ns ahead and Q and the three slave nodes are above 90 % of VDD
2.9 ns after the clock. Its first passing offset must lie within 1 ps of the written value and
every later offset must pass. On the committed Liberty of 2026-12-20 the written setup was
281.60 ps and the sweep first passed at 282.0 ps.

The same file compares the passive energy of CLK at 0.0186 ns, with D low, RESET_B high and Q at 0,
with a second run at a 1 ps step that integrates the supply charge from 0.1 to 1.2 ns less its
leakage. The bound is 5 %, and the rising and falling edges differ by 38 %, so a swapped edge
fails. In the run of 2026-12-20 the Liberty gave 48.73 fJ rising and 67.11 fJ falling, and the
second run 48.87 fJ and 67.44 fJ.


7. Library cells beside kit composites
======================================

``make compare`` sets each cell beside the same function built from kit cells. Delay is the worst
path from any input to any output at 0.1 ns input transition and 10 fF load, by OpenSTA on the
library's Liberty and on the kit's. Energy is the mean over every input edge that changes an
output, by ngspice on the extracted netlists of the cell and of the composite with the same
stimulus. The inputs are driven by ideal sources, so the energy of the input pins is not
counted.

The run of ``make compare`` of 2026-12-20 on the committed Liberty gave the figures below. The
composite of je_maj3_1 is sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1, that of the je_maji3
cells sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21oi_1, and that of je_voterr_1 the majority
composite with two sg13g2_xnor2_1 and a sg13g2_nand2_1 (23.587 um2 and 59.875 um2). Ratios are
cell over composite.

.. list-table::
   :header-rows: 1
   :widths: 18 6 9 7 9 9 7 9 9 7

   * - cell
     - corner
     - area (um2)
     - area ratio
     - delay (ps)
     - composite delay (ps)
     - delay ratio
     - energy (fJ)
     - composite energy (fJ)
     - energy ratio
   * - je_maji3_fac_1
     - typ
     - 12.701
     - 0.538
     - 133.2
     - 256.7
     - 0.519
     - 10.79
     - 16.24
     - 0.664
   * - je_maji3_fac_1
     - slow
     - 12.701
     - 0.538
     - 191.5
     - 379.9
     - 0.504
     - 8.79
     - 13.14
     - 0.669
   * - je_maji3_facpd_1
     - typ
     - 16.330
     - 0.692
     - 221.5
     - 256.7
     - 0.863
     - 12.74
     - 16.24
     - 0.784
   * - je_maji3_facpd_1
     - slow
     - 16.330
     - 0.692
     - 328.4
     - 379.9
     - 0.864
     - 10.39
     - 13.14
     - 0.791
   * - je_maji3_bdd_1
     - typ
     - 19.958
     - 0.846
     - 223.5
     - 256.7
     - 0.871
     - 12.53
     - 16.24
     - 0.771
   * - je_maji3_bdd_1
     - slow
     - 19.958
     - 0.846
     - 335.8
     - 379.9
     - 0.884
     - 10.15
     - 13.14
     - 0.772
   * - je_maj3_1
     - typ
     - 14.515
     - 0.615
     - 160.7
     - 210.3
     - 0.764
     - 13.92
     - 15.19
     - 0.916
   * - je_maj3_1
     - slow
     - 14.515
     - 0.615
     - 236.6
     - 310.3
     - 0.762
     - 11.30
     - 12.31
     - 0.918
   * - je_voterr_1
     - typ
     - 54.432
     - 0.909
     - 212.2
     - 210.3
     - 1.009
     - 15.42
     - 23.45
     - 0.658
   * - je_voterr_1
     - slow
     - 54.432
     - 0.909
     - 329.2
     - 310.9
     - 1.059
     - 12.63
     - 19.02
     - 0.664

je_voterr_1 is the only cell that is slower than its composite, by 1 % at typ and 6 % at slow. Its
vote takes the same two stages as je_maj3_1, with narrower output devices (0.72 um and 1.0 um
against 0.74 um and 1.12 um) and longer wires across its 30 sites. The cause was not simulated
apart.


8. Run time
===========

``make bench-charz`` (``benchmarks/charz.py``) runs the whole characterisation of the five
combinational cells at both corners twice, on every core and on two cores (``taskset -c 0,1``,
two workers), and sums the deck times of the second run per cell and corner. Its run of
2026-12-20 at 17:38 UTC, on the working tree above commit 1ab760d before the characteriser was
committed, on an 8-core Intel Xeon at 2.00 GHz, gave the core-minutes below. During the two-core
run the unit tests and a rebuild of the views ran on the other six cores, and during the 8-core
run a unit-test run of one to two cores shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14

   * - cell
     - corner
     - core-minutes
   * - je_maji3_fac_1
     - typ_1p20V_25C
     - 0.86
   * - je_maji3_fac_1
     - slow_1p08V_125C
     - 1.04
   * - je_maji3_facpd_1
     - typ_1p20V_25C
     - 1.28
   * - je_maji3_facpd_1
     - slow_1p08V_125C
     - 1.18
   * - je_maji3_bdd_1
     - typ_1p20V_25C
     - 1.89
   * - je_maji3_bdd_1
     - slow_1p08V_125C
     - 2.29
   * - je_maj3_1
     - typ_1p20V_25C
     - 0.80
   * - je_maj3_1
     - slow_1p08V_125C
     - 0.90
   * - je_voterr_1
     - typ_1p20V_25C
     - 3.78
   * - je_voterr_1
     - slow_1p08V_125C
     - 4.35
   * - all
     - both
     - 18.37

The whole characterisation took 3.2 min on 8 workers and 9.3 min on 2 workers. The kit reference
adds 42 decks, which took 36 s on 8 workers in ``make kitref``.

The core-minutes of je_dfrtmr_1 below are the sums of ``times.csv`` of two runs on 2026-12-20 on the
code of commit abcc24a. The warm run is the ``make liberty`` step of ``make test`` that ended at
20:01 UTC, which started every search from the committed Liberty, and the cold run is
``jerkfree.charz`` on the flop alone with no committed values started at 20:11 UTC, on four workers
beside that ``make test``. A grid point of the six 3 x 3 tables and of the three pulse-width tables
is one search, 63 a corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - part
     - typ, warm
     - slow, warm
     - typ, cold
     - slow, cold
   * - constraint searches
     - 6.48
     - 6.46
     - 34.40
     - 35.37
   * - probes, with 3 references a table
     - 153
     - 153
     - 724
     - 750
   * - delay and energy decks
     - 4.21
     - 5.50
     - 3.09
     - 4.39
   * - passive energy decks
     - 1.83
     - 2.04
     - 1.70
     - 1.66
   * - leakage and pin capacitance
     - 0.11
     - 0.11
     - 0.10
     - 0.08

In the warm run every one of the 126 searches was confirmed by its two probes, and the Liberty
written was the committed one. A probe took about 2.5 s warm and 2.9 s cold at the 5 ps step. The
cold run ended within one resolution step of the committed values but not on them (for example a
CLK high pulse of 147.36 ps against 147.42 ps), because its brackets took other paths. The
architecture (section 8) priced je_dfrtmr_1 at 7 core-minutes a corner cold, and the measured
figure is about 40.

Both runs above used a window of three reference delays and references with D 2 ns ahead in a
4 ns window, one deck for each probe. While the first 2-core CI run was going, the windows were
cut to those of section 3.1 and the shared decks were added. The ``make liberty`` run of 2026-12-20
that ended at 20:58 UTC, on six cores beside that CI run, then took 4.48 core-minutes of searches at
typ and 5.13 at slow, where the shorter window failed the warm probes of three points and each was
searched again. Each of the three ended at most 0.9 ps above its old value, and the Liberty was
recommitted.


9. Limits of the method
=======================

The points below were found while the characteriser was built and are not covered by a gate.

* Every edge starts from the operating point of its input state. An edge that follows the opposite
  one closely can differ. On je_maji3_facpd_1 at the slow corner, A falling at 0.0186 ns into
  0.001 pF with B low and C high, the delay was 160.0 ps from the operating point and 139.5 ps when
  the falling edge came 0.45 ns after the rising one, so the table is the slower of the two there.
  Other points were not compared.
* The 7 x 8 grid leaves a factor of 8.5 between its first two loads. signoff's between-points items
  of the library cells passed, but the same gap gave 5.7 % on sg13g2_a21oi_1 in the kit
  reference, which therefore has a 0.003 pF load added.
* The energy of a table point is that of its slowest side state, which need not be the state
  that draws the most. signoff's energy items passed at both corners, with the Liberty sum of
  rise and fall energy 0.68 to 1.17 times the figure of signoff's own ngspice run
  (``signoff run signoff/jerkfree.toml`` of 2026-12-20). The lowest is
  je_voterr_1, ERR from A at typ, 19.03 fJ against 28.13 fJ, where the rising and the falling
  output of a non-unate arc come from different side states.
