==========================
jerkfree layout generator
==========================


1. Cells from networks
======================

A combinational cell is laid out from its networks. Its layout source, ``cells/CELL/layout.py``, names
the declared function of each output pin and a list of stages. Each stage is one static CMOS complex
gate whose output is low while its pull-down expression is true, built by ``jerkfree.networks`` with
the stated method and device widths. Complemented inputs get one input inverter each, shared by every
stage that reads them. The layout source never lists columns or wires, and the layout step never reads
the schematic ``cells/CELL/CELL.spice``.

The fields of a layout source are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 50

   * - field
     - meaning
   * - ``FUNCTION``
     - output pin to its function in Liberty syntax, from which Liberty and Verilog are to be written
   * - ``STAGES``
     - ``Stage(output, pull-down, method, nMOS width, pMOS width)`` for each stage, widths in um
   * - ``PLACEMENT``
     - optional ``Effort``: the column orders and pitches that the search tries, in that order

Every device of the cell goes into one row. The columns follow the Euler order of
``jerkfree.networks.euler``, so that neighbouring devices share their diffusion and a break is drawn
only where no path continues. Each slot keeps the contacted pitch of 0.51 um, which leaves room for a
gate contact beside any slot. Where a strip steps down to a narrower device, the wider diffusion stops
0.07 um (Gat.d) short of the narrower gate.


2. Poly and Metal1
==================

Gate nets are joined by poly first. Neighbouring gates of one net are bridged in the channel. Two poly
tracks, one between the substrate tap and the nMOS strip and one between the pMOS strip and the well
tap, carry pieces of gate nets between gate groups, shortest pieces first. The lower track fits only
when every nMOS gate it passes is at most 0.73 um wide, and the upper one only when every pMOS gate it
passes is at most 1.01 um wide, which is why most cells use nMOS 0.72 um and some pMOS 1.0 um.

Everything else is routed in Metal1 by ``jerkfree.layout.router``, a maze router on a grid of the
slot, gate and site columns and of the rows listed below (um). Every wire, contact, poly pad and pin is
checked against the kit's spacing rules (M1.b, M1.e, Gat.b, Cnt.b) as it is priced, so two nets that
clear every clash also clear the DRC deck. Nets are routed by negotiated congestion: every net is routed, clashes are priced up
round by round, and the nets are routed again until no clash is left or 60 rounds (15 without gain)
have passed. Notches between pieces of one net are filled and Metal1 pieces under 0.09 um2 (M1.d) are
lengthened afterwards.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - row
     - y
     - use
   * - under
     - 0.52
     - Metal1 only, M1.e clear of the VSS rail
   * - nMOS contacts
     - 0.86 to 1.29
     - fitted to the narrowest nMOS strip
   * - channel
     - 1.63, 1.75, 1.87
     - gate contacts on 1.75
   * - pMOS contacts
     - 2.21 to 2.92
     - fitted to the narrowest pMOS strip
   * - over
     - 3.26
     - Metal1 only, M1.e clear of the VDD rail

Each signal pin is a Metal1 pad of 0.21 um by 0.21 um on a site column (x on the 0.48 um grid), so that
a Via1 lands on a Metal2 track, and no pin may come within half a Metal1 space of the cell edge.
Metal2 is never drawn in a combinational cell.


3. Search
=========

A network is tried in several column orders: the combined Euler order, each stage in its own order
side by side, input inverters at the row ends beside the columns that read their outputs, and eight
seeded orders of the same columns. The seeded orders are built greedily, each column joining the
diffusion of the one before where it can, with ties broken by a seeded random draw, so a seed names
one order for good. Each order is tried at an extra slot-to-gate distance of 0,
0.085 and 0.17 um, and after each failure the slot nearest most clashes is widened by 0.17 um on each
side, up to four times. The first layout that routes is kept. Every limit is a count, so the result
does not depend on the machine. A network that no attempt completes is an error that names the net
that still clashes, and no layout is written.


4. Metal2 and cells in parts
============================

