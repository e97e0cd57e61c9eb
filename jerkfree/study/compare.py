# -----------------------------------------------------------------------------
# compare.py    Library cells beside their kit composites
# -----------------------------------------------------------------------------

import argparse
import csv
import logging
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from ..charz.cells import declared_functions, read_areas, read_ports
from ..charz.corners import CharzError, read_corners
from ..kit import KitError, kit_lef, kit_pins, model_library, ngspice_init_dir
from ..kit import kit_liberty as kit_liberty_path
from ..truth import TruthError, run_ngspice
from ..views.functions import FunctionError, truth_table
from ..views.liberty_read import read

log = logging.getLogger("jerkfree.study.compare")

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"

TRANSITION = 0.1                # ns, 20 to 80 %, every input
LOAD       = 0.01               # pF, every output
RAMP       = TRANSITION / 0.6   # ns, 0 to 100 % of the same straight ramp
SETTLE     = 2.0                # ns, from a change of the other inputs to the rising edge
WINDOW     = 2.0                # ns, energy window of each edge
TAIL       = 0.1                # ns, simulated past the last window
STEP       = 0.005              # ns, ngspice output step
RAIL_SLACK = 0.02               # of VDD, output at each window edge
TIMEOUT    = 120                # s, per OpenSTA run
JOBS       = 2                  # ngspice runs at a time

INPUTS   = ("A", "B", "C")
SUPPLIES = ("VDD", "VSS")
EDGES    = ("rise", "fall")

LIMITS       = Path("signoff/jerkfree.limits.toml")
LEF          = Path("build/lef/jerkfree.lef")
LIBERTY      = "build/lib/jerkfree_{corner}.lib"
NETLISTS     = Path("build/extracted")
KIT_NETLISTS = Path("build/kitref/netlists")
DELAY_TCL    = ROOT / "benches" / "compare" / "delay.tcl"

INPUT_NOTE = ("Inputs are driven by ideal sources, so the energy that charges the input pins is not "
              "counted.")


class CompareError(Exception):
    pass


@contextmanager
def shared(source=None):
    """Faults of the shared readers raised again as CompareError, prefixed by source if given."""
    try:
        yield
    except (CharzError, FunctionError, KitError, TruthError) as error:
        raise CompareError(f"{source}: {error}" if source else str(error)) from None


# -----------------------------------------------------------------------------
# Cells and composites
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    name: str
    cell: str
    pins: tuple         # (pin, net) pairs


@dataclass(frozen=True)
class Design:
    name: str
    inputs: tuple
    outputs: tuple
    gates: tuple


def gate(name, cell, **pins):
    return Gate(name, cell, tuple(pins.items()))


MAJ3_GATES = (
    gate("n1_gate", "sg13g2_nand2_1", A="A", B="B", Y="n1"),
    gate("n2_gate", "sg13g2_o21ai_1", A1="A", A2="B", B1="C", Y="n2"),
    gate("y_gate",  "sg13g2_nand2_1", A="n1", B="n2", Y="Y"),
)
MAJI3_GATES = (
    gate("n2_gate", "sg13g2_o21ai_1", A1="A", A2="B", B1="C", Y="n2"),
    gate("n3_gate", "sg13g2_inv_1",   A="n2", Y="n3"),
    gate("y_gate",  "sg13g2_a21oi_1", A1="A", A2="B", B1="n3", Y="Y"),
)
FLAG_GATES = (
    gate("x1_gate",  "sg13g2_xnor2_1", A="A", B="B", Y="x1"),
    gate("x2_gate",  "sg13g2_xnor2_1", A="B", B="C", Y="x2"),
    gate("err_gate", "sg13g2_nand2_1", A="x1", B="x2", Y="ERR"),
)

COMPOSITES = {
    "kit_maj3":   Design("kit_maj3",   INPUTS, ("Y",),        MAJ3_GATES),
    "kit_maji3":  Design("kit_maji3",  INPUTS, ("Y",),        MAJI3_GATES),
    "kit_voterr": Design("kit_voterr", INPUTS, ("Y", "ERR"), MAJ3_GATES + FLAG_GATES),
}

