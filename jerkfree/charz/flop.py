# -----------------------------------------------------------------------------
# flop.py    Flip-flop pins, storage nodes and start states
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..switchlevel import SwitchLevelError, read_netlist
from .cells import SUPPLIES, read_ports
from .corners import CharzError

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
KEYS = ("clocked_on", "next_state", "clear")


@dataclass(frozen=True)
class Flop:
    name: str
    ports: tuple                # subckt order of the extracted netlist
    inputs: tuple
    output: str
    clock: str                  # rising edge
    data: str
    clear: str                  # active low
    holding_one: tuple          # (node, level) of every storage node while its copy holds a one
    masters: frozenset          # storage nodes of the master latches
    copies: tuple               # node of Q's polarity in each copy
    area: float
    netlist: Path
    nodes: tuple = ()           # every net of the netlist that no source drives, Q among them

    def storage(self, level):
        """(node, level) of every storage node while the flop holds `level`."""
        return tuple((node, value if level else 1 - value) for node, value in self.holding_one)

    def initial(self, level, vdd, clock_high):
        """.ic line for a start with Q at `level`. The master is set only while the clock holds it closed."""
        nodes = [(node, value) for node, value in self.storage(level) if clock_high or node not in self.masters]
        return ".ic " + " ".join(f"v(xcell.{node})={vdd * value:g}" for node, value in nodes)

    def nodeset(self, level, vdd):
        return ".nodeset " + " ".join(f"v(xcell.{node})={vdd * value:g}" for node, value in self.storage(level))

    def probe(self, node):
        """Name of a node in a deck that instantiates the flop as xcell."""
        return node.lower() if node in self.ports else f"xcell.{node}"


# -----------------------------------------------------------------------------
# Nets of the extracted netlist
# -----------------------------------------------------------------------------

def netlist_nodes(netlist, name, driven):
    """Every net of subckt `name` that is not in `driven`, pins first and then in order of first use."""
    try:
        circuit = read_netlist(netlist, name)
    except SwitchLevelError as error:
        raise CharzError(str(error)) from None
    driven = {net.lower() for net in driven}
    return tuple(net for key, net in circuit.spelling.items() if key not in driven)


def _pin(text, source, what, invert):
    match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", text.strip())
    if not match or bool(match.group(1)) != invert:
        form = "!PIN" if invert else "PIN"
        raise CharzError(f"{source}: {what} '{text}' is not of the form {form}")
    return match.group(2)


def make_flop(name, recipe, netlist, areas, source="layout source"):
    """A flop from the FLOP, HOLDING_ONE, READ, STORAGE and COPIES of its layout source."""
    for attribute in ("FLOP", "HOLDING_ONE", "READ", "STORAGE", "COPIES"):
        if not hasattr(recipe, attribute):
            raise CharzError(f"{source} defines no {attribute}")
    flop = recipe.FLOP
    missing = [key for key in KEYS if key not in flop]
    unknown = [key for key in flop if key not in KEYS]
    if missing or unknown:
        raise CharzError(f"{source}: FLOP needs exactly {', '.join(KEYS)}")
    clock = _pin(flop["clocked_on"], source, "clocked_on", False)
    data = _pin(flop["next_state"], source, "next_state", False)
    clear = _pin(flop["clear"], source, "clear", True)

    ports = read_ports(netlist, name)
    absent = [supply for supply in SUPPLIES if supply not in ports]
    if absent:
        raise CharzError(f"{netlist}: {name} has no supply port {', '.join(absent)}")
    signals = [port for port in ports if port not in SUPPLIES]
    inputs = (clock, data, clear)
    outputs = [port for port in signals if port not in inputs]
    if sorted(signals) != sorted(inputs + tuple(outputs)) or len(set(inputs)) != 3:
        raise CharzError(f"{netlist}: {name} ports {' '.join(signals)} do not hold {', '.join(inputs)}")
    if len(outputs) != 1:
        raise CharzError(f"{netlist}: {name} has outputs {' '.join(outputs) or 'none'}, the characteriser "
                         f"knows flops with one")

    if "master" not in recipe.STORAGE:
        raise CharzError(f"{source}: STORAGE names no master nodes")
    holding, copies, masters = [], [], set()
    for copy in recipe.COPIES:
        masters |= {node.format(k=copy) for node in recipe.STORAGE["master"]}
        for node, level in recipe.HOLDING_ONE.items():
            if level not in (0, 1):
                raise CharzError(f"{source}: HOLDING_ONE gives {node} the level {level}")
            holding.append((node.format(k=copy), level))
        copies.append(recipe.READ.format(k=copy))
    levels = dict(holding)
    for node in copies:
        if levels.get(node) != 1:
            raise CharzError(f"{source}: READ node {node} is not a storage node at Q's polarity")
    if not masters <= set(levels):
        raise CharzError(f"{source}: master nodes {' '.join(sorted(masters - set(levels)))} have no level")
    for node in levels:
        if not NAME.match(node):
            raise CharzError(f"{source}: storage node '{node}' is not a net name")
    if name not in areas:
        raise CharzError(f"{name}: no MACRO in the LEF, so no area")
    nodes = netlist_nodes(netlist, name, set(inputs) | set(SUPPLIES))
    absent = sorted(node for node in levels if node not in nodes)
    if absent:
        raise CharzError(f"{netlist}: storage nodes {' '.join(absent)} are not nets of {name}")
    return Flop(name, ports, inputs, outputs[0], clock, data, clear, tuple(holding), frozenset(masters),
                tuple(copies), areas[name], Path(netlist), nodes)


def library_flop(name, cells_dir, netlists, areas):
    from ..layout.__main__ import load_recipe

    source = Path(cells_dir) / name / "layout.py"
    if not source.is_file():
        raise CharzError(f"{name}: no layout source at {source}")
    return make_flop(name, load_recipe(source), Path(netlists) / f"{name}.spice", areas, source)


def is_flop(name, cells_dir):
    from ..layout.__main__ import load_recipe

    source = Path(cells_dir) / name / "layout.py"
    return source.is_file() and hasattr(load_recipe(source), "FLOP")
