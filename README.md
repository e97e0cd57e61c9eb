# jerkfree

jerkfree is a cell library for the IHP SG13G2 open PDK that adds what triple-modular redundancy needs
and the kit's sg13g2_stdcell lacks: majority voters, a voter with a disagreement flag, voting flip-flops
and single-event-transient filters. Every cell is drawn at transistor level by Python code on the kit's
row template (3.78 um high, 0.48 um CoreSite), so it abuts the kit's own cells in the same rows. Next to
the cells sits a study of three generation methods for static CMOS complex gates (FAC, FAC-PD and BDD),
measured after extraction.

## 1. Cells

The cells built so far are listed below beside the same function built from kit cells. Areas are the
`CELL.area_um2` figures of `signoff run signoff/jerkfree.toml`, as run by `make test`.

| cell | function | pins | sites | area (um2) | kit composite (sites) |
|---|---|---|---|---|---|
| je_maji3_fac_1 | Y = !(A&B \| B&C \| A&C), FAC network, 10 transistors | A B C Y | 7 | 12.701 | 13 |
| je_maji3_facpd_1 | the same function, FAC-PD network, 12 transistors | A B C Y | 9 | 16.330 | 13 |
| je_maji3_bdd_1 | the same function, BDD network, 16 transistors with two input inverters | A B C Y | 11 | 19.958 | 13 |
| je_maj3_1 | Y = A&B \| B&C \| A&C, FAC stage and output inverter | A B C Y | 8 | 14.515 | 13 |
| je_voterr_1 | Y = A&B \| B&C \| A&C, ERR = (A^B) \| (B^C) | A B C Y ERR | 30 | 54.432 | 33 |
| je_dfrtmr_1 | three rising-edge D flip-flops with active-low reset, Q their majority | CLK D RESET_B Q | 94 | 170.55 | 94 |

Each cell has a schematic written by hand (`cells/CELL/CELL.spice`, in the kit's CDL style) and a
separate layout source (`cells/CELL/layout.py`). The layout source of a combinational cell names its
function, its stages with their network method and device widths, and nothing of the placement. The
layout step never reads the schematic, so LVS compares two independent descriptions. The cells are
drawn with klayout.db by the project's own generator and Metal1 router (the jerkfree layout generator document). The first
choice of the specification, PDKMaster with c4m-flexcell and c4m-pdk-ihpsg13g2, is not used, because
its cells fail the kit's DRC on the 3.78 um template. The trial that shows this is
`make layout-stack-trial`, recorded in the jerkfree layout-stack trial document.

The disagreement flag of je_voterr_1 is held by the testbench `benches/voterr_flag.sp` at both
corners: ERR must reach 0.9 VDD in the six rows where one input disagrees and stay within 0.1 VDD of
ground at 000 and 111. ERR is combinational and can pulse high while the inputs change, also
when all three change together, so it is read on a clock edge and never used as an
asynchronous set or count.

Each copy of je_dfrtmr_1 is a master-slave flop of 28 transistors with its own clock inverters, and
the copies share no inner net. D enters each copy through a NAND with RESET_B ahead of the master
pass gate, so D, CLK and RESET_B reach only gates. Q is one inverting majority stage on the three
inverted slave nodes. The layout uses split columns, whose nMOS and pMOS carry different gate nets,
and Metal2 inside, which its LEF states as obstruction. Every pin keeps a Metal2-free way to the top
or the bottom edge. The testbench `benches/dfrtmr_upset.sp` strikes the slave node of one copy at a
time with 120 fC, at both stored values, and Q must not cross VDD/2. The testbench
`benches/dfrtmr_capture.sp` clocks the cell with the kit's fastest and slowest input transition and
counts samples in which Q or a copy differs from the loaded D (je_dfrtmr_1 upset and capture testbenches). `make
spacing` measures the distance between the storage diffusions of the three copies
(je_dfrtmr_1 storage diffusion spacing).

## 2. Use

Python 3.11 or later with its venv module, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
GNU Make 4.3 or later, the machine's sign-off command `signoff` with the tools it drives (KLayout,
Magic, Netgen, ngspice), OpenSTA (`sta`) and Icarus Verilog are needed. On a fresh clone two commands do everything:

    make
    make test