# cell: composite of the same function
CELLS = {
    "je_maji3_fac_1":   "kit_maji3",
    "je_maji3_facpd_1": "kit_maji3",
    "je_maji3_bdd_1":   "kit_maji3",
    "je_maj3_1":        "kit_maj3",
    "je_voterr_1":      "kit_voterr",
}


def cell_functions(cell, cells_dir=CELLS_DIR):
    """Output functions over A B C of a library cell, from the FUNCTION of its layout source."""
    with shared():
        declared = declared_functions(cell, cells_dir)
        tables = {output: truth_table(text, INPUTS) for output, text in declared.items()}
    return {output: (lambda *levels, table=table: table >> sum(level << i for i, level in enumerate(levels)) & 1)
            for output, table in tables.items()}


def composite_functions(name):
    return cell_functions(next(cell for cell, composite in CELLS.items() if composite == name))


def cell_design(cell):
    outputs = tuple(cell_functions(cell))
    pins = tuple((name, name) for name in INPUTS + outputs)
    return Design(cell, INPUTS, outputs, (Gate("dut", cell, pins),))


def composite_of(cell):
    return COMPOSITES[CELLS[cell]]


def vectors(inputs):
    for vector in range(1 << len(inputs)):
        yield {name: vector >> i & 1 for i, name in enumerate(inputs)}


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def read_liberty(path):
    return read(path, error=CompareError)


def liberty_number(library, name, source):
    attribute = library.attribute(name)
    if attribute is None:
        raise CompareError(f"{source}: no {name}")
    try:
        return float(attribute.value)
    except (TypeError, ValueError):
        raise CompareError(f"{source}:{attribute.line}: {name} '{attribute.value}' is not a number") from None


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: tuple       # Liberty pin order, input i at bit i of a vector
    output: str
    table: int          # bit k is the output at vector k

    def value(self, levels):
        return self.table >> sum(levels[pin] << i for i, pin in enumerate(self.inputs)) & 1


def kit_cell(name, liberty):
    """Inputs, output and truth table of a single-output kit cell."""
    with shared():
        inputs, functions = kit_pins(name, CompareError, liberty)
    if len(functions) != 1:
        raise CompareError(f"{liberty}: {name} has {len(functions)} outputs, a composite gate must have one")
    (output, function), = functions.items()
    return KitCell(name, inputs, output, truth_table(function, list(inputs)))


def kit_cells(names, liberty):
    return {name: kit_cell(name, liberty) for name in sorted(set(names))}


# -----------------------------------------------------------------------------
# Composite functions
# -----------------------------------------------------------------------------

def evaluate(design, kit, values):
    """Every net of a composite at one input vector, the gates taken in order."""
    nets = dict(values)
    for item in design.gates:
        cell = kit[item.cell]
        pins = dict(item.pins)
        if set(pins) != {*cell.inputs, cell.output}:
            raise CompareError(f"{design.name}: {item.name} connects {' '.join(sorted(pins))}, "
                               f"{cell.name} has {' '.join(sorted({*cell.inputs, cell.output}))}")
        for pin in cell.inputs:
            if pins[pin] not in nets:
                raise CompareError(f"{design.name}: {item.name} reads {pins[pin]} before a gate drives it")
        if pins[cell.output] in nets:
            raise CompareError(f"{design.name}: {item.name} drives {pins[cell.output]}, which is already driven")
        nets[pins[cell.output]] = cell.value({pin: nets[pins[pin]] for pin in cell.inputs})
    return nets


def check_composite(cell, kit):
    functions = cell_functions(cell)
    design = composite_of(cell)
    for values in vectors(INPUTS):
        nets = evaluate(design, kit, values)
        for output, function in functions.items():
            expected = function(*(values[name] for name in INPUTS))
            if nets.get(output) != expected:
                vector = " ".join(f"{name}={values[name]}" for name in INPUTS)
                raise CompareError(f"{design.name}: {output} is {nets.get(output)} at {vector}, "
                                   f"{cell} gives {expected}")


# -----------------------------------------------------------------------------
# Corners and kit
# -----------------------------------------------------------------------------

