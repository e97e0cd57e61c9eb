=================================
jerkfree complex-gate networks
=================================


1. Networks
===========

``jerkfree.networks`` builds a static CMOS complex gate for a function f of up to six inputs. The gate
computes Y = !f. Its pull-down network conducts on f and its pull-up network on !f. The three methods
are those of the study of logic-network generation methods for static CMOS complex gates (chapter 3).

The methods differ as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - method
     - pull-down network
     - pull-up network
   * - FAC
     - exact minimum sum of products of f (fewest products, then fewest literals), factored
       algebraically for the fewest literals, then the least series stack
     - the same for !f, built on its own
   * - FAC-PD
     - f as written, with negations pushed to the literals
     - topological dual of the pull-down network
   * - BDD
     - reduced ordered BDD of f, one device an edge, in the input order with the least series stack
       and then the fewest devices
     - the same for !f, with its own input order

The least-literal factoring searches every kernel and literal divisor. Up to four inputs it runs to
the end. Above four inputs it stops after 2,000 sub-expressions and the sum of products is then
factored literal by literal, which the network records (six-input parity is factored that way in
0.3 s, where the full search did not end within five minutes). The minimum cover search stops with an
error after 1,000,000 search nodes.

A complemented literal is read from an input inverter, and every inverter is counted in the
transistor figures. Every device has the kit's drive-1 width, nMOS 0.74 um and pMOS 1.12 um at
l = 0.13 um, because the kit's own drive-1 complex gates (sg13g2_nand3_1, sg13g2_nor3_1,
sg13g2_a21oi_1) keep those widths whatever the stack depth. In a series branch the first factor as
written sits at the output and the last at the rail.

Expressions use the study's syntax: ``!`` for NOT, ``*`` for AND, ``+`` for OR, and parentheses. A
garbled expression, an unknown name, more than six inputs, a name that clashes with Y, VDD or VSS, and
a constant function are refused with the position and the reason.

2. Column order
===============

The devices of a gate, inverters included, are placed as poly columns across the nMOS and pMOS strips.
A column holds one gate net and at most one device in each strip, and a gate net takes as many columns
as the larger of its two device counts, so the cell is never wider than it must be. The order is
searched for the fewest diffusion breaks. An order with no break is the common Euler path of both
networks. The search starts from a greedy order and stops after a fixed count of search nodes, so an
order is proved to have the fewest breaks only where the search finished. The result is handed to the
layout step as alternating diffusion slots and columns.

3. Switch-level evaluator
=========================

``jerkfree.switchlevel`` reads the SPICE or CDL text of a netlist, and nothing of the generator. For
every input vector it finds the stage outputs (the output pin and every net that drives a gate), and
checks that each is pulled to exactly one supply through conducting channels and that Y equals the
function. A vector that leaves a stage output floating or shorted, or gives a wrong value, is reported
by name. The same reader serves the graph comparison of ``jerkfree.netcompare``, which matches the
generated FAC majority gate device for device against the schematic of je_maji3_fac_1.

4. Results over the P-classes
=============================

The P-equivalence classes of 4-input functions are enumerated over the 24 input permutations. The
enumeration finds 3,984 classes, of which two are the constants, which are refused. The 3,982
non-constant classes match the 3,982 of the study. ``make networks`` generates every class by every
method, writes the netlists under build/networks, reads them back into the evaluator and writes
build/networks/summary.csv.

The means per gate below come from the survey benchmark (now benchmarks/networks.py) at commit 27f091b
on 2026-12-20, whose
summary.csv holds the same figures as ``make networks``. No FAC factoring was cut by its limit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 10 12 12 10 10 10 8

   * - method
     - transistors
     - without inverters
     - inverters
     - pull-up stack
     - pull-down stack
     - columns
     - breaks
     - not proved
     - misses
   * - FAC
     - 25.929
     - 18.776
     - 3.577
     - 3.289
     - 3.289
     - 13.628
     - 5.862
     - 3,295
     - 0
   * - FAC-PD
     - 31.101
     - 23.948
     - 3.577
     - 4.200
     - 3.289
     - 15.551
     - 4.179
     - 2,057
     - 0
   * - BDD
     - 26.785
     - 19.081
     - 3.852
     - 3.902
     - 3.902
     - 14.309
     - 6.324
     - 2,173
     - 0

"Not proved" counts the gates whose column search was cut by its node count, so their break count is
the best found and not shown to be the least. The study's table 4.3 gives 25.636, 31.122 and 25.739
transistors per gate, inverters included, for FAC, FAC-PD and BDD. Those figures come from another
node and another generator, so they are printed beside the results as context and are never a pass
mark. The BDD networks here map each BDD edge to one device with no further reduction. The study's
generator is not run here, so the cause of the difference in the BDD figure is not known.

5. Run time
===========

The whole survey must generate and evaluate all 3 x 3,982 networks in under 60 s on one core.
``make bench-networks`` runs benchmarks/networks.py under ``taskset -c 0``. At commit 27f091b on
2026-12-20, on one core of an Intel Xeon at 2.00 GHz with Python 3.11.7, it took 51.9 s in total:
0.2 s for the classes, 42.7 s for generation with the column search, and 8.8 s to write the netlists
and evaluate them. Earlier one-core runs on the same machine took 48.2 s at commit 2f94948 and 52.5 s
on the code between the two commits, so the margin to 60 s is small. Most of the generation time is the column search. The figure is a benchmark,
and no test is timed.
