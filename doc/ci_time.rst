===========================
jerkfree CI time on 2 cores
===========================


1. Runs
=======

The budget of record is a machine with two cores, on which ``.ci/run`` must end within 60 minutes.
Each run below is ``.ci/run`` on a clean clone of main under ``taskset -c 0,1``, started with an
empty environment apart from ``PATH`` and ``PDK_ROOT``, on the 8-core Intel Xeon at 2.00 GHz of
this machine. The characteriser takes its worker count from the cores allowed, so it ran two
workers.

.. list-table::
   :header-rows: 1
   :widths: 8 22 16 54

   * - run
     - started (UTC)
     - commit
     - library and other load
   * - 1
     - 2026-12-20 20:19
     - abcc24a
     - five combinational cells and je_dfrtmr_1, each constraint search started from the
       committed Liberty. The other six cores ran a cold characterisation of je_dfrtmr_1, probe
       timing runs and unit tests for most of the run.
   * - 2
     - 2026-12-20 21:05
     - 0ff37d8
     - the same library, with the probe windows cut and the probes of a table sharing decks
       (jerkfree characterisation and models, section 3.1). The other six cores ran ``.ci/run``
       of commit 254a87f under ``taskset -c 2-7`` for the first 25 minutes.
   * - 3
     - 2026-12-21 04:33
     - e1912e0
     - the same six cells, with probes from a settled state and constraint tables on the kit's
       index, refined where a midpoint failed, every point and midpoint probed (jerkfree
       characterisation and models, section 3.3). The other six cores ran ``.ci/run`` of the
       same commit under ``taskset -c 2-7`` for the first 23 minutes.


2. Step times
=============

The step times printed by ``.ci/run`` are listed below, in seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - step
     - run 1
     - run 2
     - run 3
   * - install
     - 0
     - 1
     - 0
   * - make (install and every view)
     - 1582
     - 1515
     - 1963
   * - make networks
     - 73
     - 59
     - 44
   * - make truth
     - 6
     - 4
     - 3
   * - make spacing
     - 0
     - 0
     - 1
   * - make test
     - 951
     - 940
     - 707
   * - make compare
     - 44
     - 34
     - 24
   * - total
     - 2656 (44.3 min)
     - 2553 (42.6 min)
     - 2742 (45.7 min)

All three runs exited with 0. In run 1, the characterisation in ``make`` took 1396 s of its 1582 s, 46.5
core-minutes in all: 13.7 in the searches of je_dfrtmr_1, 9.2 in the arcs of je_voterr_1, 7.8 in
the delay and energy decks of je_dfrtmr_1, 4.9 in the arcs of je_maji3_bdd_1, 3.3 in the passive
energy of je_dfrtmr_1 and the rest in the other cells. In ``make test`` signoff printed 211, 134,
147 and 197 s for the arcs, logic, spec and faults checks of ``signoff/jerkfree.toml``.

In run 2 the searches of je_dfrtmr_1 took 9.9 core-minutes against 13.7 in run 1, and the whole
characterisation 1341 s against 1396 s. The other decks took longer than in run 1 (the arcs of
je_voterr_1 10.5 core-minutes against 9.2), with the other six cores under a heavier load, so the
step times of the two runs are not a clean comparison of the cut.


In run 3 the characterisation in ``make`` took 1838 s of its 1963 s. The constraint searches of
je_dfrtmr_1 took 40.9 core-minutes against 9.9 in run 2, 947 transients at typ and 908 at slow,
because a table now has 4 to 9 points on an axis and every centre and edge midpoint is probed in
every build. The other decks took 20.3 core-minutes. ``make test`` was shorter than in run 2,
with the other cores less loaded.


3. Budget
=========

All three runs are under 60 minutes, but they cover six of the library's twelve cells and no routed
block, so the pending row ``open:budget:ci-2-cores`` stays until a 2-core run of the finished
library, with every cell, the block and every bench, is under 60 minutes. A run after a change of
the flop's netlist searches its tables cold, about 136 core-minutes at the two corners (jerkfree
characterisation and models, section 3.4), and would not end within 60 minutes on 2 cores.