def check_liberty_corner(library, corner, source):
    """The Liberty's nominal voltage and temperature must be the corner's, which catches a swapped file."""
    voltage = liberty_number(library, "nom_voltage", source)
    temperature = liberty_number(library, "nom_temperature", source)
    if abs(voltage - corner.vdd) > 1e-6 or abs(temperature - corner.temp) > 1e-6:
        raise CompareError(f"{source}: nominal {voltage:g} V {temperature:g} C, corner {corner.name} is "
                           f"{corner.vdd:g} V {corner.temp:g} C")


def kit_liberty(corner):
    with shared():
        return kit_liberty_path(corner.name)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

def lef_areas(lef):
    with shared():
        return read_areas(lef)


def area(areas, name, source):
    if name not in areas:
        raise CompareError(f"{source}: no MACRO {name} with a SIZE")
    return areas[name]


def design_area(design, areas, source):
    return sum(area(areas, item.cell, source) for item in design.gates)


# -----------------------------------------------------------------------------
# Delay by OpenSTA
# -----------------------------------------------------------------------------

PATH_MARKER = re.compile(r"^compare-path (\S+) (\S+) (rise|fall)$")
END_MARKER  = "compare-end"
UNIT        = re.compile(r"^\s*(time|capacitance)\s+(\S+)\s*$")
STARTPOINT  = re.compile(r"^Startpoint: (\S+) \(input port\)$")
ENDPOINT    = re.compile(r"^Endpoint: (\S+) \(output port\)$")
OUTPUT_PORT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+) \(out\)$")
ARRIVAL     = re.compile(r"^\s*(\S+)\s+data arrival time$")
STA_FAILURE = re.compile(r"^\s*(error|warning)\b", re.IGNORECASE)


def write_verilog(path, design):
    ports = design.inputs + design.outputs
    wires = sorted({net for item in design.gates for _, net in item.pins} - set(ports))
    lines = [f"// {design.name} for OpenSTA", "",
             f"module {design.name}_bench ({', '.join(ports)});",
             f"  input  {', '.join(design.inputs)};",
             f"  output {', '.join(design.outputs)};"]
    if wires:
        lines.append(f"  wire   {', '.join(wires)};")
    for item in design.gates:
        connections = ", ".join(f".{pin}({net})" for pin, net in item.pins)
        lines.append(f"  {item.cell} {item.name} ({connections});")
    lines += ["endmodule", ""]
    Path(path).write_text("\n".join(lines))


def write_sta_script(path, liberty, netlist, design, bench=DELAY_TCL):
    lines = [f"# {design.name} delay, OpenSTA",
             f"set liberty    {{{Path(liberty).resolve()}}}",
             f"set netlist    {{{Path(netlist).resolve()}}}",
             f"set top        {design.name}_bench",
             f"set transition {TRANSITION}",
             f"set load       {LOAD}",
             f"source {{{Path(bench).resolve()}}}", ""]
    Path(path).write_text("\n".join(lines))


def parse_path(lines, start, end, edge, source):
    """Arrival time (ns) of one report_checks path."""
    where = f"{source}: {start} to {end} ({edge})"
    text = [line.rstrip() for line in lines if line.strip()]
    if any(line.strip() == "No paths found." for line in text):
        raise CompareError(f"{where}: no path found")
    starts = [STARTPOINT.match(line) for line in text if line.startswith("Startpoint:")]
    ends = [ENDPOINT.match(line) for line in text if line.startswith("Endpoint:")]
    if len(starts) != 1 or not starts[0] or starts[0].group(1) != start:
        raise CompareError(f"{where}: report does not start exactly once at input port {start}")
    if len(ends) != 1 or not ends[0] or ends[0].group(1) != end:
        raise CompareError(f"{where}: report does not end exactly once at output port {end}")

    arrivals = [line for line in text if line.endswith("data arrival time")]
    if len(arrivals) != 1:
        raise CompareError(f"{where}: {len(arrivals)} data arrival times, one was expected")
    arrival = ARRIVAL.match(arrivals[0])
    try:
        delay = float(arrival.group(1)) if arrival else math.nan
    except ValueError:
        delay = math.nan
    if not math.isfinite(delay) or delay <= 0:
        raise CompareError(f"{where}: data arrival time '{arrivals[0].strip()}' is not a positive number")

    ports = [OUTPUT_PORT.match(line) for line in text if line.endswith("(out)")]
    if len(ports) != 1 or not ports[0]:
        raise CompareError(f"{where}: no single line for output port {end}")
    port = ports[0]
    if port.group(4) != end:
        raise CompareError(f"{where}: path ends at {port.group(4)}")
    if port.group(3) != ("^" if edge == "rise" else "v"):
        raise CompareError(f"{where}: path ends on a {'falling' if port.group(3) == 'v' else 'rising'} edge")
    if abs(float(port.group(2)) - delay) > 1e-9:
        raise CompareError(f"{where}: output port time {port.group(2)} differs from the arrival time")
    return delay


