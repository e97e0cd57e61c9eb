=======================
jerkfree design review
=======================


1. Review and open findings
===========================

Before design work the library's architecture was examined for faults that can be shown by a concrete
failing case, and the architecture was changed for each finding. A finding is covered only by the test
or run named in its row, and until that part is built it stays open under the ``signoff/pending`` key
in its status.


2. Findings on the architecture
===============================

The findings of the design review of the architecture are listed below with the test or run that
covers each one. So far the rule table, the layout generator with its Metal1 and Metal2 router,
je_maji3_fac_1, je_maji3_facpd_1, je_maji3_bdd_1, je_maj3_1, je_voterr_1 with its flag testbench,
je_dfrtmr_1 with its upset and capture testbenches and storage-spacing study, split columns with
gated and pass stages, the characteriser with Liberty and Verilog models of the combinational
cells and its kit reference, the LEF writer, the network generator with its switch-level evaluator, the
truth-table step, the sign-off configuration and the faults maj3_inner_cut, voter_half_pd_w,
voterr_parity_flag and dfrtmr_swap_pins exist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - The block named ADDITIONAL_LIBS, which the ihp-sg13g2 platform never reads because it builds
       LIB_FILES from TYP_LIB_FILES and ADDITIONAL_TYP_LIBS only. Synthesis and STA would never see a
       ``je_`` cell.
     - high
     - The block adds the library through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS (architecture,
       section 5).
     - Block step. A test fails unless every row cell is instantiated in the routed netlist, and
       signoff ``routed`` runs on the block.
     - Not built yet. Open as ``open:review:DR-1``.
   * - DR-2
     - Views written in place under lef/, lib/ and verilog/ leave a stale committed LEF that compares
       equal to itself after ``make``, or a [[rebuilt]] entry with no built twin.
     - high
     - Every step writes under build/. ``make views`` copies build/lef/jerkfree.lef to
       lef/jerkfree.lef and CI never runs it. No fault is planted because the comparison is signoff's
       own check.
     - Signoff ``rebuilt``, pairing lef/jerkfree.lef with build/lef/jerkfree.lef.
     - In place.
   * - DR-3
     - With the LVS schematic as the only source of a cell, a patch that halves one pull-down width
       changes layout and schematic together. LVS still passes and voter_half_pd_w is never caught.
     - high
     - cells/CELL/layout.py is the layout source with its own widths, and the layout step never reads
       cells/CELL/CELL.spice. Faults patch layout.py (architecture, section 3.2).
     - Unit test that lays out every combinational cell with the schematics absent. Faults
       maj3_inner_cut and voter_half_pd_w, each of which must fail ``lvs:je_maj3_1``.
     - In place.
   * - DR-4
     - The study step read report.json files that no step had written at ``make`` time, and every
       signoff run empties its report folder first.
     - medium
     - ``make test`` runs signoff on jerkfree, study and kitref, then ``make study``, which fails when a
       report is missing (architecture, section 3).
     - Study step. CI order and a missing-report test.
     - Not built yet. Open as ``open:review:DR-4``.
   * - DR-5
     - ERR written as !(A==B==C) reads as !(A^B^C) in Verilog or C. That is high at 000 and wrong in
       four of eight rows, and it would pass LVS and ``logic`` if carried into every view.
     - medium
     - ``ERR = (A^B) | (B^C)``. The eight-row table in tests/cases is compared with Liberty, Verilog
       and the DC sweep.
     - The eight-row table in tests/cases/voterr_flag is compared with the declared function of
       je_voterr_1, from which Liberty and Verilog are to be written (tests/test_voterr_flag.py). The
       testbench voterr_flag holds flag_on and flag_off at both corners after extraction, and the
       truth-table step sweeps the extracted ERR node in ngspice. Fault voterr_parity_flag must fail
       ``spec:flag_off``.
     - In place.
   * - DR-6
     - At the slow corner setup moves by 206 to 431 ps between neighbouring points of the 3 x 3 grid,
       so a 64 ps bracket seeded from a neighbour misses the edge and an untested bound is written.
       ngspice exits 0 after a failed measure, so a failed capture could count as a pass.
     - high
     - Every probe starts from a known Q and passes only on a measured switch of Q. Brackets come from
       extrapolation and are widened until a pass and a fail are seen within -3 to +6 ns, else the
       deck fails. A missing measure is an error (architecture, section 4).
     - tests/test_search.py finds edges outside the first bracket on each side and raises when none
       lies within -3 to +6 ns. tests/test_flop_search.py runs a probe of je_dfrtmr_1 whose delay
       measure fails and requires a fail.
     - In place.
   * - DR-7
     - The reject width is shortest at the fast corner (kit dlygate4sd3_1 delay 0.240 ns at ff, 0.345 ns
       at tt, 0.538 ns at ss), so a filter judged at tt and ss lets a 300 ps transient through at ff.
       je_dlyfilt_2 splits a pulse between T and 2T into two pulses, so its pass width is 2T.
     - high
     - Binding reject and pass rows in study.toml at tt, ss and ff, and a pulse between T and 2T whose
       output pulses are counted. The bench widths are replaced by case R2-3 in section 3.
     - Filter steps.
     - Not built yet. Open as ``open:review:DR-7``.
   * - DR-8
     - Critical charge taken on storage nodes alone measures what the voter masks. The inner node of a
       voter (about 6 fF, about 3.2 fC at 1.08 V) is not outvoted, and a strike there is captured by
       all three copies of the next register.
     - medium
     - Every node with a diffusion is struck. Shared nodes are judged at the cell output, and the
       smallest shared-node charge is the figure of the cell (architecture, section 6).
     - Critical-charge step of the study.
     - Not built yet. Open as ``open:review:DR-8``.
   * - DR-9
     - On 2 cores the architecture's own figures add up to over 86 minutes of CI, and the recount to
       over 120 minutes, at which a submission is refused.
     - high
     - The 2-core budget of record uses measured per-transient times (0.21 s with the integrator's step
       control, 0.52 s at a 5 ps step) and states about 90 minutes, over the specification's 60
       (architecture, section 8).
     - Every step. CI prints each step's time, and the first characterisation step measures the
       per-transient times.
     - Open as ``open:budget:ci-2-cores`` until a measured 2-core run of the finished library is
       under 60 minutes. Two 2-core runs of six cells and no block took 44.3 and 42.6 minutes
       (jerkfree CI time on 2 cores, section 2).
   * - DR-10
     - The budget priced all three flip-flops like je_dfrtmr_1, but DE of je_dftmrv_1 and SCE of
       je_sdfrtmr_1 need setup and hold at both stored levels (6 and 10 searches a grid point).
     - high
     - Per-cell table of searches and transients (architecture, section 8). Case R2-5 in section 3
       raises the counts.
     - Characterisation steps, which report core-minutes per cell. The searches and transients of
       je_dfrtmr_1 are counted in jerkfree characterisation and models, section 8.
     - In place for je_dfrtmr_1. The counts of je_dftmrv_1 and je_sdfrtmr_1 come with those cells.
   * - DR-11
     - Six halvings cannot reach 1 ps from brackets 200 to 450 ps wide. Values near zero (hold
       -2.7 ps) need finer steps because the 30 % test of signoff is then under 1 ps.
     - high
     - Extrapolated brackets and secant steps that stop at the smaller of 1 ps and 10 % of the
       magnitude.
     - tests/test_search.py requires values of 0.3 and 5 ns within 1 ps and -2.7 ps within
       0.27 ps.
     - In place.
   * - DR-12
     - A configuration of kind ``analog`` needs tt and two extremes, so study.toml could not run on two
       corners. Kitref and the study had no budget.
     - medium
     - study.toml runs tt, ss and ff with stretch rows limited to tt. Kitref and study rows are in the
       budget (architecture, sections 6 and 8).
     - Study step.
     - Not built yet. Open as ``open:review:DR-12``.
   * - DR-13
     - The 7 x 7 grid of the kit interpolates with 7 to 10 % error between 0.001 and 0.0234 pF at a
       2.5 ns input (kit inv_1, slow corner, rising delay), enough to trip the between-points and
       sharp-bend comparisons.
     - medium
     - A load point at 0.0085 pF is added, so delay and slew tables are 7 x 8.
     - Combinational characterisation, and signoff's ``arcs`` check at its grid, between-point and
       bend items.
     - Built. Every delay, slew and energy table of the library is 7 x 8 with 0.0085 pF
       (jerkfree characterisation and models, section 1).
   * - DR-14
     - The enumeration over 24 permutations gives 3,984 classes. Two are the constants, whose networks
       would need ideal elements.
     - low
     - Constants are refused with that reason, and the 3,982 non-constant classes are printed beside
       the 3,982 of the study.
     - ``tests/test_networks.py`` (constants refused, class counts of 1 to 4 inputs) and ``make
       networks``, which prints 3,984 classes, 3,982 not constant, beside the study's 3,982 in CI.
     - In place.
   * - DR-15
     - The locked area goal of 23.587 um2 is below 13 sites (23.5872 um2), so a cell as large as its
       kit composite fails by rounding.
     - low
     - Locked area goals raised to 23.588 um2.
     - Signoff ``goals`` on the locked 23.588 um2 goal.
     - In place.
   * - DR-16
     - The architecture gave the project's own pending keys the prefix ``brief:`` while the locked list
       used another, and the lock refuses added rows that are not tool rows.
     - low
     - One prefix, ``open:``, in both.
     - Signoff ``lock``.
     - In place.


