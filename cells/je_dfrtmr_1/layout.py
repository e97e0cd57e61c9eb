# -----------------------------------------------------------------------------
# layout.py    je_dfrtmr_1 layout source, three reset flops and voter
# -----------------------------------------------------------------------------
#
# Each copy is a master-slave flop with its own clock inverters. D enters
# through a NAND with RESET_B ahead of the master pass gate, so D, CLK and
# RESET_B reach only gates. Q is one inverting majority stage on the three
# inverted slave nodes, so Q is the majority of the stored values.

from jerkfree.layout import Effort, Gated, Pass, Stage, device_cell
from jerkfree.layout.assembly import Assembly
from jerkfree.layout.stages import stage_devices

NMOS = 0.50
PMOS = 0.75

COPIES = (1, 2, 3)
STORAGE = {"master": ("m{k}", "m{k}n"), "slave": ("q{k}", "q{k}n")}

# Liberty of the flop, and the level of each storage node while its copy
# holds a one. The characteriser reads the slave node of Q's polarity in every
# copy and sets all of them at the start of a probe.
FUNCTION = {"Q": "IQ"}
FLOP = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
HOLDING_ONE = {"m{k}": 0, "m{k}n": 1, "q{k}": 1, "q{k}n": 0}
READ = "q{k}"


def copy(k):
    c = lambda name: name.format(k=k)
    return [
        # clock pair
        Stage(c("c{k}n"), "CLK", "FAC", NMOS, PMOS),
        Stage(c("c{k}p"), c("c{k}n"), "FAC", NMOS, PMOS),

        # master, open while CLK is low
        Stage(c("d{k}n"), "D*RESET_B", "FAC", NMOS, PMOS),
        Pass(c("d{k}n"), c("m{k}"), enable=c("c{k}n"), enable_bar=c("c{k}p"), nmos=NMOS, pmos=PMOS),
        Gated(c("m{k}"), c("m{k}n*RESET_B"), "FAC", NMOS, PMOS, enable=c("c{k}p"), enable_bar=c("c{k}n")),
        Stage(c("m{k}n"), c("m{k}"), "FAC", NMOS, PMOS),

        # slave, open while CLK is high
        Pass(c("m{k}n"), c("q{k}"), enable=c("c{k}p"), enable_bar=c("c{k}n"), nmos=NMOS, pmos=PMOS),
        Stage(c("q{k}n"), c("q{k}*RESET_B"), "FAC", NMOS, PMOS),
        Gated(c("q{k}"), c("q{k}n"), "FAC", NMOS, PMOS, enable=c("c{k}n"), enable_bar=c("c{k}p")),
    ]


# voter on the inverted slave nodes, at drive-1 sizes
VOTER = [Stage("Q", "q1n*q2n + q2n*q3n + q1n*q3n", "FAC", 0.74, 1.12)]

STAGES = copy(1) + copy(2) + copy(3) + VOTER

# Columns of one copy by gate net, a/b for a split column (nMOS gate a, pMOS
# gate b). Each latch pairs its pass gate with its keeper's enables, and the
# clock inverters close the row.
COLUMNS = ("RESET_B", "D", "c{k}n/c{k}p", "c{k}p/c{k}n", "m{k}n", "RESET_B",
           "m{k}", "c{k}p/c{k}n", "c{k}n/c{k}p", "q{k}n", "RESET_B", "q{k}",
           "c{k}n", "CLK")
VOTER_COLUMNS = ("q2n", "q3n", "q1n", "q2n", "q3n")

# Metal2 tracks, counted from the lowest. D, RESET_B and CLK cross the second
# copy, and q1n and q3n end at the voter. A trunk that ends inside a part
# holds its track only from the side it comes from, which leaves the rest of
# the track, and room for the pins, to that part's own routes.
TRACKS = {"D": 0, "RESET_B": 1, "CLK": 2, "q1n": 3, "q3n": 4}


def trunks(side, **ends):
    shared = {net: (TRACKS[net], side) if side else TRACKS[net] for net in ("D", "RESET_B", "CLK")}
    return {**shared, **{net: (TRACKS[net], end) for net, end in ends.items()}}


# part     stages, pins, columns, trunks, extra pitch (um), net order seed
PARTS = [
    ("copy1", lambda: copy(1),         {"D": "input", "CLK": "input", "RESET_B": "input"},
     lambda: columns(1),                 trunks("right", q1n="right"),             0.15, 1),
    ("copy2", lambda: VOTER + copy(2), {"Q": "output"},
     lambda: VOTER_COLUMNS + columns(2), trunks(None, q1n="left", q3n="right"),   0.17, 10),
    ("copy3", lambda: copy(3),         {},
     lambda: columns(3),                 trunks("left", q3n="left"),               0.15, 1),
]


def columns(k):
    return tuple(name.format(k=k) for name in COLUMNS)


def build(rules=None):
    parts = []
    for name, stages, pins, listed, trunks, spread, seed in PARTS:
        effort = Effort(orders=("listed",), listed=listed(), spreads=(spread,), widenings=4, net_seed=seed,
                        split=True)
        parts.append(device_cell(name, stage_devices(stages()), pins, rules=rules, effort=effort,
                                 metal2=True, trunks=trunks))
    return Assembly("je_dfrtmr_1", parts)