def parse_report(text, inputs, outputs, source):
    """Delay (ns) of every (input, output, output edge), each reported exactly once."""
    if not text.strip():
        raise CompareError(f"{source}: report is empty")
    expected = [(start, end, edge) for start in inputs for end in outputs for edge in EDGES]
    sections, units, current = {}, {}, None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if finished and stripped:
            raise CompareError(f"{source} line {number}: text after {END_MARKER}")
        marker = PATH_MARKER.match(stripped)
        if marker:
            current = marker.groups()
            if current not in expected:
                raise CompareError(f"{source} line {number}: unexpected path {' '.join(current)}")
            if current in sections:
                raise CompareError(f"{source} line {number}: path {' '.join(current)} reported twice")
            sections[current] = []
        elif stripped == END_MARKER:
            finished = True
        elif current is not None:
            sections[current].append(line)
        else:
            unit = UNIT.match(line)
            if unit:
                units[unit.group(1)] = unit.group(2)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise CompareError(f"{source}: units are not reported as 1ns and 1pF ({units or 'none found'})")
    for key in expected:
        if key not in sections:
            raise CompareError(f"{source}: no report of {key[0]} to {key[1]} ({key[2]})")
    if not finished:
        raise CompareError(f"{source}: report ends before {END_MARKER}")
    return {key: parse_path(sections[key], *key, source) for key in expected}


def read_report(path, inputs, outputs):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: OpenSTA report does not exist")
    return parse_report(path.read_text(), inputs, outputs, path)


def worst(delays):
    """The largest delay and its (input, output, edge), the first listed on a tie."""
    if not delays:
        raise CompareError("no delays to choose from")
    key = max(delays, key=lambda item: delays[item])
    return key, delays[key]


def run_sta(design, liberty, folder, sta="sta", bench=DELAY_TCL):
    """Delay (ns) of every input-output pair and edge of a design."""
    liberty, bench = Path(liberty), Path(bench)
    for path, kind in ((liberty, "Liberty file"), (bench, "OpenSTA script")):
        if not path.is_file():
            raise CompareError(f"{path}: {kind} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sta.log", "sta.err"):
        (folder / stale).unlink(missing_ok=True)
    write_verilog(folder / "design.v", design)
    write_sta_script(folder / "run.tcl", liberty, folder / "design.v", design, bench)

    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CompareError(f"{folder / 'run.tcl'}: OpenSTA cannot be started ({sta} not found)") from None
    except subprocess.TimeoutExpired:
        raise CompareError(f"{folder / 'run.tcl'}: OpenSTA did not finish within {TIMEOUT} s") from None
    log_path = folder / "sta.log"
    log_path.write_text(done.stdout)
    (folder / "sta.err").write_text(done.stderr)

    # A warning fails the run as an error does, because OpenSTA links an unknown cell as a black box
    # with only a warning and then finds no path through it.
    failures = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines()
                if STA_FAILURE.match(line)]
    if failures:
        raise CompareError(f"{liberty}: OpenSTA failed ({failures[0]}); see {log_path}")
    if done.returncode:
        raise CompareError(f"{folder / 'run.tcl'}: OpenSTA exit code {done.returncode}; see {log_path}")
    return read_report(log_path, design.inputs, design.outputs)