3. Cases of the second review
=============================

The cases below were found by a second reading of the architecture. Each holds for it as
written, judged by reading it again against the case. None has been simulated, because no part they
concern is built yet, so each row gives the rule that part must follow and the existing
``signoff/pending`` row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - rule for the part
     - covered by
     - status
   * - R2-1
     - No test shows that one wrong copy is outvoted, or repaired in je_dftmrv_1. A feedback voter
       wired to Q3, Q3 and Q1 passes DRC, LVS, ``logic`` and ``arcs`` because fault-free copies
       always agree. The critical-charge run records only that the copy flipped.
     - high
     - A binding testbench flips each copy in turn at both stored values. Q must stay correct, and in
       je_dftmrv_1 the flipped copy must be restored at the next clock edge with DE = 0.
     - For je_dfrtmr_1 the testbench dfrtmr_upset (rows upset_applied and upset_masked), which strikes
       each copy's slave node q1, q2 or q3 at both stored values on the extracted netlist. je_dftmrv_1
       step and the critical-charge step for the rest.
     - In place for je_dfrtmr_1. Open as ``open:cell:je_dftmrv_1`` and ``open:study:critical-charge``.
   * - R2-2
     - In Liberty the filters are plain buffers (Y = A), so buffer removal or timing repair in a user's
       flow can remove or resize them, or insert them as buffers. je_dfrtmr_1 looks like a plain reset
       flip-flop and can be swapped the same way.
     - high
     - Every library cell carries dont_use in Liberty. One shipped Tcl file sets dont_touch on every
       ``je_*`` instance. The project's block uses it and the datasheets require it.
     - Liberty writer, block step and datasheets.
     - Not built yet. Open as ``jerkfree:liberty``, ``open:block`` and ``open:views:datasheets``.
   * - R2-3
     - Filter benches at 0.9 times the reject width and 1.1 times the pass width test easier pulses
       than the stated widths, so either width can be missed by almost 10 % at a corner.
     - medium
     - Pulses of exactly the stated reject width and exactly the stated pass width, high-going and
       low-going, at every corner. This replaces the filter bench rule of the architecture,
       section 6.
     - Filter steps.
     - Not built yet. Open as ``open:study:filter-widths`` and ``open:review:DR-7``.
   * - R2-4
     - The pass rule of the constraint search (Q switches and clock-to-Q is measured) converges on the
       recovery boundary when applied to removal, so the removal time written is wrong.
     - high
     - Removal gets its own pass rule. With D = 1, Q and all three copies must stay at 0 through the
       clock edge and the rest of the cycle, with no glitch above a stated level.
     - Sequential characterisation of je_dfrtmr_1. tests/test_flop_search.py requires a removal
       probe in which Q switches to fail.
     - In place.
   * - R2-5
     - The CI budget leaves out separate rise and fall setup and hold tables (6, 12 and 18 searches a
       grid point for je_dfrtmr_1, je_dftmrv_1 and je_sdfrtmr_1, about 21 core-minutes more a corner)
       and the critical-charge bisection of the study (about 41 core-minutes for one stored state of
       these cells). With both, 2-core CI reaches about 131 minutes against the specification's 60,
       before the other stored value and clock level are counted.
     - high
     - Both are budgeted. Each search starts from its committed value with one probe that must pass
       and one that must fail, and searches fully only if either disagrees.
     - Every step. CI prints each step's time.
     - The warm start is in place for je_dfrtmr_1. Open as ``open:budget:ci-2-cores`` until a
       measured 2-core run of the finished library is under 60 minutes.


