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

The largest time step is 20 ps, the coarsest of 5, 10, 20 and 40 ps whose delays stay within
0.5 % of a 1 ps maximum-step run of the same arc. A steep output edge needs more than that,
because its 20 and 80 % crossings are interpolated between the few points on it, and at 20 ps an
edge of 25 to 50 ps comes out several ps long. Each edge therefore measures its transition at
once, and an edge whose transition spans fewer than five steps is run again with the step set to
a sixth of that transition. The sixth step is a spare, because the transition of the coarse
run can be about a fifth too long. Every table point prints the step of its last run, and a
transition shorter than five of its steps stops the build, as does an edge that is still too
short after three finer runs. The CLK to Q and RESET_B to Q decks of je_dfrtmr_1 follow the same rule.

``tests/test_charz_step.py`` runs the whole table of je_maj3_1 from A to Y in one side state at
tt with 1, 20 and 40 ps as the largest step. It requires the delays at 20 ps within 0.5 % of the
1 ps run and those at 40 ps beyond it, and every transition at 20 ps within 5 % or 2 ps of the
1 ps run. Its run of 2026-12-21 on commit 22ff8f3 gave 0.475 % at 20 ps and 0.504 % at 40 ps, and
a largest transition error of +1.89 ps (+1.83 %) at 1.263 ns and 0.0234 pF.
``tests/test_charz_transitions.py`` compares light-load transitions of the built Liberty (0.001
and 0.0085 pF) with 1 ps runs of the same points, on je_voterr_1 at both corners, je_maj3_1 and
both CLK to Q arcs of je_dfrtmr_1.

``make bench-step`` (``benchmarks/charz_step.py``) runs every arc of every cell at both corners
with a 1 ps largest step and compares every delay and transition entry of the built Liberty with
it, within 5 % or 2 ps. It and ``tests/test_charz_transitions.py`` share the comparison in
``jerkfree.charz.finestep``, which ``tests/test_finestep.py`` tests just inside and past the
bound, on the pick of the largest error in both orders and on missing or garbled Liberty. The
bench is not run by CI. Its run of 2026-12-21 at 14:04 UTC on commit 22ff8f3, on 8 workers, took
41 minutes and 252 core-minutes and gave the figures below. The largest error is that of the
points within the bound, and the misses are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 10 48

   * - corner
     - entry
     - points
     - misses
     - largest error within the bound
   * - typ_1p20V_25C
     - delay
     - 2,184
     - 0
     - +1.33 ps (+1.83 %), je_maji3_bdd_1 A to Y rising, 0.174 ns, 0.001 pF
   * - typ_1p20V_25C
     - transition
     - 2,184
     - 3
     - +2.12 ps (+2.14 %), je_voterr_1 C to Y rising, 2.5074 ns, 0.0085 pF
   * - slow_1p08V_125C
     - delay
     - 2,184
     - 0
     - -1.19 ps (-1.76 %), je_maji3_bdd_1 A to Y rising, 0.0186 ns, 0.001 pF
   * - slow_1p08V_125C
     - transition
     - 2,184
     - 1
     - +1.94 ps (+1.88 %), je_maji3_facpd_1 B to Y falling, 0.3294 ns, 0.001 pF

The four misses are je_voterr_1 ERR rising from A at 0.0186 ns and 0.0085 pF (typ, 88.31 ps
against 110.77 ps), ERR falling from B at 0.3294 ns and 0.0234 pF (slow, 170.09 ps against
390.57 ps), and je_maji3_facpd_1 Y rising from B at 0.0186 ns and 0.0085 pF and at 0.174 ns and
0.001 pF (typ, 159.57 ps against 147.67 ps and 70.93 ps against 87.02 ps). At each, two side
states lie within 0.7 ps in delay, the 1 ps run takes the other one as the slowest, and its
transition differs (section 9). The first is a listed miss of ``tests/test_charz_transitions.py``.
Note that delays stay within 2 ps everywhere but not within 0.5 % of the 1 ps run at the lightest
loads, because the 20 ps step was chosen on one table.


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