# -----------------------------------------------------------------------------
# Energy by ngspice
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    input: str
    state: tuple        # (name, value) of the other inputs

    def values(self, level):
        return dict(self.state, **{self.input: level})

    @property
    def label(self):
        return " ".join(f"{name}={value}" for name, value in self.state)


def arcs(functions, inputs=INPUTS):
    """Every input and state of the others in which a toggle of the input changes an output."""
    found = []
    for name in inputs:
        others = [other for other in inputs if other != name]
        for values in vectors(others):
            arc = Arc(name, tuple((other, values[other]) for other in others))
            low, high = arc.values(0), arc.values(1)
            if any(function(*(low[i] for i in inputs)) != function(*(high[i] for i in inputs))
                   for function in functions.values()):
                found.append(arc)
    return found


def spice_instances(design, netlists):
    """Instance lines, each subckt pin connected by name and never by position."""
    lines = []
    for item in design.gates:
        path = netlists[item.cell]
        with shared():
            pins = read_ports(path, item.cell)
        nets = {pin.upper(): net.lower() for pin, net in item.pins}
        nets.update({supply: supply.lower() for supply in SUPPLIES})
        known = {pin.upper() for pin in pins}
        missing = [pin for pin in nets if pin not in known]
        if missing:
            raise CompareError(f"{path}: {item.cell} has no pin {' '.join(missing)} (pins: {' '.join(pins)})")
        unconnected = [pin for pin in pins if pin.upper() not in nets]
        if unconnected:
            raise CompareError(f"{path}: pin {' '.join(unconnected)} of {item.cell} is left unconnected")
        lines.append(f"x{item.name.lower()} {' '.join(nets[pin.upper()] for pin in pins)} {item.cell}")
    return lines


@dataclass(frozen=True)
class Timing:
    rise: float         # ns, ramp start of the rising edge
    fall: float         # ns, ramp start of the falling edge
    end: float          # ns, end of the falling window


def timeline(count):
    """Per arc: the other inputs change at k * period, then one rising and one falling edge."""
    if min(SETTLE, WINDOW) <= RAMP:
        raise CompareError(f"settling time {SETTLE} ns and window {WINDOW} ns must exceed the {RAMP:.4g} ns ramp")
    period = SETTLE + 2 * WINDOW
    return [Timing(k * period + SETTLE, k * period + SETTLE + WINDOW, (k + 1) * period) for k in range(count)]


def ns(value):
    return f"{value:.7g}n"


def waveform(name, found, times, vdd):
    """PWL points of one input over every arc."""
    level = found[0].values(0)[name]
    points = [(0.0, level)]

    def move(time, value):
        nonlocal level
        if value != level:
            points.extend([(time, level), (time + RAMP, value)])
            level = value

    for k, (arc, timing) in enumerate(zip(found, times)):
        if k:
            move(timing.rise - SETTLE, arc.values(0)[name])
        if arc.input == name:
            move(timing.rise, 1)
            move(timing.fall, 0)
    return " ".join(f"{ns(time)} {value * vdd:g}" for time, value in points)