4. Findings on the revised architecture
=======================================

The findings below concern the revised architecture. Each is listed with the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-17
     - A step that narrows the models rows to one cell while the combinational cells still have no
       Liberty leaves their ``logic`` items failing with no row, and a dropped row never comes back.
       Rows left in place after their items pass fail signoff too.
     - high
     - Each step drops exactly the rows under which nothing fails any more and keeps
       ``jerkfree:logic``, ``jerkfree:liberty`` and ``jerkfree:arcs`` whole until characterisation.
     - ``signoff run signoff/jerkfree.toml`` at each landing, which fails a row with nothing under it.
     - In place for this step. The three models rows are kept whole.
   * - DR-18
     - A warm start replaces only the seven transients of a search, so the sequential cells still cost
       about 17 core-minutes a corner, and a 2-core CI comes to about 93 minutes. A 4 ns extracted
       je_maj3_1 transient took 1 s, not 0.1 s.
     - high
     - Eight load copies per transient, shared probe decks, and the critical-charge bisection as
       ``make qcrit`` outside CI with a committed report. The grid is fixed only after a re-measure.
     - Characterisation step benchmark and the 2-core run of the routed-block step.
     - Not built yet. Open as ``open:budget:ci-2-cores``.
   * - DR-19
     - Dropping ``open:budget:ci-2-cores`` after a 2-core run of the six central cells cannot be
       undone, and the block, benches and later cells add about 50 minutes.
     - high
     - The row is dropped only after a 2-core run of the finished library.
     - 2-core run of the finished library.
     - Open. The row ``open:budget:ci-2-cores`` stays.
   * - DR-20
     - Once layout.py names only function, method and widths, the old maj3_inner_cut patch no longer
       applies, and a cut made inside the router is a clean error, which is a crash and no catch.
     - medium
     - The patch adds lines to the layout source of je_maj3_1 that erase every Metal1 shape of the
       inner node X_pd_1 after routing. voter_half_pd_w halves the nMOS width of the majority stage in
       its stage table.
     - Signoff ``faults``, both entries with ``fails = "lvs:je_maj3_1"``.
     - In place.
   * - DR-21
     - The search stop min(1 ps, 10 % of the value) never ends for a hold that converges to 0, and a
       warm-start pair 3 fs apart disagrees from noise.
     - medium
     - A floor of 0.1 ps on the search stop, with unit tests at 0 and at +-0.05 ps.
     - tests/test_search.py ends at 0, +0.05 and -0.05 ps within 0.1 ps.
     - In place.