Constraint tables start on the kit's constraint index, 0.0186, 0.51636, 1.263 and 2.5074 ns, under
the kit's templates ``CONSTRAINT_4x4`` (rows by the transition of the constrained pin, columns by
that of CLK) and ``mpw_CONSTRAINT_4x4`` (pulse widths, by the transition of the pulsed pin). A
table whose interpolation is optimistic between its points is refined, as described in section
3.3, and then carries its own ``index_1`` and ``index_2``.

The CLK to Q and RESET_B to Q runs start from the state that clocking leaves, as the probes do
(section 3.1). One settling transient for each side state resets the flop, clocks Q's start value
in and moves the inputs to the levels before the edge, and every node of the extracted netlist is
set to its end voltage by ``.ic``. The passive energy runs start from a ``.ic`` on the slave nodes
of all three copies, and on the master nodes as well when CLK starts high, because the master is
then closed. The leakage runs start from an operating point.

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

The references of a table share one deck, and so do the two warm-start probes of all its points
and the centre probes. Every other probe has a deck of its own. Each run in a shared deck resets
the circuit and starts from the deck's ``.ic``.

Every probe starts from the state that a reset and a clock cycle leave. For each start state of a
table (Q and the levels of CLK, D and RESET_B at the first edge) one settling transient holds
RESET_B low, releases it at 0.5 ns, loads the start value with a CLK edge at 1.5 ns, lowers CLK at
2.5 ns, moves CLK to its start level at 3.5 ns and D and RESET_B at 4.0 ns, with 31 ps ramps. The
voltage of every net of the extracted netlist that no source drives, 47 nets of je_dfrtmr_1 with
Q among them, is read at 5.5 ns and set by ``.ic`` in every probe of the deck, and a deck whose
start state leaves a net out is not written. A settling run that leaves Q or a copy away from the
start value stops the build. An operating point with ``.ic`` on the slave nodes alone leaves the
inner stack nodes of the keepers where leakage puts them, and the setup written from it was
optimistic for one copy (DR-27).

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

3.3 Midpoints and refinement
----------------------------

After a table has been searched, the centre of every grid cell and the midpoint of every cell edge
are probed at the table's interpolated value there plus the larger of 5 % and 2 ps. That is the
tolerance of signoff's ``arcs`` check, added on the later and safe side. A midpoint lies halfway
between neighbouring index values, rounded to 0.01 ps of transition. A two-axis table on the kit's
index has 9 centres and 24 edge midpoints, and a pulse-width table 3 centres. Q and every copy must
pass the table's own rule at each of them. The midpoints of one table share a deck, and references
are run at the midpoint transitions too.

A failing midpoint means that the constraint bends there, so that a block reading the table by
interpolation would be optimistic. The table is then refined. A failing edge midpoint adds its
transition to the index of the axis along which the edge runs, and a failing centre whose four
edges pass adds its transitions to both axes. The new rows and columns are searched, with guesses
from their neighbours, and every midpoint of the finer table is probed again. A table that would
need more than 12 points on an axis stops the build with its table, corner and first failing
midpoint, and a table is written only when every midpoint of its final index passes. A refined
table carries its own ``index_1`` and ``index_2`` under the kit's template.

A build starts each table from the committed one, on its index, and confirms every point with two
probes. If any committed point is not confirmed, the table starts again on the kit's index, with
the committed values as the starts of the searches, so that the index follows the netlist and not
the history of earlier builds.

The first cold run on the kit's index alone, probing centres only (started 2026-12-21 01:38 UTC),
failed centres in 6 of the 18 tables, all in the first interval (0.0186 to 0.51636 ns) of one
axis. Searches at the failing centres of that run gave the boundaries below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 22 12 12 12

   * - corner
     - table
     - centre (ns)
     - table (ps)
     - probed (ps)
     - boundary (ps)
   * - typ
     - D setup, rising
     - 0.26748 / 0.88968
     - 47.19
     - 49.55
     - 55.49
   * - typ
     - D setup, rising
     - 0.26748 / 1.8852
     - -32.18
     - -30.18
     - -23.86
   * - typ
     - RESET_B recovery
     - 0.26748 / 0.88968
     - 48.24
     - 50.66
     - 53.93
   * - typ
     - D hold, falling
     - 0.88968 / 0.26748
     - -39.44
     - -37.44
     - -37.35
   * - typ
     - CLK low width
     - 0.26748
     - 275.24
     - 289.00
     - 294.98
   * - typ
     - RESET_B low width
     - 0.26748
     - 256.39
     - 269.21
     - 290.94
   * - slow
     - RESET_B low width
     - 0.26748
     - 364.54
     - 382.77
     - 383.41

