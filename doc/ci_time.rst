===========================
jerkfree CI time on 2 cores
===========================


1. Runs
=======

The budget of record is a machine with two cores, on which ``.ci/run`` must end within 60 minutes.
Each run below is ``.ci/run`` on a clean clone of main under ``taskset -c 0,1``, started with an
empty environment apart from ``PATH`` and ``PDK_ROOT``, on the 8-core Intel Xeon at 2.00 GHz of
this machine. The characteriser and signoff take their worker count from the cores allowed, so
both ran two workers.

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


2. Step times
=============

The step times printed by ``.ci/run`` are listed below, in seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 14

   * - step
     - run 1
   * - install
     - 0
   * - make (install and every view)
     - 1582
   * - make networks
     - 73
   * - make truth
     - 6
   * - make spacing
     - 0
   * - make test
     - 951
   * - make compare
     - 44
   * - total
     - 2656 (44.3 min)

Run 1 exited with 0. In ``make``, the characterisation took 1396 s of its 1582 s, 46.5
core-minutes in all: 13.7 in the searches of je_dfrtmr_1, 9.2 in the arcs of je_voterr_1, 7.8 in
the delay and energy decks of je_dfrtmr_1, 4.9 in the arcs of je_maji3_bdd_1, 3.3 in the passive
energy of je_dfrtmr_1 and the rest in the other cells. In ``make test`` signoff printed 211, 134,
147 and 197 s for the arcs, logic, spec and faults checks of ``signoff/jerkfree.toml``.


3. Budget
=========

The run is under 60 minutes, but it covers six of the library's twelve cells and no routed block,
so the pending row ``open:budget:ci-2-cores`` stays until a 2-core run of the finished library,
with every cell, the block and every bench, is under 60 minutes.
