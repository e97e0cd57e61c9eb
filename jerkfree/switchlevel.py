# -----------------------------------------------------------------------------
# switchlevel.py    Switch-level truth check of CMOS netlists
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

MODELS = {
    "sg13_lv_nmos": "n",
    "sg13_hv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_pmos": "p",
}
MAX_INPUTS = 6

FLOATING          = "floating"
SHORT             = "short"
WRONG_VALUE       = "wrong value"
UNDEFINED_GATE    = "undefined gate"
PULLDOWN_DISABLED = "pull-down conducts while disabled"
PULLDOWN_AGAINST  = "pull-down conducts against the table"
PULLDOWN_MISSING  = "pull-down missing"
PULLUP_DISABLED   = "pull-up conducts while disabled"
PULLUP_AGAINST    = "pull-up conducts against the table"
PULLUP_MISSING    = "pull-up missing"
JOINED_BOTH       = "joined at both levels"
PARTED_BOTH       = "parted at both levels"
FAULT_ORDER       = {UNDEFINED_GATE: 0, FLOATING: 1, SHORT: 2, WRONG_VALUE: 3,
                     PULLDOWN_DISABLED: 4, PULLDOWN_AGAINST: 5, PULLDOWN_MISSING: 6,
                     PULLUP_DISABLED: 7, PULLUP_AGAINST: 8, PULLUP_MISSING: 9,
                     JOINED_BOTH: 10, PARTED_BOTH: 11}
ENABLE_PAIR       = {"enable", "enable bar"}

SPACED_EQUALS = re.compile(r"\s*=\s*")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.IGNORECASE)
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


class SwitchLevelError(Exception):
    pass


class NetlistError(SwitchLevelError):
    def __init__(self, source, line, reason):
        self.source = str(source)
        self.line = line
        self.reason = reason
        where = f"{source} line {line}" if line else str(source)
        super().__init__(f"{where}: {reason}")


class EvaluationError(SwitchLevelError):
    pass


# -----------------------------------------------------------------------------
# Circuit
# -----------------------------------------------------------------------------

class Transistor(NamedTuple):
    name: str
    kind: str          # "n" or "p"
    drain: str         # net keys, lower case
    gate: str
    source: str
    bulk: str
    line: int
    parameters: tuple = ()   # name=value items as written

    def parameter(self, name):
        """A parameter in SI units, None where the line has none."""
        for item in self.parameters:
            key, value = item.split("=", 1)
            if key.lower() == name:
                return _number(value, f"device {self.name}", self.line)
        return None


class Resistor(NamedTuple):
    name: str
    first: str
    second: str
    line: int


@dataclass(frozen=True, eq=False)
class Circuit:
    name: str
    pins: tuple
    transistors: tuple
    resistors: tuple
    spelling: dict     # net key -> net name as first written, pins first
    source: str
    line: int

    @property
    def devices(self):
        return len(self.transistors)

    def net(self, key):
        return self.spelling.get(key, key)