A common index of six points, with the kit's delay-index points 0.174 and 0.3294 ns added, was
tried next (started 02:18 UTC). It passed those tables but failed centres in 6 others, among
them D setup falling at 0.88968 / 0.42288 ns and D hold rising and RESET_B removal at 0.0963 /
0.88968 ns, at both corners, so the bend lies in different cells in different tables. A common
index fine enough for every table would have cost about 110 transients a two-axis table in CI,
against about 50 on the kit's index, which is why each table is refined on its own.

Refinement on centres alone (started 02:42 UTC) split six tables once each and passed every
centre. Searches at edge midpoints of those tables then showed that a centre can pass while an edge
of its cell fails, where the constraint bends one way along one axis and the other way along the
other. In the typical D hold rising table, at 0.0186 / 0.26748 ns, the table read 4.86 ps and the
boundary was 21.02 ps, while the centre of that cell was 1.1 ps off. Edge midpoints have been
probed since.

The cold run that made the committed tables (started 03:40 UTC, all 8 cores, centres and edges
probed) refined the tables listed below, each along one axis. The CLK high width at both corners
and the CLK low width at the slow corner kept the kit's index, and every midpoint of every final
table passed. With a limit of 8 points an axis, the run before it (started 03:14 UTC) stopped on
the slow D hold rising table, which needs 9 points on the CLK axis, so the limit was raised to 12.

.. list-table::
   :header-rows: 1
   :widths: 10 24 10 46

   * - corner
     - table
     - size
     - points added (ns)
   * - typ
     - D setup, rising
     - 8 x 4
     - 0.26748, 0.39192, 0.70302, 0.88968 on the D axis
   * - typ
     - D setup, falling
     - 8 x 4
     - 0.26748, 0.39192, 0.88968, 1.8852 on the D axis
   * - typ
     - D hold, rising
     - 4 x 8
     - 0.14304, 0.26748, 0.88968, 1.8852 on the CLK axis
   * - typ
     - D hold, falling
     - 4 x 8
     - 0.26748, 0.70302, 0.88968, 1.8852 on the CLK axis
   * - typ
     - RESET_B recovery
     - 7 x 4
     - 0.26748, 0.70302, 0.88968 on the RESET_B axis
   * - typ
     - RESET_B removal
     - 4 x 8
     - 0.14304, 0.26748, 0.88968, 1.8852 on the CLK axis
   * - typ
     - CLK low width
     - 1 x 5
     - 0.26748
   * - typ
     - RESET_B low width
     - 1 x 5
     - 0.26748
   * - slow
     - D setup, rising
     - 6 x 4
     - 0.26748, 0.88968 on the D axis
   * - slow
     - D setup, falling
     - 8 x 4
     - 0.26748, 0.88968, 1.5741, 1.8852 on the D axis
   * - slow
     - D hold, rising
     - 4 x 9
     - 0.14304, 0.26748, 0.39192, 0.88968, 1.8852 on the CLK axis
   * - slow
     - D hold, falling
     - 4 x 8
     - 0.26748, 0.70302, 0.88968, 1.8852 on the CLK axis
   * - slow
     - RESET_B recovery
     - 6 x 4
     - 0.26748, 0.88968 on the RESET_B axis
   * - slow
     - RESET_B removal
     - 4 x 8
     - 0.26748, 0.39192, 0.88968, 1.8852 on the CLK axis
   * - slow
     - RESET_B low width
     - 1 x 5
     - 0.26748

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
       state, the removal level on Q and on a copy, and the reading of committed values. The
       settling waveforms of four tables, a probe deck that sets every undriven net of a netlist
       case (counted in the test apart from the characteriser), a start state with a net left out or
       an unknown net, and settling runs that end away from the start value, miss a net or print a
       garbled value, each of which must fail.
   * - ``tests/test_constraint_midpoints.py``
     - midpoint positions and interpolated values, the margin on the safe side for positive,
       negative and near-zero values, a centre and an edge just inside the margin (passes) and
       just past it (fails) for a positive and a negative table, the axis that each failing
       midpoint splits, refinement of made-up boundaries (one bent along D, one bent opposite ways
       along D and CLK, whose centre passes while an edge fails, and a pulse width) until every
       midpoint passes, a boundary that no index of 12 points resolves (stops the build), warm
       confirmation of a refined table, the restart on the kit's index of a committed table that
       no longer holds, the Liberty of a refined table, and garbled tables and indices.
   * - ``tests/test_flop_search.py``
     - in ngspice on the extracted cell, a probe whose delay measure fails is a fail, a removal
       probe in which Q switches is a fail, and a copy slowed by halving the nMOS pair of the NAND
       ahead of its master, as copy 1 and as copy 3, sets the written setup. The setup of D
       falling at 0.0186 ns on both pins is searched from the settled start and from the former
       operating-point start, and the first must be the larger and fail at the second's value.