`make` creates a project `.venv` with the package and pytest, then builds every view of every cell
under `build/`: GDS in `build/gds`, LEF in `build/lef/jerkfree.lef`, Liberty of every cell at both
corners in `build/lib`, and Verilog models in `build/verilog/jerkfree.v`. `make test`
characterises the kit cells of the composites with the same code (`make kitref`), runs the unit tests
and then `signoff run` on `signoff/jerkfree.toml` and `signoff/kitref.toml`. `make compare` prints each
combinational cell beside the same function built from kit cells (area, delay and energy, with ratios). `make truth` extracts every cell with `signoff extract`
and checks, stage by stage, that the generator's truth table, the switch-level evaluator on the
extracted netlist and an ngspice DC sweep of it agree in every row. It prints a table and a list of
misses, and writes `build/truth/summary.csv`. `make views` copies the built LEF, Liberty and Verilog
to the committed `lef/`, `lib/` and `verilog/`. It is run by hand after a change of layout or
characterisation and never by CI, and signoff's `rebuilt` check compares each pair.

The characteriser (`jerkfree.charz`) simulates the extracted netlists in ngspice, one deck for each
cell, corner and arc on a pool of every core, and writes the Liberty files only when every deck
succeeded. The setup, hold, recovery, removal and pulse-width tables of je_dfrtmr_1 come from probe
searches that read Q and the slave node of every copy, each probe starting from the state that a
reset and a clock cycle leave on every node. Its CLK to Q and RESET_B to Q tables start from such a
state too. Each search starts from the value in the committed
`lib/`, which two probes confirm. The tables start on the kit's constraint index, and the centre of
every grid cell and the midpoint of every cell edge are probed at the interpolated value plus the
larger of 5 % and 2 ps. A cell whose midpoint fails is split by one more index point, and a table
that cannot be made to pass stops the build. Its method, the kit reference, the cross-checks and the
comparison with the kit composites are in jerkfree characterisation and models. `make bench-step`
compares every delay and transition of the built Liberty with runs at a 1 ps time step, which take
about four core-hours, so CI does not run it. Every Liberty cell is `dont_use`, so that a flow
instantiates the cells only by name.

## 3. Network generator

`jerkfree.networks` builds static CMOS complex gates by the three methods of the study of logic-network
generation methods for static CMOS complex gates (chapter 3). The gate computes Y = !f, with the
pull-down network conducting on f and the pull-up network on !f.

| method | pull-down network | pull-up network |
|---|---|---|
| FAC | factored exact minimum sum of products of f | factored exact minimum sum of products of !f |
| FAC-PD | f as written | topological dual of the pull-down network |
| BDD | reduced ordered BDD of f, in the input order with the least series stack | the same for !f |

Complemented literals are read from input inverters, which are counted. Every device has the kit's
drive-1 width (nMOS 0.74 um, pMOS 1.12 um), as the kit's own drive-1 complex gates keep whatever their
stack depth. The columns are ordered along a common Euler path of both networks where one exists, else
with the fewest diffusion breaks found. A separate switch-level evaluator (`jerkfree.switchlevel`) reads
each emitted netlist back and checks every input vector.

    python -m jerkfree.networks gate 'a*b+b*c+a*c' --method FAC --name je_maji3_fac_1
    make networks

`make networks` generates all three networks for every non-constant 4-input P-class, runs the evaluator
on each, writes `build/networks/summary.csv` and prints the means per method beside the study's own
figures, which come from another node and are context only. Networks that fail the evaluator are
printed as a list of misses and do not stop the run. The one-core time of that run is in
jerkfree complex-gate networks, section 5.

## 4. Sign-off

`signoff` is the project's sign-off and a tool that the project needs. Its configuration is
`signoff/jerkfree.toml`, which includes the locked limits in `signoff/jerkfree.limits.toml`, and
`signoff/kitref.toml` holds the characteriser to the kit's own tables. The last
line of a run is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, the list of items that are not built or not met yet, so the
library is not signed off while that list holds a row. SIGNOFF FAIL and SIGNOFF ERROR fail `make test`
and CI.

`.ci/run` prints the time of each step. Its runs on two cores, the budget of record, are in jerkfree CI
time on 2 cores.
