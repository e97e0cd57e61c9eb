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


4. Split columns and clocked stages
==================================

A layout source may declare two stage kinds beside the static ``Stage``. A ``Gated`` stage is a
static stage with one more device in series on each side, next to the output, the nMOS gated by
``enable`` and the pMOS by ``enable_bar``. A ``Pass`` stage is an nMOS and a pMOS in parallel
between two nets, gated by ``enable`` and ``enable_bar``. A declaration that cannot be built is
refused with the file and line that made it.

Most of these devices have no partner of the same gate net in the other strip, so a column may be
split: its nMOS and pMOS carry different gate nets, and the poly is cut in the channel, each half
ending Gat.c past its own strip. The channel is too low for a gate contact between the two halves,
so each half is contacted from its own side, under the nMOS strip or over the pMOS strip. A pad
there must keep Gat.d from every diffusion, a wider neighbour's included. With ``Effort(split=True)``
a column with a device in one strip only is merged with a neighbour that has one in the other strip
only, which keeps the device order of each strip and so adds no break, and full gates may also be
contacted under and over the strips. A combinational cell leaves ``split`` off and is drawn as
before. A test compares the five combinational cells with the layouts built before split columns
existed.

A layout source can also name its column order by gate net, "g" for a full column and "a/b" for a
split column with nMOS gate a and pMOS gate b. The devices are then taken in the order with the
fewest breaks and, among equal ones, with the fewest columns whose two devices reach one net from
opposite sides.


5. Metal2 and cells in parts
============================

A cell whose layout source asks for Metal2 is routed on Metal1 and on seven horizontal Metal2 tracks,
joined by Via1. The tracks are a Metal2 pitch (0.42 um) apart, from the lowest Via1 whose Metal1 pad
keeps the wide spacing M1.e to the VSS rail (y = 0.55 um) to the highest that keeps it to the VDD rail
(y = 3.07 um). Metal2 may also run up and down the site columns (x on the 0.48 um grid) from one
track to the next, which is the direction of Metal2 in the kit's rows. A Via1 gets a Metal1 pad of
0.29 um by 0.21 um and a Metal2 pad of 0.29 um by 0.20 um, which meet V1.c, V1.c1, M2.c and M2.c1
with their endcaps left and right. Metal2 pieces under 0.144 um2 (M2.d) are lengthened like Metal1
ones. A block router reaches a pin by a vertical Metal2 track, so every pin keeps a strip from its
pad to the top or the bottom cell edge free of the cell's own Metal2. The LEF states every Metal2
shape as an obstruction.

A trunk gives one net a Metal2 track of its own. The net reaches it by Via1 wherever its routes need,
and the trunk is drawn from its first Via1 to its last. A cell that lacks the net keeps the track
free all the same. A trunk that ends inside a cell is declared with the side it comes from, and then
holds its track only from that edge to 1 um past the farthest gate or diffusion of its net, which
leaves the rest of the track to the cell's own routes and its pins. Cells routed with the same
trunks can be abutted, and one Metal2 wire from the first Via1 in any of them to the last joins
them. ``jerkfree.layout.assembly`` does this, so a cell too large to route at once is routed in
parts.

je_dfrtmr_1 is routed in three parts: the first copy with the pins D, CLK and RESET_B, the voter
and the second copy with the pin Q, and the third copy. Each copy is listed by its layout source as
the 14 columns below, with k the copy number. The pass gate of each latch sits beside its keeper's
enable devices, and the clock inverters close the row.

.. code-block:: text

   RESET_B  D  ckn/ckp  ckp/ckn  mkn  RESET_B  mk  ckp/ckn  ckn/ckp  qkn  RESET_B  qk  ckn  CLK

Its trunks are listed below. D, RESET_B and CLK cross the second part, and enter the first and the
third part from the side of the second. q1n and q3n end at the voter.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 40

   * - net
     - track
     - y (um)
     - joins
   * - D
     - 0
     - 0.55
     - the three copies
   * - RESET_B
     - 1
     - 0.97
     - the three copies
   * - CLK
     - 2
     - 1.39
     - the three copies
   * - q1n
     - 3
     - 1.81
     - first copy to the voter
   * - q3n
     - 4
     - 2.23
     - third copy to the voter

Each part names its extra pitch and net order seed, which a search outside the build found. It
tried net order seeds 0 to 9 at 0.13, 0.15 and 0.17 um for the first and the third copy, and seeds
0 to 20 at 0.15 and 0.17 um for the second part, with up to four slots widened. The first and the third copy route at
0.15 um in 27 sites each. The second part routes only at 0.17 um, with three slots widened, in 40
sites, because three trunks cross it whole and its voter adds five columns and the pin Q. The cell
is 94 sites, which is the 94 of its kit composite and exactly its area goal. When every trunk held
its track over the whole part, the smallest layouts found were 30 sites for the first copy and 28
for the third.


6. Results
==========

The cells below were laid out by ``python -m jerkfree.layout`` in the runs of ``make`` on
2026-12-20. The combinational cells are unchanged since the commit that added the first je_dfrtmr_1,
and je_dfrtmr_1 is the master-slave cell of section 5. The kit composite is the same function built from sg13g2_stdcell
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
     - master-slave copies, FAC voter
     - 94
     - 170.554
     - 94
     - three parts with Metal2 trunks, at 0.15, 0.17 and 0.15 um extra pitch

je_maj3_1 was 9 sites with the hand placement that it replaces. In the Euler order of je_maji3_bdd_1 the
routes of the inverted inputs A_n and B_n cross the bridge nodes of the network, and no attempt of the
default search routed it within its 13-site goal (16 sites was the best, with the inverters at the row
ends). A search over seeded orders at the contacted pitch, run outside the build and stopped at its first
success, found seed 160, which routes at 11 sites, and the layout source names it. je_voterr_1 is only 3 sites under its
composite, because its three inputs reach four stages each and cross the outputs of the others. Its
stages stay side by side, so that no column holds a device of the vote and one of the flag. The same
seed search found an order of 28 sites (seed 7) that pairs flag nMOS with vote pMOS in shared columns,
and it was not taken.