5. Findings on the sequential redesign
======================================

je_dfrtmr_1 was redrawn with master-slave copies, split columns and gated and pass stages. The
findings of the review of that change are listed below with the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-22
     - A capture testbench that changes D half a period after each rising edge and compares Q after
       the next rising edge passes a flop that races at the falling edge, because that flop takes the
       new D half a period early and still agrees. Comparing after the falling edge fails a correct
       flop instead.
     - high
     - D changes at the 50 % point of each falling CLK ramp. Q and the slave nodes q1, q2 and q3 are
       sampled with CLK settled low just before each rising edge, against the D loaded at the previous
       rising edge. One planted racing copy is recorded with wrong above 0.
     - Testbench dfrtmr_capture, row capture_slow_clock, at both corners on the extracted netlist.
       The planted copy (a master that opens early) gave wrong = 1 at both corners on the hand
       schematic, as recorded in je_dfrtmr_1 upset and capture testbenches, section 6.
     - In place.
   * - DR-23
     - The redraw was numbered step 5 while the filed issues call combinational characterisation
       step 5, so the sequential step could start on the NAND-latch cell and characterise a cell about
       to be discarded.
     - medium
     - One numbering. The redraw is step 4b and lands before steps 5 to 7.
     - Order of the steps. The master-slave cell lands before any characterisation.
     - In place.
   * - DR-24
     - With D on the diffusion of a master pass gate, the three master nodes are joined through the D
       net while CLK is low, and one 120 fC strike on a master node can push D and the other two
       copies. LVS, the upset testbench and per-copy critical charge would all miss it.
     - medium
     - D enters each copy at a gate, through a NAND of D and RESET_B ahead of the master pass gate.
     - tests/test_dfrtmr_schematic.py walks the hand schematic and fails if D, CLK or RESET_B reaches
       a source or drain, or if two copies share a net. A planted copy with D on the pass gate and one
       with a shared clock inverter must both fail it.
     - In place.
   * - DR-25
     - Setup, hold and recovery probes that pass once Q switches pass when two copies have switched,
       so the written constraint is the second copy's and one more upset flips Q.
     - medium
     - A probe passes only when Q and all three slave nodes reach the expected level, Q within its
       10 % push-out. The removal rule reads the same nodes.
     - tests/test_flop_probes.py fails a probe in which Q switched and one copy did not.
       tests/test_flop_search.py halves the nMOS pair of the NAND ahead of one copy's master, as
       copy 1 and as copy 3, and requires the written setup to equal that of the search judged on
       the slow copy alone and to exceed that of the flop as drawn.
     - In place.