In a run of the searches of that test outside pytest on 2026-12-20, with copy 1 slowed, the setup of
D rising at 0.0186 ns on both pins was 157.7 ps, against 110.7 ps for the cell as drawn. At 110.7 ps
Q switched while copy 1 kept its old level, and Q's delay was 1.34 times its reference. A search
judged on Q alone gave the same 157.7 ps on that netlist, because Q switching against one copy that
has not switched is that much slower, so Q's own push-out already fails there.


3.4 Cost
--------

The core-minutes of the constraint searches of je_dfrtmr_1 are listed below, summed from the
``times.csv`` of each run. Each search runs one ngspice at a time, so its wall time is its core
time. The cold run is the one of section 3.3 that made the committed tables, with no committed
value to start from. The warm run is ``make liberty`` on the committed tables, as CI runs it
(started 2026-12-21 04:08 UTC, all 8 cores, nothing else running). Both ran on the 8-core Intel
Xeon at 2.00 GHz of this machine. Transients count the references, searches, settling runs and
midpoint probes.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - corner
     - cold (core-min)
     - warm (core-min)
     - warm transients
     - warm s a transient
   * - typ_1p20V_25C
     - 63.1
     - 20.9
     - 947
     - 1.33
   * - slow_1p08V_125C
     - 72.7
     - 22.3
     - 908
     - 1.47

A warm 8 x 4 table costs about 150 transients (references at its 7 CLK transitions, 64 warm-start
probes, 73 midpoints and 2 settling runs), and a table on the kit's index 74. The searches on the
3 x 3 tables took 9.9 core-minutes for both corners together, in run 2 of jerkfree CI time on 2
cores, and the centre-only tables of section 3.3 took 19.1 in a warm run (started 02:57 UTC).
A change of the flop's netlist fails the warm probes, so a rebuild after one costs the cold
figures, about 136 core-minutes, which is about 68 minutes on 2 cores for the searches alone.


3.5 Change against the 3 x 3 tables
-----------------------------------

