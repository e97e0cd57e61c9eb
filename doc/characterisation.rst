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


3. Verilog models
=================

``jerkfree.views.verilog`` writes ``verilog/jerkfree.v`` from the typical Liberty file. Each module
has the cell's pins, an ``assign`` per output from its Liberty function, and a ``specify`` block
whose delays are ``cell_rise`` and ``cell_fall`` at 0.0966 ns input transition and 0.0085 pF load,
with ``+=>``, ``-=>`` or ``=>`` by the arc's timing sense. The file names its source and the entry
in its banner.


4. Kit reference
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


5. Cross-checks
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


6. Library cells beside kit composites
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


7. Run time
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


8. Limits of the method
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
