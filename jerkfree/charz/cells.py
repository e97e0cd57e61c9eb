# -----------------------------------------------------------------------------
# cells.py    Cell pins, functions, area and timing arcs
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..views.functions import FunctionError, truth_table
from ..kit import kit_pins
from .corners import CharzError

SUPPLIES = ("VDD", "VSS")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
BLOCK  = re.compile(r"^\s*(MACRO|SITE)\s+(\S+)\s*$")
END    = re.compile(r"^\s*END\s+(\S+)\s*$")
SIZE   = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


@dataclass(frozen=True)
class Arc:
    pin: str                    # related input
    output: str
    sense: str                  # positive_unate, negative_unate or non_unate
    states: tuple               # side states: tuple of (pin, level) pairs
    edges: tuple                # per state: output edge on a rising input, "rise" or "fall"

    @property
    def name(self):
        return f"{self.pin}_{self.output}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple                # subckt order of the extracted netlist
    inputs: tuple
    outputs: tuple
    functions: dict             # output: Liberty function
    area: float                 # um2
    netlist: Path

    def value(self, output, levels):
        """Output level for a dict of input levels."""
        vector = sum(levels[name] << index for index, name in enumerate(self.inputs))
        return truth_table(self.functions[output], list(self.inputs)) >> vector & 1

    def vectors(self):
        for vector in range(1 << len(self.inputs)):
            yield {name: vector >> index & 1 for index, name in enumerate(self.inputs)}

    def arcs(self):
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                states, edges = [], []
                for vector in range(1 << len(others)):
                    levels = {name: vector >> index & 1 for index, name in enumerate(others)}
                    low = self.value(output, {**levels, pin: 0})
                    high = self.value(output, {**levels, pin: 1})
                    if low != high:
                        states.append(tuple(sorted(levels.items())))
                        edges.append("rise" if high else "fall")
                if not states:
                    continue
                if set(edges) == {"rise"}:
                    sense = "positive_unate"
                elif set(edges) == {"fall"}:
                    sense = "negative_unate"
                else:
                    sense = "non_unate"
                found.append(Arc(pin, output, sense, tuple(states), tuple(edges)))
        return found


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise CharzError(f"{path}: extracted netlist of {name} does not exist")
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1) == name:
            return tuple(match.group(2).split())
    raise CharzError(f"{path}: no .subckt {name}")


def read_areas(lef):
    """MACRO areas of a LEF, in um2; every MACRO must be ended, named once and sized once."""
    path = Path(lef)
    if not path.is_file():
        raise CharzError(f"{path}: LEF does not exist")
    areas, block = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        match = BLOCK.match(line)
        if match:
            if block:
                raise CharzError(f"{where}: {match.group(1)} {match.group(2)} inside {block[0]} {block[1]}")
            block = match.groups()
            if block[0] == "MACRO" and block[1] in areas:
                raise CharzError(f"{where}: MACRO {block[1]} is defined twice")
            if block[0] == "MACRO":
                areas[block[1]] = None
            continue
        match = END.match(line)
        if match and block and match.group(1) == block[1]:
            block = None
            continue
        if not line.strip().startswith("SIZE"):
            continue
        match = SIZE.match(line)
        if not match:
            raise CharzError(f"{where}: '{line.strip()}' is not SIZE width BY height ;")
        if block is None:
            raise CharzError(f"{where}: SIZE outside a MACRO or SITE")
        try:
            width, height = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise CharzError(f"{where}: '{line.strip()}' is not SIZE width BY height ;") from None
        if width <= 0 or height <= 0:
            raise CharzError(f"{where}: {block[0]} {block[1]} has no area")
        if block[0] == "MACRO":
            if areas[block[1]] is not None:
                raise CharzError(f"{where}: MACRO {block[1]} has a second SIZE")
            areas[block[1]] = round(width * height, 4)
    if block:
        raise CharzError(f"{path}: {block[0]} {block[1]} is never ended")
    unsized = [name for name, area in areas.items() if area is None]
    if unsized:
        raise CharzError(f"{path}: MACRO {unsized[0]} has no SIZE")
    return areas


def make_cell(name, functions, netlist, areas):
    ports = read_ports(netlist, name)
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CharzError(f"{netlist}: {name} has no supply port {', '.join(missing)}")
    outputs = tuple(port for port in ports if port in functions)
    unknown = [pin for pin in functions if pin not in ports]
    if unknown:
        raise CharzError(f"{netlist}: {name} has no port {', '.join(unknown)} for its function")
    inputs = tuple(port for port in ports if port not in functions and port not in SUPPLIES)
    for output, text in functions.items():
        try:
            truth_table(text, list(inputs))
        except FunctionError as error:
            raise CharzError(f"{name}: function of {output} '{text}': {error}") from None
    if name not in areas:
        raise CharzError(f"{name}: no MACRO in the LEF, so no area")
    return Cell(name, ports, inputs, outputs, dict(functions), areas[name], Path(netlist))


def declared_functions(name, cells_dir):
    """{output: Liberty function} of a library cell, as its layout source declares them."""
    from ..layout.__main__ import load_recipe

    source = Path(cells_dir) / name / "layout.py"
    if not source.is_file():
        raise CharzError(f"{name}: no layout source at {source}")
    functions = getattr(load_recipe(source), "FUNCTION", None)
    if not functions:
        raise CharzError(f"{source} defines no FUNCTION")
    return dict(functions)


def library_cell(name, cells_dir, netlists, areas):
    return make_cell(name, declared_functions(name, cells_dir), Path(netlists) / f"{name}.spice", areas)


def kit_cell(name, netlists, areas):
    """A kit cell with the functions of the kit's own Liberty."""
    _, functions = kit_pins(name, CharzError)
    return make_cell(name, functions, Path(netlists) / f"{name}.spice", areas)
