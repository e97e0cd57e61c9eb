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


def build(rules=None):
    raise NotImplementedError
