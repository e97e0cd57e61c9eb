=====================================
je_dfrtmr_1 storage diffusion spacing
=====================================


1. Measure
==========

je_dfrtmr_1 holds three D flip-flops with reset and a majority voter in one row. A particle strike
that upsets one copy is outvoted as long as its charge track cannot reach the storage nodes of a
second copy. The measure of this is the least distance in the layout between the source/drain
diffusion of the storage nodes of one copy and that of another.

The storage nets of copy k (k = 1, 2, 3) are taken from ``COPIES`` and ``STORAGE`` in the cell's
layout source, which is parsed and not run. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 40

   * - latch
     - storage nets
   * - master
     - ``m{k}``, ``m{k}n`` (the master latch)
   * - slave
     - ``q{k}``, ``q{k}n`` (the slave latch, which holds the state while the clock is low)

A storage diffusion is any source/drain diffusion that a storage net reaches, whichever device it
belongs to.


2. Method
=========

Nets are traced in the GDS alone by ``klayout.db.LayoutToNetlist``. Source/drain diffusion is Activ
minus GatPoly, connected through Cont to Metal1, and Metal1 through Via1 to Metal2. GatPoly is
connected through Cont to Metal1. Each storage net is found by probing the point on its Metal1 that
the layout step writes to ``build/gds/je_dfrtmr_1.nets.json``. The point is first tested against the
Metal1 polygons, because KLayout's own probe also accepts a point one database unit outside.

The distance between two diffusions is the least Euclidean distance between their edges, rounded to
0.001 um. For each pair of copies the least distance is reported over all storage nets, over the
master nets alone and over the slave nets alone, with the two nets between which it was found.

The study is run by ``make spacing``, which writes ``build/study/storage_spacing.csv`` and logs the
same table. It stops with an error naming the cell, net or file when the GDS is missing or
unreadable, the top cell is absent, the nets file is missing, garbled, of another cell or lacks a
storage net, a probe lies on no Metal1, two probed nets trace to one net, or a storage net reaches
no diffusion. Its unit tests check the distances at one point against a small layout whose distances
are worked out in the test, and each of these failures.


3. Results
==========

The figures below are from ``make spacing`` run on 2026-12-20 at 15:19 UTC on the 94-site layout of
je_dfrtmr_1. The parts are placed left to right as the first copy, the voter with the second copy,
and the third copy, and each copy runs from its master latch on the left to its slave latch and its
clock inverters on the right.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 24

   * - copies
     - scope
     - distance (um)
     - between
   * - 1-2
     - all
     - 9.530
     - ``q1n``, ``m2``
   * - 1-2
     - master
     - 13.390
     - ``m1n``, ``m2``
   * - 1-2
     - slave
     - 15.140
     - ``q1n``, ``q2``
   * - 1-3
     - all
     - 23.870
     - ``q1n``, ``m3``
   * - 1-3
     - master
     - 27.730
     - ``m1n``, ``m3``
   * - 1-3
     - slave
     - 28.430
     - ``q1n``, ``q3``
   * - 2-3
     - all
     - 4.820
     - ``q2n``, ``m3``
   * - 2-3
     - master
     - 8.860
     - ``m2n``, ``m3``
   * - 2-3
     - slave
     - 9.380
     - ``q2n``, ``q3``

The nearest pair is the slave latch of the second copy and the master latch of the third, 4.820 um
apart across the clock inverters of the second copy. The first and the second copy are 9.530 um
apart, because the voter lies between them.