The largest change of a written value at the points that the 3 x 3 tables of commit 8a82371 share
with the committed tables (0.0186, 0.51636 and 2.5074 ns on each axis) is listed below for each
table, constrained / related transition. The large changes are those of the settled start. In D
setup falling at 0.0186 ns on both pins the value went from 13.75 to 29.07 ps at typ and from
20.83 to 46.85 ps at slow. Searched from both starts on the extracted cell in
``tests/test_flop_search.py`` (run of 2026-12-21), that point gave 14.10 ps from the operating
point and 29.56 ps from the settled start, where m2_pu_1 settles at 0.590 V. At 14.10 ps from
the settled start copy 2 kept its old value (1.2 V at the end of the window) while Q and the other
two copies switched, Q 421.8 ps after CLK against a reference of 302.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 9 20 10 20 13 13

   * - corner
     - table
     - change (ps)
     - at (ns)
     - 3 x 3 (ps)
     - now (ps)
   * - typ
     - CLK high width
     - -2.46
     - 2.5074
     - 834.44
     - 831.98
   * - typ
     - CLK low width
     - -0.23
     - 0.51636
     - 393.77
     - 393.54
   * - typ
     - D setup, rising
     - +0.94
     - 2.5074 / 0.51636
     - 459.93
     - 460.87
   * - typ
     - D setup, falling
     - +35.19
     - 2.5074 / 2.5074
     - -93.51
     - -58.32
   * - typ
     - D hold, rising
     - +0.83
     - 2.5074 / 0.0186
     - -428.68
     - -427.85
   * - typ
     - D hold, falling
     - +37.10
     - 2.5074 / 0.0186
     - -213.07
     - -175.97
   * - typ
     - RESET_B recovery
     - -1.33
     - 0.51636 / 0.51636
     - 163.08
     - 161.75
   * - typ
     - RESET_B removal
     - +1.80
     - 0.51636 / 0.0186
     - -207.64
     - -205.83
   * - typ
     - RESET_B low width
     - -9.67
     - 2.5074
     - 730.52
     - 720.84
   * - slow
     - CLK high width
     - +1.65
     - 0.0186
     - 242.48
     - 244.14
   * - slow
     - CLK low width
     - +0.82
     - 0.0186
     - 253.60
     - 254.41
   * - slow
     - D setup, rising
     - +1.17
     - 0.51636 / 0.51636
     - 247.73
     - 248.90
   * - slow
     - D setup, falling
     - +51.83
     - 2.5074 / 2.5074
     - -102.96
     - -51.14
   * - slow
     - D hold, rising
     - +1.38
     - 2.5074 / 0.0186
     - -619.21
     - -617.83
   * - slow
     - D hold, falling
     - +47.47
     - 2.5074 / 0.0186
     - -323.89
     - -276.42
   * - slow
     - RESET_B recovery
     - -2.17
     - 0.51636 / 2.5074
     - 21.67
     - 19.50
   * - slow
     - RESET_B removal
     - +2.96
     - 0.51636 / 0.51636
     - -135.02
     - -132.06
   * - slow
     - RESET_B low width
     - -14.71
     - 2.5074
     - 1094.22
     - 1079.51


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

The run of ``signoff run signoff/kitref.toml`` of 2026-12-21 on the code of commit 22ff8f3 gave
the median errors below, against signoff's bound of 10 % for extracted layouts. Its ``logic``,
``liberty`` and ``arcs`` checks passed too.

.. list-table::
   :header-rows: 1
   :widths: 24 24

   * - corner
     - median error (%)
   * - typ_1p20V_25C
     - 4.18
   * - slow_1p08V_125C
     - 3.55


6. Cross-checks
===============

Each kind of figure that is not re-simulated by signoff's own runs is compared at one point with a
deck written apart from the characteriser (``tests/cases/charz/maj3_cross.sp``), in
``tests/test_charz_cross.py``. The point is je_maj3_1, A to Y, rising output, 0.0966 ns and
0.0234 pF, typical corner.

The three comparisons and the figures of their run on the committed Liberty of 2026-12-20 are
listed below. The Liberty of commit 22ff8f3 holds the same three entries, and the test passed on
it. Each bound is tight enough to catch a factor of 2 or a swapped edge.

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
every later offset must pass. In the run of 2026-12-21 on the Liberty of commit 22ff8f3 the
written setup was 282.08 ps and the sweep first passed at 282.0 ps.

The same file compares the passive energy of CLK at 0.0186 ns, with D low, RESET_B high and Q at 0,
with a second run at a 1 ps step that integrates the supply charge from 0.1 to 1.2 ns less its
leakage. The bound is 5 %, and the rising and falling edges differ by 38 %, so a swapped edge
fails. In the same run the Liberty gave 48.73 fJ rising and 67.11 fJ falling, and the second run
48.87 fJ and 67.44 fJ.


7. Library cells beside kit composites
======================================

``make compare`` sets each cell beside the same function built from kit cells. Delay is the worst
path from any input to any output at 0.1 ns input transition and 10 fF load, by OpenSTA on the
library's Liberty and on the kit's. Energy is the mean over every input edge that changes an
output, by ngspice on the extracted netlists of the cell and of the composite with the same
stimulus. The inputs are driven by ideal sources, so the energy of the input pins is not
counted.