class _Subckt:
    def __init__(self, name, pins, line):
        self.name = name
        self.pins = pins
        self.line = line
        self.transistors = []
        self.resistors = []
        self.spelling = {}
        self.elements = set()
        for pin in pins:
            self.spelling[pin.lower()] = pin

    def key(self, net):
        key = net.lower()
        if key not in self.spelling:
            self.spelling[key] = net
        return key

    def circuit(self, source):
        return Circuit(self.name, tuple(self.pins), tuple(self.transistors), tuple(self.resistors),
                       self.spelling, source, self.line)


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def read_netlist(path, name=None):
    """The subckt called name from a SPICE or CDL file (the only one if name is None)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(path, 0, "netlist file does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(path, 0, f"netlist file cannot be read ({error})") from None
    return parse_netlist(text, name, source=str(path))


def parse_netlist(text, name=None, source="<netlist>"):
    circuits = parse_subckts(text, source)
    if name is None:
        if not circuits:
            raise NetlistError(source, 0, "holds no .subckt")
        if len(circuits) > 1:
            names = ", ".join(circuit.name for circuit in circuits.values())
            raise NetlistError(source, 0, f"holds {len(circuits)} subckts ({names}), so one must be named")
        return next(iter(circuits.values()))
    try:
        return circuits[name.lower()]
    except KeyError:
        raise NetlistError(source, 0, f"holds no .subckt named {name}") from None


def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if not lines:
                raise NetlistError(source, number, "continuation line with no line before it to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def _positional(line, fields, source, number):
    """Count of fields before the first name=value parameter."""
    cut = line.find("=")
    if cut < 0:
        return len(fields)
    count = len(line[:cut].split()) - 1
    if line.count("=") != len(fields) - count or line[-1] == "=":
        for item in fields[count:]:
            if item.count("=") != 1 or item[0] == "=" or item[-1] == "=":
                raise NetlistError(source, number, f"parameter '{item}' is not of the form name=value")
    return count


def _number(text, source, number):
    """A SPICE value with its scale suffix (720.00n, 1.12u, 64.8f)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(source, number, f"parameter value '{text}' is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def parse_subckts(text, source="<netlist>"):
    """Every subckt of a netlist text, keyed by lower-case name, in file order."""
    circuits = {}
    current = None

    for number, line in _logical_lines(text, source):
        if "=" in line and (" =" in line or "= " in line):
            line = SPACED_EQUALS.sub("=", line)
        fields = line.split()
        head = fields[0].lower()

        # Control lines
        if head[0] == ".":
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(source, number,
                                       f".subckt inside .subckt {current.name}, which opens on line "
                                       f"{current.line} and has no .ends")
                count = _positional(line, fields, source, number)
                if count < 2:
                    raise NetlistError(source, number, ".subckt has no name")
                name = fields[1]
                if name.lower() in circuits:
                    raise NetlistError(source, number, f".subckt {name} is defined twice")
                pins = fields[2:count]
                seen = set()
                for pin in pins:
                    if pin.lower() in seen:
                        raise NetlistError(source, number, f"pin {pin} is listed twice")
                    seen.add(pin.lower())
                current = _Subckt(name, pins, number)
            elif head == ".ends":
                if current is None:
                    raise NetlistError(source, number, ".ends with no open .subckt")
                if len(fields) > 1 and fields[1].lower() != current.name.lower():
                    raise NetlistError(source, number,
                                       f".ends {fields[1]} does not close .subckt {current.name}")
                circuits[current.name.lower()] = current.circuit(source)
                current = None
            elif head == ".end":
                break
            else:
                raise NetlistError(source, number, f"unsupported control line {fields[0]}")
            continue

        # Elements
        if current is None:
            raise NetlistError(source, number, f"element {fields[0]} lies outside any .subckt")
        if head in current.elements:
            raise NetlistError(source, number, f"element name {fields[0]} is used twice in {current.name}")
        current.elements.add(head)
        letter = head[0]
        count = _positional(line, fields, source, number)

        if letter in "mx":
            if count < 6:
                raise NetlistError(source, number,
                                   f"too few fields for a transistor ({count} given, 6 needed for name "
                                   f"drain gate source bulk model)")
            model = fields[count - 1]
            kind = MODELS.get(model.lower())
            if kind is None:
                raise NetlistError(source, number, f"unknown model or subcircuit '{model}'")
            if count > 6:
                raise NetlistError(source, number,
                                   f"too many fields for a transistor ({count} before the parameters, "
                                   f"6 expected)")
            spelling = current.spelling
            drain, gate, source_net, bulk = keys = [net.lower() for net in fields[1:5]]
            for key, net in zip(keys, fields[1:5]):
                if key not in spelling:
                    spelling[key] = net
            current.transistors.append(Transistor(fields[0], kind, drain, gate, source_net, bulk, number,
                                                  tuple(fields[count:])))
        elif letter == "r":
            if count < 3 or len(fields) < 4:
                raise NetlistError(source, number, "too few fields for a resistor (name node node value)")
            current.resistors.append(Resistor(fields[0], current.key(fields[1]), current.key(fields[2]),
                                              number))
        elif letter == "c":
            if count < 3 or len(fields) < 4:
                raise NetlistError(source, number, "too few fields for a capacitor (name node node value)")
            current.key(fields[1])
            current.key(fields[2])
        else:
            raise NetlistError(source, number, f"unknown element letter '{fields[0][0]}' in {fields[0]}")

    if current is not None:
        raise NetlistError(source, current.line, f".subckt {current.name} has no .ends")
    return circuits


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

class Miss(NamedTuple):
    vector: str        # e.g. "A=1 B=0 C=1"
    net: str
    fault: str


@dataclass(frozen=True)
class Evaluation:
    circuit: str
    inputs: tuple
    output: str
    table: int         # expected output, bit k for input vector k
    found: int         # vectors in which the output is driven high
    driven: int        # vectors in which the output is driven to exactly one supply
    devices: int
    misses: tuple

    @property
    def passed(self):
        return not self.misses

    @property
    def vectors(self):
        return 1 << len(self.inputs)

    def __str__(self):
        state = "pass" if self.passed else f"{len(self.misses)} misses"
        lines = [f"{self.circuit}: {self.devices} transistors, {self.vectors} vectors, {state}"]
        lines += [f"  {miss.vector}: {miss.net} {miss.fault}" for miss in self.misses]
        return "\n".join(lines)


@dataclass(frozen=True)
class GatedEvaluation:
    circuit: str
    inputs: tuple      # swept nets, the enable nets last
    output: str
    table: int         # output while enabled, bit k for vector k of the stage inputs alone
    pulldown: int      # swept vectors in which the output is joined to the low supply
    pullup: int        # swept vectors in which the output is joined to the high supply
    devices: int
    misses: tuple

    passed = Evaluation.passed
    vectors = Evaluation.vectors
    __str__ = Evaluation.__str__


@dataclass(frozen=True)
class PassEvaluation:
    circuit: str
    first: str
    second: str
    enable: str
    enable_bar: str
    joined: int        # bit c set where the nets are joined with enable at c and enable_bar at !c
    devices: int
    misses: tuple

    passed = Evaluation.passed
    vectors = 2
    __str__ = Evaluation.__str__


def vector_name(inputs, vector):
    if not inputs:
        return "(no inputs)"
    return " ".join(f"{name}={vector >> i & 1}" for i, name in enumerate(inputs))


@lru_cache(maxsize=None)
def _input_masks(count):
    masks = []
    for i in range(count):
        mask = 0
        for vector in range(1 << count):
            if vector >> i & 1:
                mask |= 1 << vector
        masks.append(mask)
    return tuple(masks)


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------

def _check_roles(circuit, inputs, output, supplies, inner=False, enables=()):
    if isinstance(inputs, str):
        raise EvaluationError(f"{circuit.name}: inputs must be a list of pin names, not the string "
                              f"'{inputs}'")
    inputs = tuple(inputs)
    swept = len(inputs) + len({str(name).lower() for _, name in enables})
    if swept > MAX_INPUTS:
        counted = " with the enable nets counted" if enables else ""
        raise EvaluationError(f"{circuit.name}: {swept} inputs given{counted}, at most {MAX_INPUTS} are "
                              f"supported ({1 << MAX_INPUTS} vectors)")
    _check_supplies(circuit, supplies)
    named = [("input", name) for name in inputs] + list(enables) + [("output", output)]
    _check_pins(circuit, named + [("high supply", supplies[0]), ("low supply", supplies[1])], inner)
    return inputs


def _check_supplies(circuit, supplies):
    if isinstance(supplies, str) or len(supplies) != 2:
        raise EvaluationError(f"{circuit.name}: supplies must be a pair (high, low), not {supplies!r}")


def _check_pins(circuit, named, inner=False):
    """Every role names a pin (or, for an inner output, a net) and no pin plays two roles.

    The enable pair is the one exception, because a guard gate or a faulty clock pair has both
    gates on one net."""
    pins = {pin.lower() for pin in circuit.pins}
    roles = {}
    for role, name in named:
        key = str(name).lower()
        if inner and role == "output":
            if key not in circuit.spelling:
                raise EvaluationError(f"{circuit.name}: node {name} is not a net of the subckt")
        elif key not in pins:
            raise EvaluationError(f"{circuit.name}: {role} {name} is not a pin of the subckt "
                                  f"(pins: {' '.join(circuit.pins)})")
        if key in roles and {roles[key], role} != ENABLE_PAIR:
            raise EvaluationError(f"{circuit.name}: pin {name} is named as {roles[key]} and as {role}")
        roles[key] = role


def _check_table(circuit, table, vectors):
    full = (1 << vectors) - 1
    if isinstance(table, bool) or not isinstance(table, int):
        raise EvaluationError(f"{circuit.name}: table must be an int, not {type(table).__name__}")
    if not 0 <= table <= full:
        raise EvaluationError(f"{circuit.name}: table {table:#x} does not fit {vectors} vectors "
                              f"(0 to {full:#x})")


def evaluate(circuit, inputs, output, table, supplies=("VDD", "VSS")):
    """Check every input vector of circuit against table, the truth table of output.

    Bit k of table is the expected output for input vector k, and bit i of k is the value of inputs[i].
    """
    return _evaluate(circuit, _check_roles(circuit, inputs, output, supplies), output, table, supplies)


def evaluate_node(circuit, inputs, node, table, supplies=("VDD", "VSS")):
    """As evaluate, for any net of the subckt, so that an inner stage output can be checked too."""
    return _evaluate(circuit, _check_roles(circuit, inputs, node, supplies, inner=True), node, table, supplies)


def _evaluate(circuit, inputs, output, table, supplies):
    vectors = 1 << len(inputs)
    _check_table(circuit, table, vectors)
    solution = _solve(circuit, list(zip(inputs, _input_masks(len(inputs)))), vectors, supplies, output)
    output_index = solution.index[output.lower()]
    value, defined = solution.value[output_index], solution.defined[output_index]

    misses = solution.misses
    misses.append(((value ^ table) & defined, output_index, WRONG_VALUE))
    listed = _listed(circuit, solution.keys, misses, lambda vector: vector_name(inputs, vector))
    return Evaluation(circuit.name, inputs, circuit.net(solution.keys[output_index]), table, value, defined,
                      circuit.devices, listed)


class _Solution(NamedTuple):
    keys: list
    index: dict
    full: int
    up: list           # vectors in which a net is joined to the high supply or a high input
    down: list
    value: list
    defined: list
    known: list        # vectors in which every gate of the net's stage is defined
    fixed: list
    channels: list     # (a, b, gate, kind) as net indices, gate -1 for a resistor
    misses: list       # (vector mask, net index, fault)


def _conduction(kind, gate, value, defined, full):
    """Vectors in which a channel conducts, and vectors in which its gate is undefined."""
    if kind == "r":
        return full, 0
    conducts = value[gate] if kind == "n" else defined[gate] & ~value[gate]
    return conducts, full ^ defined[gate]


def _solve(circuit, drives, vectors, supplies, output=None, judged=True):
    """Values of every net over all vectors at once, with drives as (pin, mask) pairs.

    With judged False the output may float or fight without a miss, so that the caller can apply
    its own rule to the output's pull-up and pull-down."""
    full = (1 << vectors) - 1

    # Net index and terminals
    keys = list(circuit.spelling)
    index = {key: i for i, key in enumerate(keys)}
    size = len(keys)
    up = [0] * size
    down = [0] * size
    fixed = [False] * size
    high, low = index[supplies[0].lower()], index[supplies[1].lower()]
    up[high] = full
    down[low] = full
    fixed[high] = fixed[low] = True
    for name, mask in drives:
        i = index[name.lower()]
        up[i], down[i], fixed[i] = mask, full ^ mask, True
    value = up[:]
    defined = [full] * size
    known = [full] * size

    # Channels and stage outputs
    channels = []
    checked = [False] * size
    for device in circuit.transistors:
        gate = index[device.gate]
        checked[gate] = True
        channels.append((index[device.drain], index[device.source], gate, device.kind))
    for resistor in circuit.resistors:
        channels.append((index[resistor.first], index[resistor.second], -1, "r"))
    output_index = None if output is None else index[output.lower()]
    if output_index is not None:
        checked[output_index] = True

    # Channel-connected stages
    parent = list(range(size))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for a, b, _, _ in channels:
        if not fixed[a] and not fixed[b]:
            parent[find(a)] = find(b)
    stages = {}
    for i in range(size):
        if not fixed[i]:
            stages.setdefault(find(i), ([], []))[0].append(i)
    between_terminals = []
    for channel in channels:
        a, b = channel[0], channel[1]
        if a == b:
            continue
        if fixed[a] and fixed[b]:
            between_terminals.append(channel)
        else:
            stages[find(b if fixed[a] else a)][1].append(channel)

    order = _stage_order(circuit, keys, stages, fixed, find)

    # Stage values, all vectors at once
    misses = []
    for root in order:
        nets, links = stages[root]
        unknown = 0
        live = []
        for a, b, gate, kind in links:
            conducts, undefined = _conduction(kind, gate, value, defined, full)
            unknown |= undefined
            if conducts:
                live.append((a, b, conducts))
        _settle(live, up, down, fixed)

        stage_known = full ^ unknown
        stage_short = 0
        for i in nets:
            pulled_up, pulled_down = up[i], down[i]
            value[i] = pulled_up & ~pulled_down & stage_known
            defined[i] = (pulled_up ^ pulled_down) & stage_known
            known[i] = stage_known
            if checked[i]:
                short = pulled_up & pulled_down & stage_known
                stage_short |= short
                misses.append((unknown, i, UNDEFINED_GATE))
                if judged or i != output_index:
                    misses.append((full & ~(pulled_up | pulled_down) & stage_known, i, FLOATING))
                    misses.append((short, i, SHORT))

        # A crowbar can bypass every stage output (through a stack node), so the other nets are
        # checked for shorts too, in the vectors where no stage output already reports one.
        for i in nets:
            if not checked[i]:
                misses.append((up[i] & down[i] & stage_known & ~stage_short, i, SHORT))

    for a, b, gate, kind in between_terminals:
        conducts, unknown = _conduction(kind, gate, value, defined, full)
        fight = (up[a] & down[b]) | (down[a] & up[b])
        misses.append((conducts & fight & ~unknown, a, SHORT))
        misses.append((unknown & fight, a, UNDEFINED_GATE))

    return _Solution(keys, index, full, up, down, value, defined, known, fixed, channels, misses)


def _listed(circuit, keys, misses, name):
    """Misses one by one, in vector order, with name(vector) naming each vector."""
    listed = []
    for mask, net, fault in misses:
        vector = 0
        while mask:
            if mask & 1:
                listed.append((vector, net, FAULT_ORDER[fault], fault))
            mask >>= 1
            vector += 1
    listed.sort()
    names = {}
    result = []
    for vector, net, _, fault in listed:
        if vector not in names:
            names[vector] = name(vector)
        result.append(Miss(names[vector], circuit.net(keys[net]), fault))
    return tuple(result)


def _stage_order(circuit, keys, stages, fixed, find):
    """Stages in dependency order, each after the stages that drive its gates."""
    feeds = {root: set() for root in stages}
    waiting = {root: 0 for root in stages}
    for root, (_, links) in stages.items():
        sources = {find(gate) for _, _, gate, kind in links if kind != "r" and not fixed[gate]}
        for source in sources:
            feeds[source].add(root)
        waiting[root] = len(sources)

    order = [root for root, count in waiting.items() if count == 0]
    for root in order:
        for target in feeds[root]:
            waiting[target] -= 1
            if waiting[target] == 0:
                order.append(target)

    if len(order) < len(stages):
        done = set(order)
        looped = sorted(i for root in stages if root not in done for i in stages[root][0])
        names = " ".join(circuit.net(keys[i]) for i in looped)
        raise EvaluationError(f"{circuit.name}: combinational loop between stages, left unresolved "
                              f"nets {names}")
    return order


def _settle(links, up, down, fixed):
    """Spread pull-up and pull-down masks over conducting channels until nothing changes."""
    changed = True
    while changed:
        changed = False
        for a, b, conducts in links:
            pull_up = (up[a] | up[b]) & conducts
            pull_down = (down[a] | down[b]) & conducts
            if not fixed[a] and (pull_up & ~up[a] or pull_down & ~down[a]):
                up[a] |= pull_up
                down[a] |= pull_down
                changed = True
            if not fixed[b] and (pull_up & ~up[b] or pull_down & ~down[b]):
                up[b] |= pull_up
                down[b] |= pull_down
                changed = True


def check_file(path, inputs, output, table, name=None, supplies=("VDD", "VSS")):
    return evaluate(read_netlist(path, name), inputs, output, table, supplies)


# -----------------------------------------------------------------------------
# Gated and pass stages
# -----------------------------------------------------------------------------

def evaluate_gated(circuit, inputs, enable, enable_bar, output, table, supplies=("VDD", "VSS")):
    """Check a gated stage over every vector of its inputs and its enable nets.

    The pull-down must conduct exactly when enable is high and f holds, and the pull-up exactly when
    enable_bar is low and f does not, where f is the pull-down function. Table is the output while
    enabled (!f), bit k for input vector k over inputs alone. Enable nets are swept after the inputs,
    as one input when enable and enable_bar are one net.
    """
    enables = [("enable", enable), ("enable bar", enable_bar)]
    inputs = _check_roles(circuit, inputs, output, supplies, enables=enables)
    _check_table(circuit, table, 1 << len(inputs))
    swept = inputs + (enable,)
    if enable_bar.lower() != enable.lower():
        swept += (enable_bar,)

    vectors = 1 << len(swept)
    masks = _input_masks(len(swept))
    solution = _solve(circuit, list(zip(swept, masks)), vectors, supplies, output, judged=False)
    full = solution.full
    output_index = solution.index[output.lower()]

    # Expected drive per swept vector
    high = 0
    for vector in range(vectors):
        high |= (table >> (vector & (1 << len(inputs)) - 1) & 1) << vector
    enabled = masks[len(inputs)]
    enabled_bar = full ^ masks[-1]
    pulldown, pullup = solution.down[output_index], solution.up[output_index]

    misses = solution.misses
    known = solution.known[output_index]
    for mask, fault in ((pulldown & ~enabled, PULLDOWN_DISABLED),
                        (pulldown & enabled & high, PULLDOWN_AGAINST),
                        (~pulldown & enabled & ~high, PULLDOWN_MISSING),
                        (pullup & ~enabled_bar, PULLUP_DISABLED),
                        (pullup & enabled_bar & ~high, PULLUP_AGAINST),
                        (~pullup & enabled_bar & high, PULLUP_MISSING)):
        misses.append((mask & known & full, output_index, fault))

    listed = _listed(circuit, solution.keys, misses, lambda vector: vector_name(swept, vector))
    return GatedEvaluation(circuit.name, swept, circuit.net(solution.keys[output_index]), table, pulldown,
                           pullup, circuit.devices, listed)


def evaluate_pass(circuit, first, second, enable, enable_bar, supplies=("VDD", "VSS")):
    """Check that a pass stage joins first and second for one level of the clock pair and parts them
    for the other, with enable at c and enable_bar at !c (both at c when they are one net)."""
    _check_supplies(circuit, supplies)
    _check_pins(circuit, [("first", first), ("second", second), ("enable", enable), ("enable bar", enable_bar),
                          ("high supply", supplies[0]), ("low supply", supplies[1])])
    drives = [(enable, 0b10)]
    if enable_bar.lower() != enable.lower():
        drives.append((enable_bar, 0b01))
    solution = _solve(circuit, drives, 2, supplies)
    full = solution.full

    # Conduction, with undefined gates once off and once on
    surely, maybe = [], []
    for a, b, gate, kind in solution.channels:
        conducts, unknown = _conduction(kind, gate, solution.value, solution.defined, full)
        surely.append((a, b, conducts))
        maybe.append((a, b, conducts | unknown))

    # Reach from first, never through a supply or a driven pin
    first_index, second_index = solution.index[first.lower()], solution.index[second.lower()]
    size = len(solution.keys)
    reach = []
    for links in (surely, maybe):
        marked = [0] * size
        marked[first_index] = full
        _settle(links, marked, [0] * size, solution.fixed)
        reach.append(marked[second_index])
    joined, unsure = reach[0], reach[1] & ~reach[0]

    misses = solution.misses
    misses.append((unsure, second_index, UNDEFINED_GATE))
    if not unsure and joined == full:
        misses.append((full, second_index, JOINED_BOTH))
    if not unsure and joined == 0:
        misses.append((full, second_index, PARTED_BOTH))

    name = lambda vector: " ".join(f"{net}={mask >> vector & 1}" for net, mask in drives)
    listed = _listed(circuit, solution.keys, misses, name)
    return PassEvaluation(circuit.name, circuit.net(solution.keys[first_index]),
                          circuit.net(solution.keys[second_index]), enable, enable_bar, joined,
                          circuit.devices, listed)