6. Findings of the review of steps 4b to 6
==========================================

DR-26 to DR-28 are faults of the library of steps 4b to 6 in use: a block routed outside the project
with every library cell, and re-simulations of the constraint tables of je_dfrtmr_1 on and between
grid points. DR-29 to DR-32 are faults of the revised architecture, as listed in the design review
of the plan of record (fourth turn). Each is listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-26
     - Between the points of the 3 x 3 constraint grid the bilinear setup of je_dfrtmr_1 is
       optimistic. With D falling at 1.263 ns and CLK at 0.25 ns the table gave 179.1 ps at typ and
       260.6 ps at slow, where Q and all three copies keep the old value. The boundaries are 214.1
       and 316.9 ps.
     - high
     - Constraint tables start 4 x 4 on the kit's index (0.0186, 0.51636, 1.263 and 2.5074 ns) and
       pulse widths 1 x 4. The centre of every grid cell and the midpoint of every cell edge are
       probed at the interpolated value plus the larger of 5 % and 2 ps. On the kit's index alone 6
       of 18 tables failed a centre, and centres alone missed edges that were up to 18 ps
       optimistic, so a failing midpoint splits its cell, up to 12 points an axis, and a table that
       still fails stops the build with its table, corner and point (jerkfree characterisation and
       models, section 3.3).
     - Midpoint probes of every table at both corners in every build.
       tests/test_constraint_midpoints.py passes a midpoint just inside the margin and fails one just
       past it, for positive and negative tables, splits a cell along its failing edge, refines made-up
       boundaries until every midpoint passes (one whose centre passes while an edge fails among
       them), stops on one that no index of 12 points resolves, and fails garbled tables.
     - In place.
   * - DR-27
     - Probes started from an operating point with ``.ic`` on the slave nodes alone, so the inner
       stack nodes of the keepers sat where leakage puts them (m2_pu_1 at 1.17 V against 0.53 V after
       a clock cycle). At the written setup of D falling at 0.0186 / 0.0186 ns (13.7 ps, typ) copy 2
       keeps the old value once m2_pu_1 is set to its clocked value.
     - high
     - One settling transient for each start state of a table resets the flop, clocks the start
       value in and moves the inputs to the probe's start levels, CLK first. The voltage of every
       net that no source drives is read at its end and set by ``.ic`` in every probe of the deck.
     - tests/test_flop_search.py searches that case from both starts on the extracted cell, requires
       the clocked start to give the larger value and the operating point's value to fail from the
       clocked start. tests/test_flop_probes.py fails a start state that leaves out a node of the
       netlist and checks that a probe deck sets every one.
     - In place.
   * - DR-28
     - In a routed block the power grid put a Via1 stack on the shared VSS rail of a je_dfrtmr_1 in
       FS orientation. Its Metal2 pad ended 5 nm from the cell's Metal2, which sits 0.15 um from the
       cell edge, and signoff ``routed`` reported two M2.b markers. The kit's cells have no Metal2
       there.
     - high
     - A rail band free of cell Metal2, derived in the rule table (architecture, section 2).
     - Step 6c band test with planted shapes, and the routed check of the step 7 block.
     - Not built yet. Open as ``open:review:DR-28``.
   * - DR-29
     - A band of half the rail width plus M2.b (0.43 um) holds for the 0.29 um pad seen, but a grid
       via with a pad as tall as the rail (0.44 um) is wider than Mn_e_w (0.39 um), so the wide-metal
       spacing Mn_e (0.24 um) applies and 0.43 um leaves 0.21 um.
     - medium
     - The band is half the rail width plus Mn_e, 0.46 um.
     - Step 6c band test.
     - Not built yet. Open as ``open:review:DR-29``.
   * - DR-30
     - In je_dftmrv_1 the DE setup of a falling DE and the DE hold of a rising DE have a correct
       outcome in which Q does not switch. Under the push-out rule no probe passes, the bracket
       widens to +6 ns and the deck fails.
     - medium
     - Every table whose correct outcome leaves Q unchanged takes the stay rule of removal, with D
       set against the stored value, at both stored levels.
     - Step 9 characterisation, a probe test of each stay table at both stored levels.
     - Not built yet. Open as ``open:review:DR-30``.
   * - DR-31
     - Drawing each layout once would remove the one run with the schematics absent, so a layout
       step that read finger widths from a new cell's schematic would pass every test and LVS.
     - medium
     - ``make`` draws every cell from a copy of cells/ that holds only the layout sources, and a test
       confirms that the GDS that signoff reads came from that run.
     - Step 7b.
     - Not built yet. Open as ``open:review:DR-31``.
   * - DR-32
     - The savings table counted two rows that save nothing, and the 4 x 4 tables with centre probes
       were not priced (2,220 transients a run against 306, about 72 core-minutes). Three goals were
       also rounded below their composite's area.
     - high
     - The transients of each flop are priced and the finished library is projected at about 230
       core-minutes unless a probe gets cheaper. Step 7b measures the probe cost and projects the
       library before step 9. The goals are rounded up in the locked limits.
     - Step 7b projection, signoff ``goals``.
     - Not built yet. Open as ``open:review:DR-32``.


7. Faults found after landing
=============================

Faults found in the landed library after its review are listed below with the test or document
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L-1
     - Light-load transitions missed 5 % or 2 ps by up to 5.4 ps, in 43 of 78 tables.
     - medium
     - Edges spanning under five steps rerun at a sixth of their transition. Flop delay decks start
       settled.
     - tests/test_charz_transitions.py
     - In place.
   * - L-2
     - ERR pulses while the inputs change together. je_maji3_bdd_1 runs well under its table after
       earlier inputs.
     - medium
     - The README (section 1) and the characterisation document (section 9) state both limits.
     - Documents only.
     - In place.
