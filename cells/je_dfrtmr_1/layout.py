# -----------------------------------------------------------------------------
# layout.py    je_dfrtmr_1 layout source, three reset flops and voter
# -----------------------------------------------------------------------------
#
# Each copy is an edge-triggered flop of three NAND latches with its own two
# clock inverters, so every column carries one gate net in both strips. Its
# stages go from the data input to the clock inverters, which store nothing
# and part the output latch of one copy from the input latch of the next.
#
# The cell is routed in three parts that are abutted: the first copy, the
# second copy with the voter, and the third copy. D, CLK, RESET_B and the
# slave nodes of the first and third copies run on Metal2 trunks, whose
# tracks every part keeps free.

from jerkfree.layout import Effort, Stage, device_cell
from jerkfree.layout.assembly import Assembly
from jerkfree.layout.stages import stage_devices

NMOS = 0.50
PMOS = 0.75

COPIES = (1, 2, 3)
STORAGE = {"master": ("m{k}a", "m{k}s", "m{k}r", "m{k}b"), "slave": ("s{k}", "s{k}n")}

# output   pull-down
COPY = [
    ("m{k}b", "m{k}r*RESET_B*D"),
    ("m{k}a", "m{k}b*m{k}s"),
    ("m{k}s", "m{k}a*RESET_B*c{k}p"),
    ("m{k}r", "m{k}s*c{k}p*m{k}b"),
    ("s{k}n", "s{k}*m{k}r*RESET_B"),
    ("s{k}",  "m{k}s*s{k}n"),
    ("c{k}n", "CLK"),
    ("c{k}p", "c{k}n"),
]

# voter on the slave nodes, with a drive-1 output inverter
VOTER = [
    Stage("X", "s1*s2 + s2*s3 + s1*s3", "FAC", 0.72, 1.0),
    Stage("Q", "X",                     "FAC", 0.74, 1.12),
]

# net      Metal2 track, counted from the lowest
TRUNKS = {
    "D":       1,
    "s3":      2,
    "RESET_B": 3,
    "s1":      4,
    "CLK":     5,
}

# Each part keeps free the tracks of the trunks that pass over it. The first
# copy lies left of the voter, where the trunk of s3 never reaches, so it
# routes on that track too.
ALL = tuple(TRUNKS)
NEAR = ("D", "RESET_B", "s1", "CLK")

# part     stages, pins, trunks, extra pitch (um), net order seed, history (um)
PARTS = [
    ("copy1",  lambda: copy(1),          {"D": "input", "CLK": "input", "RESET_B": "input"}, NEAR, 0.085, 5, 0.3),
    ("copy2",  lambda: copy(2) + VOTER,  {"Q": "output"},                                    ALL,  0.085, 9, 1.0),
    ("copy3",  lambda: copy(3),          {},                                                 ALL,  0.085, 1, 0.3),
]


def copy(k):
    return [Stage(output.format(k=k), pulldown.format(k=k), "FAC", NMOS, PMOS) for output, pulldown in COPY]


def build(rules=None):
    parts = []
    for name, stages, pins, kept, spread, seed, history in PARTS:
        effort = Effort(orders=("stages",), spreads=(spread,), widenings=3, history=history, net_seed=seed)
        trunks = {net: TRUNKS[net] for net in kept}
        parts.append(device_cell(name, stage_devices(stages()), pins, rules=rules, effort=effort,
                                 metal2=True, trunks=trunks))
    return Assembly("je_dfrtmr_1", parts)