def write_deck(path, design, netlists, found, corner, models):
    times = timeline(len(found))
    stop = times[-1].end + TAIL
    includes = sorted({Path(netlists[item.cell]).resolve() for item in design.gates})
    lines = [
        f"* {design.name} energy per input transition, {corner.name}",
        "",
        "* models",
        f".lib {models} {corner.section}",
        f".temp {corner.temp:g}",
        "",
        "* netlists",
    ]
    lines += [f'.include "{path}"' for path in includes]
    lines += ["", "* device under test"]
    lines += spice_instances(design, netlists)
    lines += ["", "* supplies", f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0", "", "* ideal inputs"]
    lines += [f"vin_{name.lower()} {name.lower()} 0 pwl({waveform(name, found, times, corner.vdd)})"
              for name in design.inputs]
    lines += ["", "* loads"]
    lines += [f"cload_{name.lower()} {name.lower()} 0 {LOAD * 1e3:g}f" for name in design.outputs]
    lines += ["", "* analysis", ".control", "set num_threads=1", f"tran {ns(STEP)} {ns(stop)}"]
    for k, timing in enumerate(times):
        lines += [f"meas tran q{k}r integ i(vsupply) from={ns(timing.rise)} to={ns(timing.fall)}",
                  f"meas tran q{k}f integ i(vsupply) from={ns(timing.fall)} to={ns(timing.end)}",
                  f"meas tran l{k}r find i(vsupply) at={ns(timing.rise)}",
                  f"meas tran l{k}f find i(vsupply) at={ns(timing.fall)}"]
        for name in design.outputs:
            for when, time in (("a", timing.rise), ("b", timing.fall), ("c", timing.end)):
                lines.append(f"meas tran v{k}{when}{name.lower()} find v({name.lower()}) at={ns(time)}")
    lines += ["quit", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


MEASURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)")


def parse_measures(text, names, source):
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise CompareError(f"{source} line {number}: measure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CompareError(f"{source} line {number}: measure {name} '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise CompareError(f"{source} line {number}: measure {name} '{value}' is not a number")
    for name in names:
        if name not in found:
            raise CompareError(f"{source}: no measure {name}")
    return found


@dataclass(frozen=True)
class Transition:
    arc: Arc
    edge: str
    energy: float       # fJ


def transition_energies(design, found, functions, measures, corner, source):
    """Supply energy of every edge less the leakage over its window, with the outputs checked settled."""
    results = []
    slack = RAIL_SLACK * corner.vdd
    for k, arc in enumerate(found):
        low, high = arc.values(0), arc.values(1)
        for name in design.outputs:
            function = functions[name]
            before, after = (function(*(values[i] for i in design.inputs)) for values in (low, high))
            expected = {"a": before, "b": after, "c": before}
            for when, level in expected.items():
                volts = measures[f"v{k}{when}{name.lower()}"]
                if abs(volts - level * corner.vdd) > slack:
                    moment = {"a": "before the rising edge", "b": "at the end of the rising window",
                              "c": "at the end of the falling window"}[when]
                    raise CompareError(f"{source}: {name} is {volts:.4g} V {moment} of {arc.input} "
                                       f"({arc.label}), not within {RAIL_SLACK:.0%} of {level * corner.vdd:g} V")

        # The supply current is negative while the source delivers charge. Leakage is taken as the
        # mean current of the two settled states, sampled at the start of each edge.
        leakage = (measures[f"l{k}r"] + measures[f"l{k}f"]) / 2 * WINDOW * 1e-9
        for edge, charge in (("rise", measures[f"q{k}r"]), ("fall", measures[f"q{k}f"])):
            results.append(Transition(arc, edge, -corner.vdd * (charge - leakage) * 1e15))
    return results


def measure_names(design, count):
    names = []
    for k in range(count):
        names += [f"q{k}r", f"q{k}f", f"l{k}r", f"l{k}f"]
        names += [f"v{k}{when}{name.lower()}" for name in design.outputs for when in "abc"]
    return names


def run_energy(design, functions, netlists, corner, folder, ngspice="ngspice"):
    """Energy (fJ) of every input transition of the arcs, from one ngspice run."""
    for item in design.gates:
        if not Path(netlists[item.cell]).is_file():
            raise CompareError(f"{netlists[item.cell]}: extracted netlist does not exist")
    with shared():
        models = model_library()
    found = arcs(functions, design.inputs)
    if not found:
        raise CompareError(f"{design.name}: no input toggle changes an output")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ngspice.log", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "energy.sp"
    write_deck(deck, design, netlists, found, corner, models)
    with shared():
        text = run_ngspice(deck, ngspice)
    source = folder / "ngspice.log"
    measures = parse_measures(text, measure_names(design, len(found)), source)
    return transition_energies(design, found, functions, measures, corner, source)


def mean_energy(transitions, source):
    if not transitions:
        raise CompareError(f"{source}: no input transitions")
    value = sum(item.energy for item in transitions) / len(transitions)
    if not value > 0:
        raise CompareError(f"{source}: mean energy {value:.4g} fJ is not positive")
    return value


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

HEADER = ("cell", "corner", "area_um2", "composite_area_um2", "area_ratio", "delay_ps", "composite_delay_ps",
          "delay_ratio", "energy_fj", "composite_energy_fj", "energy_ratio")
TITLES = ("cell", "corner", "area (um2)", "composite area (um2)", "ratio", "delay (ps)",
          "composite delay (ps)", "ratio", "energy (fJ)", "composite energy (fJ)", "ratio")
FORMATS = ("{}", "{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.1f}", "{:.1f}", "{:.3f}", "{:.2f}", "{:.2f}", "{:.3f}")


def ratio(cell, composite, what="figure"):
    if not (math.isfinite(cell) and cell > 0):
        raise CompareError(f"cell {what} {cell} is not a positive number")
    if not (math.isfinite(composite) and composite > 0):
        raise CompareError(f"composite {what} {composite} is not a positive number")
    return cell / composite


def row(cell, corner, areas, delays, energies):
    """One table line in HEADER order, from (cell, composite) pairs of area, delay (ps) and energy (fJ)."""
    return (cell, corner,
            *areas, ratio(*areas, "area"),
            *delays, ratio(*delays, "delay"),
            *energies, ratio(*energies, "energy"))


def markdown_table(rows):
    lines = ["| " + " | ".join(TITLES) + " |", "|" + "---|" * len(TITLES)]
    for values in rows:
        lines.append("| " + " | ".join(form.format(value) for form, value in zip(FORMATS, values)) + " |")
    return "\n".join(lines)


def composite_text(design):
    return "; ".join(f"{dict(item.pins)['Y']} = {item.cell}("
                     + ", ".join(f"{pin}={net}" for pin, net in item.pins if pin != "Y") + ")"
                     for item in design.gates)


def write_outputs(out, rows, cells, corners):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "compare.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for values in rows:
            writer.writerow(values[:2] + tuple(f"{value:.6g}" for value in values[2:]))

    composites = sorted({CELLS[cell] for cell in cells})
    lines = [
        "# Library cells beside kit composites",
        "",
        "## 1. Figures",
        "",
        "The table below gives every cell at every corner beside the same function built from "
        "sg13g2_stdcell cells. Each ratio is the cell's figure over the composite's.",
        "",
        markdown_table(rows),
        "",
        "## 2. Conditions",
        "",
        f"Every input has a {TRANSITION:g} ns transition (20 to 80 %) and every output carries {LOAD:g} pF. "
        "The delay is the worst OpenSTA path from any input to any output on either output edge, read from "
        "the library's Liberty for the cell and from the kit's Liberty for the composite. The energy is "
        "the supply energy of one input edge, less the leakage over its window, averaged over a rising "
        "and a falling edge of every input in every state of the other inputs in which the edge changes "
        f"an output. It is simulated by ngspice on the extracted netlists, with a {WINDOW:g} ns window "
        f"per edge in which every output must settle within {RAIL_SLACK:.0%} of its rail. {INPUT_NOTE}",
        "",
        "The corners are the following.",
        "",
        "| corner | process | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} |" for corner in corners]
    lines += ["", "## 3. Composites", "", "Each composite is built from the kit cells listed below.", "",
              "| composite | cells | gates |", "|---|---|---|"]
    for name in composites:
        users = ", ".join(cell for cell in cells if CELLS[cell] == name)
        lines.append(f"| {name} | {users} | {composite_text(COMPOSITES[name])} |")
    (out / "compare.md").write_text("\n".join(lines) + "\n")


def write_details(out, delays, energies):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "delays.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("design", "corner", "input", "output", "output_edge", "delay_ps"))
        for (name, corner), found in delays.items():
            for (start, end, edge), delay in found.items():
                writer.writerow((name, corner, start, end, edge, f"{delay * 1e3:.4f}"))
    with (out / "energies.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("design", "corner", "input", "state", "input_edge", "energy_fj"))
        for (name, corner), found in energies.items():
            for item in found:
                writer.writerow((name, corner, item.arc.input, item.arc.label, item.edge, f"{item.energy:.5g}"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(cells, out, limits=LIMITS, lef=LEF, liberty=LIBERTY, netlists=NETLISTS, kit_netlists=KIT_NETLISTS,
        jobs=JOBS, sta="sta", ngspice="ngspice", corner_names=None):
    out = Path(out)
    for stale in ("compare.csv", "compare.md", "delays.csv", "energies.csv"):
        (out / stale).unlink(missing_ok=True)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        raise CompareError(f"no composite is known for {' '.join(unknown)} (known: {' '.join(CELLS)})")

    # corners
    with shared():
        corners = read_corners(limits, corner_names or None)

    # inputs present
    composites = [COMPOSITES[name] for name in dict.fromkeys(CELLS[cell] for cell in cells)]
    kit_names = sorted({item.cell for design in composites for item in design.gates})
    cell_files = {cell: Path(netlists) / f"{cell}.spice" for cell in cells}
    kit_files = {name: Path(kit_netlists) / f"{name}.spice" for name in kit_names}
    libraries = {corner.name: Path(liberty.format(corner=corner.name)) for corner in corners}
    for path in list(cell_files.values()) + list(kit_files.values()):
        if not path.is_file():
            raise CompareError(f"{path}: extracted netlist does not exist")
    for corner in corners:
        for path in (libraries[corner.name], kit_liberty(corner)):
            check_liberty_corner(read_liberty(path), corner, path)
    with shared():
        model_library()
        ngspice_init_dir()

    # composite functions
    kit_path = kit_liberty(corners[0])
    kit = kit_cells(kit_names, kit_path)
    for cell in cells:
        check_composite(cell, kit)

    # areas
    with shared():
        kit_lef_path = kit_lef()
    own_areas, kit_areas = lef_areas(lef), lef_areas(kit_lef_path)
    areas = {cell: area(own_areas, cell, lef) for cell in cells}
    areas.update({design.name: design_area(design, kit_areas, kit_lef_path) for design in composites})

    # designs
    designs = [(cell_design(cell), cell_functions(cell), cell_files) for cell in cells]
    designs += [(design, composite_functions(design.name), kit_files) for design in composites]

    # delays
    delays = {}
    for corner in corners:
        for design, _, _ in designs:
            path = libraries[corner.name] if design.name in CELLS else kit_liberty(corner)
            log.info("OpenSTA   %-16s %s", design.name, corner.name)
            delays[design.name, corner.name] = run_sta(design, path, out / corner.name / design.name, sta)

    # energies
    energies = {}
    log.info("ngspice   %d runs on %d cores", len(designs) * len(corners), max(1, jobs))
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = {(design.name, corner.name): pool.submit(run_energy, design, functions, files, corner,
                                                           out / corner.name / design.name, ngspice)
                   for corner in corners for design, functions, files in designs}
        for key, future in futures.items():
            energies[key] = future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # rows
    rows = []
    for cell in cells:
        composite = CELLS[cell]
        for corner in corners:
            source = out / corner.name
            rows.append(row(cell, corner.name, (areas[cell], areas[composite]),
                            tuple(worst(delays[name, corner.name])[1] * 1e3 for name in (cell, composite)),
                            tuple(mean_energy(energies[name, corner.name], source / name)
                                  for name in (cell, composite))))
    write_details(out, delays, energies)
    write_outputs(out, rows, cells, corners)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerkfree.study.compare")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--liberty", default=LIBERTY, help="Liberty of the library, {corner} is replaced")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--kit-netlists", type=Path, default=KIT_NETLISTS)
    parser.add_argument("--corner", action="append", dest="corners")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        rows = run(args.cells, args.out, args.limits, args.lef, args.liberty, args.netlists, args.kit_netlists,
                   args.jobs, args.sta, args.ngspice, args.corners)
    except CompareError as error:
        log.error("error: %s", error)
        return 1
    print(markdown_table(rows))
    print()
    print(INPUT_NOTE)
    print(f"Wrote {args.out / 'compare.csv'} and {args.out / 'compare.md'} ({len(rows)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
