# -----------------------------------------------------------------------------
# network.py    Transistor networks of a complex gate
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

NMOS_WIDTH = 0.74     # drive 1, um
PMOS_WIDTH = 1.12
OUTPUT = "Y"
SUPPLIES = ("VDD", "VSS")


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str          # "nmos" or "pmos"
    gate: str
    drain: str
    source: str
    width: float

    @property
    def nets(self):
        return (self.drain, self.source)


@dataclass
class Network:
    """A static CMOS complex gate: Y = !f, pull-down on f, pull-up on !f."""

    name: str
    method: str
    inputs: tuple
    function: int                  # truth table of f, bit k is f at input vector k
    pulldown: list = field(default_factory=list)
    pullup: list = field(default_factory=list)
    inverted: tuple = ()           # inputs whose complement a device reads
    pulldown_depth: int = 0
    pullup_depth: int = 0
    widths: tuple = (NMOS_WIDTH, PMOS_WIDTH)
    exact: bool = True             # FAC only: the least-literal factoring finished

    @staticmethod
    def complement_net(name):
        return f"{name}_n"

    def inverters(self):
        nmos, pmos = self.widths
        devices = []
        for name in self.inverted:
            out = self.complement_net(name)
            devices.append(Device("nmos", name, out, "VSS", nmos))
            devices.append(Device("pmos", name, out, "VDD", pmos))
        return devices

    def devices(self, with_inverters=True):
        extra = self.inverters() if with_inverters else []
        return list(self.pulldown) + list(self.pullup) + extra

    @property
    def transistors(self):
        return len(self.pulldown) + len(self.pullup) + 2 * len(self.inverted)

    @property
    def core_transistors(self):
        return len(self.pulldown) + len(self.pullup)