The run of ``make compare`` of 2026-12-21 on the Liberty of commit 22ff8f3 gave the figures
below. The composite of je_maj3_1 is sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1, that of
the je_maji3 cells sg13g2_o21ai_1, sg13g2_inv_1 and sg13g2_a21oi_1, and that of je_voterr_1 the
majority composite with two sg13g2_xnor2_1 and a sg13g2_nand2_1 (23.587 um2 and 59.875 um2).
Ratios are cell over composite.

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
     - 236.5
     - 310.3
     - 0.762
     - 11.30
     - 12.31
     - 0.918
   * - je_voterr_1
     - typ
     - 54.432
     - 0.909
     - 212.0
     - 210.3
     - 1.008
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

With the reruns of steep edges (section 2) and the settled start of the flop's delay decks
(section 3), ``times.csv`` of the ``make`` run of 2026-12-21 that ended at 13:47 UTC, on the
code of commit 22ff8f3 with other work on the machine, gave 18.7 core-minutes for the arc
decks of the combinational cells and 7.8 for the flop's delay and energy decks, both corners
together. The twelve settling runs ahead of the flop's delay decks are not counted in it.


9. Limits of the method
=======================

The points below were found while the characteriser was built and are not covered by a gate.

* Every edge starts from the operating point of its input state. An edge that follows the opposite
  one closely can differ. On je_maji3_facpd_1 at the slow corner, A falling at 0.0186 ns into
  0.001 pF with B low and C high, the delay was 160.0 ps from the operating point and 139.5 ps when
  the falling edge came 0.45 ns after the rising one, so the table is the slower of the two there.
  Other points were not compared.
  je_maji3_bdd_1 leaves inner nodes floating in some input states, so its delay depends on earlier
  inputs also long after them and can be well below its table. Its tables are not a bound for a
  least-delay (hold) check.
* The 7 x 8 grid leaves a factor of 8.5 between its first two loads. signoff's between-points items
  of the library cells passed, but the same gap gave 5.7 % on sg13g2_a21oi_1 in the kit
  reference, which therefore has a 0.003 pF load added.
* The energy of a table point is that of its slowest side state, which need not be the state
  that draws the most. signoff's energy items of the combinational cells passed at both corners,
  with the Liberty sum of rise and fall energy 0.67 to 1.13 times the figure of signoff's own
  ngspice run (``signoff run signoff/jerkfree.toml`` of 2026-12-21 on the Liberty of commit
  22ff8f3). The lowest is je_voterr_1, ERR from A at typ, 18.98 fJ against 28.13 fJ, where the
  rising and the falling output of a non-unate arc come from different side states.
* A table point holds the transition of its slowest side state, not the largest transition of
  any side state. In the 1 ps runs of ``make bench-step`` of 2026-12-21 the slowest state's
  transition lay more than 5 % or 2 ps below that of another state at 426 of the 4,032 points of
  the combinational cells and at 3 of the 112 points of RESET_B to Q, by up to 221 ps (je_voterr_1
  ERR falling from B at 0.3294 ns and 0.0234 pF, slow). Where two such states are within a
  fraction of a ps in delay, a small change of the run swaps them, which gives the four misses of
  section 2.
* The passive energies and the leakage of je_dfrtmr_1 start from a ``.ic`` on the storage nodes
  and an operating point, not from the settled state of the probes.
* The settled start of the CLK to Q and RESET_B to Q decks follows 1.5 ns after the last input
  change, and signoff's own run of RESET_B to Q follows 3.5 ns after it. At the slow corner, RESET_B
  falling at 1.263 ns into 1 fF with CLK and D low, the deck gave 601.4 ps and a 70.37 ps
  transition, and a copy of signoff's run 615.0 ps and 69.93 ps (runs of 2026-12-21).
* Between its points a constraint table is probed at the centres of the cells and the midpoints
  of their edges only. Other points between them, such as a quarter of a cell, are not probed.
* The settling run reads the state 1.5 ns after its last input change and 3 ns after its last
  clock edge. Leakage moves the floating stack nodes further over microseconds, so a flop that has
  held its value much longer than a few clock periods of that length starts from another state. A
  run with 46.5 ns instead of 1.5 ns of idle time moved the centre boundary of the typical D hold
  rising table from 80.67 to 80.22 ps.
* The limit of 12 points an axis is higher than any table needs today (9 on the slow D hold
  rising table), and a netlist change that needs more stops the build.