A cell whose layout source asks for Metal2 is routed on Metal1 and on seven horizontal Metal2 tracks,
joined by Via1. The tracks are a Metal2 pitch (0.42 um) apart, from the lowest Via1 whose Metal1 pad
keeps the wide spacing M1.e to the VSS rail (y = 0.55 um) to the highest that keeps it to the VDD rail
(y = 3.07 um). A Via1 gets a Metal1 pad of 0.29 um by 0.21 um and a Metal2 pad of 0.29 um by 0.20 um,
which meet V1.c, V1.c1, M2.c and M2.c1 with their endcaps left and right. Metal2 pieces under 0.144 um2
(M2.d) are lengthened like Metal1 ones. A block router reaches a pin by a vertical Metal2 track, so
every pin keeps a strip from its pad to the top or the bottom cell edge free of the cell's own Metal2.
The LEF states every Metal2 shape as an obstruction.

A trunk gives one net a Metal2 track of its own across the whole cell. The net reaches it by Via1
wherever its routes need, and the trunk is drawn from its first Via1 to its last. A cell that lacks the
net keeps the track free all the same. Cells routed with the same trunks can then be abutted, and one
Metal2 wire from the first Via1 in any of them to the last joins them. ``jerkfree.layout.assembly``
does this, so a cell too large to route at once is routed in parts.

je_dfrtmr_1 is routed in three parts: the first copy with the pins D, CLK and RESET_B, the second copy
with the voter and the pin Q, and the third copy. Its trunks are listed below. The slave node of the
second copy stays inside its part. The trunk of s3 never reaches the first copy, so that part routes on
track 2 as well.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 40

   * - net
     - track
     - y (um)
     - joins
   * - D
     - 1
     - 0.97
     - the three copies
   * - s3
     - 2
     - 1.39
     - third copy to the voter
   * - RESET_B
     - 3
     - 1.81
     - the three copies
   * - s1
     - 4
     - 2.23
     - first copy to the voter
   * - CLK
     - 5
     - 2.65
     - the three copies

Each part is searched like a combinational cell, and its layout source names the extra pitch, the net
order seed and the history cost that routed it. Searches run outside the build, over two stage orders,
net order seeds 0 to 11 and history costs of 0.3 and 1.0 um, found no part that routes at 0 um extra
pitch and a few seeds that route at 0.085 um. At that pitch the parts are 34, 43 and 34 sites, which
makes the cell 111 sites against the 94 of its kit composite. The area goal is not met and stays open
in ``signoff/pending``.


5. Results
==========

The cells below were laid out by ``python -m jerkfree.layout`` in the run of ``make`` on 2026-12-20
at the commit that adds je_dfrtmr_1. The kit composite is the same function built from sg13g2_stdcell
cells.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 12 16 26

   * - cell
     - network
     - sites
     - area (um2)
     - composite (sites)
     - placement found
   * - je_maji3_fac_1
     - FAC
     - 7
     - 12.701
     - 13
     - combined order, no extra pitch
   * - je_maji3_facpd_1
     - FAC-PD
     - 9
     - 16.330
     - 13
     - combined order, two slots widened
   * - je_maji3_bdd_1
     - BDD
     - 11
     - 19.958
     - 13
     - seeded order 160, no extra pitch
   * - je_maj3_1
     - FAC and inverter
     - 8
     - 14.515
     - 13
     - combined order, no extra pitch
   * - je_voterr_1
     - FAC, inverter, NOR3, AOI
     - 30
     - 54.432
     - 33
     - stages side by side, 0.17 um extra pitch, five widenings on four slots
   * - je_dfrtmr_1
     - NAND latches, inverters, FAC voter
     - 111
     - 201.398
     - 94
     - three parts with Metal2 trunks, each at 0.085 um extra pitch

je_maj3_1 was 9 sites with the hand placement that it replaces. In the Euler order of je_maji3_bdd_1 the
routes of the inverted inputs A_n and B_n cross the bridge nodes of the network, and no attempt of the
default search routed it within its 13-site goal (16 sites was the best, with the inverters at the row
ends). A search over seeded orders at the contacted pitch, run outside the build and stopped at its first
success, found seed 160, which routes at 11 sites, and the layout source names it. je_voterr_1 is only 3 sites under its
composite, because its three inputs reach four stages each and cross the outputs of the others. Its
stages stay side by side, so that no column holds a device of the vote and one of the flag. The same
seed search found an order of 28 sites (seed 7) that pairs flag nMOS with vote pMOS in shared columns,
and it was not taken.
