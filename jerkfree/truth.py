# -----------------------------------------------------------------------------
# truth.py    Truth tables by generator, evaluator and ngspice
# -----------------------------------------------------------------------------

import argparse
import csv
import logging
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import failures, model_library, ngspice_init_dir
from .kit import run_ngspice as batch
from .layout.__main__ import load_recipe
from .layout.stages import cell_inputs
from .networks import NetworkError
from .switchlevel import MAX_INPUTS, SwitchLevelError, evaluate_node, read_netlist, vector_name

log = logging.getLogger("jerkfree.truth")

CORNER      = "mos_tt"
VDD         = 1.20          # V
TEMPERATURE = 25            # C
HIGH        = 0.9           # of VDD, a node above reads 1
LOW         = 0.1           # of VDD, a node below reads 0
INPUT_SLACK = 1e-3          # V, printed input against the applied level
TIMEOUT     = 600           # s, per ngspice run
SUPPLIES    = ("VDD", "VSS")
INSTANCE    = "xcell"
UNDECIDED   = "undecided"

MARKER = re.compile(r"^truth-vector (\d+)$")
VALUE  = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)$", re.IGNORECASE)


class TruthError(Exception):
    pass


# -----------------------------------------------------------------------------
# Generator
# -----------------------------------------------------------------------------

def load_stages(cells_dir, cell):
    path = Path(cells_dir) / cell / "layout.py"
    if not path.is_file():
        raise TruthError(f"{cell}: no layout source at {path}")
    try:
        recipe = load_recipe(path)
    except Exception as error:
        raise TruthError(f"{path} cannot be loaded ({type(error).__name__}: {error})") from None
    stages = getattr(recipe, "STAGES", None)
    if not stages:
        raise TruthError(f"{path} defines no STAGES")
    return list(stages)


def compose(stages, source="<stages>"):
    """Primary inputs and the table of every stage output over them, the stages taken in order."""
    outputs = [stage.output for stage in stages]
    if len(set(outputs)) != len(outputs):
        raise TruthError(f"{source}: two stages drive the same net ({' '.join(outputs)})")
    try:
        own = [(stage, stage.inputs, stage.table()) for stage in stages]
    except NetworkError as error:
        raise TruthError(f"{source}: {error}") from None
    inputs = tuple(cell_inputs(stages))
    if len(inputs) > MAX_INPUTS:
        raise TruthError(f"{source}: {len(inputs)} primary inputs, at most {MAX_INPUTS} are supported")

    tables = dict.fromkeys(outputs, 0)
    for vector in range(1 << len(inputs)):
        values = {name: vector >> i & 1 for i, name in enumerate(inputs)}
        for stage, names, table in own:
            for name in names:
                if name not in values:
                    raise TruthError(f"{source}: stage {stage.output} reads {name} before a stage drives it")
            index = sum(values[name] << i for i, name in enumerate(names))
            values[stage.output] = table >> index & 1
            tables[stage.output] |= values[stage.output] << vector
    return inputs, tables


# -----------------------------------------------------------------------------
# Switch-level evaluator
# -----------------------------------------------------------------------------

def read_cell(path, cell, inputs, outputs):
    """The extracted subckt, with every primary input and supply a pin and every pin accounted for."""
    path = Path(path)
    try:
        circuit = read_netlist(path, cell)
    except SwitchLevelError as error:
        raise TruthError(str(error)) from None

    pins = {pin.lower() for pin in circuit.pins}
    for name in SUPPLIES + tuple(inputs):
        if name.lower() not in pins:
            raise TruthError(f"{path}: {name} is not a pin of {circuit.name} (pins: {' '.join(circuit.pins)})")
    known = {name.lower() for name in SUPPLIES + tuple(inputs) + tuple(outputs)}
    for pin in circuit.pins:
        if pin.lower() not in known:
            raise TruthError(f"{path}: pin {pin} of {circuit.name} is neither a primary input nor a stage output")
    for name in outputs:
        if name.lower() not in circuit.spelling:
            raise TruthError(f"{path}: stage output {name} is not a net of {circuit.name}")
    return circuit


def switch_values(circuit, inputs, node, table, source):
    """Per vector, the evaluator's value of node: 0, 1 or the fault that leaves it undriven."""
    try:
        result = evaluate_node(circuit, inputs, node, table, SUPPLIES)
    except SwitchLevelError as error:
        raise TruthError(f"{source}: {error}") from None
    faults = {(miss.vector, miss.net.lower()): miss.fault for miss in result.misses}
    values = []
    for vector in range(1 << len(inputs)):
        if result.driven >> vector & 1:
            values.append(str(result.found >> vector & 1))
        else:
            values.append(faults[vector_name(inputs, vector), node.lower()])
    return tuple(values)


# -----------------------------------------------------------------------------
# ngspice DC
# -----------------------------------------------------------------------------

def level(volts, vdd=VDD):
    if not math.isfinite(volts):
        raise TruthError(f"node voltage {volts} is not a number")
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return UNDECIDED


def kit_paths():
    return model_library(TruthError), ngspice_init_dir(TruthError)


def probe(circuit, node):
    """The ngspice name of a net: the testbench net for a pin, the instance's own net otherwise."""
    key = node.lower()
    if key in {pin.lower() for pin in circuit.pins}:
        return key
    return f"{INSTANCE}.{key}"


def write_deck(path, circuit, netlist, inputs, nodes, models):
    vectors = 1 << len(inputs)
    probes = [name.lower() for name in inputs] + [probe(circuit, node) for node in nodes]
    lines = [
        f"* {circuit.name} truth table, DC operating point at each of {vectors} input vectors",
        "",
        "* models",
        f".lib {models} {CORNER}",
        f".temp {TEMPERATURE}",
        "",
        "* device under test",
        f'.include "{Path(netlist).resolve()}"',
        f"{INSTANCE} {' '.join(pin.lower() for pin in circuit.pins)} {circuit.name}",
        "",
        "* sources",
        f"vhigh {SUPPLIES[0].lower()} 0 {VDD}",
        f"vlow  {SUPPLIES[1].lower()} 0 0",
    ]
    lines += [f"vin_{name.lower()} {name.lower()} 0 0" for name in inputs]
    lines += ["", "* analysis", ".control", "set num_threads=1"]
    for vector in range(vectors):
        lines.append(f"echo truth-vector {vector}")
        lines += [f"alter vin_{name.lower()} dc = {VDD if vector >> i & 1 else 0}" for i, name in enumerate(inputs)]
        lines += ["op", "print " + " ".join(f"v({name})" for name in probes)]
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return probes


def run_ngspice(deck, ngspice="ngspice"):
    """ngspice in batch mode in the deck's folder, with the kit's start-up file and one thread."""
    kit_paths()
    deck = Path(deck)
    stdout, stderr = batch(deck, ngspice, TIMEOUT, TruthError)
    reported = failures(stdout, stderr)
    if reported:
        raise TruthError(f"{deck}: ngspice failed ({reported[0]}); see {deck.parent / 'ngspice.log'}")
    return stdout


def parse_values(text, probes, vectors, source):
    """Voltage of every probe at every vector, checked for completeness."""
    found = [dict() for _ in range(vectors)]
    vector = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            vector = int(marker.group(1))
            if vector >= vectors:
                raise TruthError(f"{source} line {number}: vector {vector} out of range")
            continue
        value = VALUE.match(line)
        if not value:
            continue
        if vector is None:
            raise TruthError(f"{source} line {number}: value before the first vector")
        name, text_value = value.group(1).lower(), value.group(2)
        try:
            volts = float(text_value)
        except ValueError:
            raise TruthError(f"{source} line {number}: '{text_value}' is not a voltage") from None
        if not math.isfinite(volts):
            raise TruthError(f"{source} line {number}: '{text_value}' is not a voltage")
        found[vector][name] = volts

    for vector, volts in enumerate(found):
        for name in probes:
            if name not in volts:
                raise TruthError(f"{source}: no value of v({name}) at vector {vector}")
    return found


def check_inputs(found, inputs, source):
    """The printed inputs must match the vector, which catches a stale operating point."""
    for vector, volts in enumerate(found):
        for i, name in enumerate(inputs):
            applied = VDD if vector >> i & 1 else 0.0
            if abs(volts[name.lower()] - applied) > INPUT_SLACK:
                raise TruthError(f"{source}: v({name.lower()}) is {volts[name.lower()]:.4g} V at vector "
                                 f"{vector}, where {applied:.2f} V was applied")


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class StageResult:
    cell: str
    stage: str
    inputs: tuple
    table: int           # generator, bit k for vector k
    evaluator: tuple     # per vector: "0", "1" or a fault
    ngspice: tuple       # per vector: "0", "1" or "undecided"
    volts: tuple

    @property
    def vectors(self):
        return 1 << len(self.inputs)

    def generator(self, vector):
        return str(self.table >> vector & 1)

    @property
    def evaluator_agrees(self):
        return all(self.evaluator[k] == self.generator(k) for k in range(self.vectors))

    @property
    def ngspice_agrees(self):
        return all(self.ngspice[k] == self.generator(k) for k in range(self.vectors))

    @property
    def misses(self):
        return [vector for vector in range(self.vectors)
                if self.evaluator[vector] != self.generator(vector) or self.ngspice[vector] != self.generator(vector)]


def check_cell(cell, stages, netlist, folder, ngspice="ngspice", source="<stages>"):
    inputs, tables = compose(stages, source)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TruthError(f"{netlist}: extracted netlist does not exist")
    outputs = [stage.output for stage in stages]
    circuit = read_cell(netlist, cell, inputs, outputs)

    # Switch level
    evaluated = {name: switch_values(circuit, inputs, name, tables[name], netlist) for name in outputs}

    # DC operating points
    models, _ = kit_paths()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ngspice.log", "ngspice.err"):
        (folder / stale).unlink(missing_ok=True)
    deck = folder / "truth.sp"
    probes = write_deck(deck, circuit, netlist, inputs, outputs, models)
    text = run_ngspice(deck, ngspice)
    found = parse_values(text, probes, 1 << len(inputs), folder / "ngspice.log")
    check_inputs(found, inputs, folder / "ngspice.log")

    results = []
    for name in outputs:
        key = probe(circuit, name)
        volts = tuple(found[vector][key] for vector in range(1 << len(inputs)))
        results.append(StageResult(cell, name, inputs, tables[name], evaluated[name],
                                   tuple(level(value) for value in volts), volts))
    return results


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

HEADER = ("cell", "stage", "inputs", "vectors", "generator table", "evaluator agrees", "ngspice agrees", "misses")


def _yes(flag):
    return "yes" if flag else "no"


def rows(results):
    return [(result.cell, result.stage, " ".join(result.inputs), str(result.vectors),
             f"0x{result.table:0{max(1, result.vectors // 4)}x}", _yes(result.evaluator_agrees),
             _yes(result.ngspice_agrees), str(len(result.misses))) for result in results]


def write_summary(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows(results))


def table_text(results):
    lines = [HEADER] + rows(results)
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    return "\n".join("  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines)


def misses_text(results):
    lines = []
    for result in results:
        for vector in result.misses:
            lines.append(f"  {result.cell}  {result.stage}  {vector_name(result.inputs, vector)}  "
                         f"generator {result.generator(vector)}  evaluator {result.evaluator[vector]}  "
                         f"ngspice {result.ngspice[vector]} ({result.volts[vector]:.3f} V)")
    return "misses:\n" + "\n".join(lines) if lines else "misses: none"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(cells, cells_dir, netlists, out, ngspice="ngspice"):
    out = Path(out)
    (out / "summary.csv").unlink(missing_ok=True)
    results = []
    for cell in cells:
        source = Path(cells_dir) / cell / "layout.py"
        stages = load_stages(cells_dir, cell)
        results += check_cell(cell, stages, Path(netlists) / f"{cell}.spice", out / cell, ngspice, source)
    write_summary(out / "summary.csv", results)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerkfree.truth")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/truth"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        results = run(args.cells, args.cells_dir, args.netlists, args.out, args.ngspice)
    except TruthError as error:
        log.error("error: %s", error)
        return 1
    print(table_text(results))
    print()
    print(misses_text(results))
    print(f"Wrote {args.out / 'summary.csv'} ({len(results)} stages)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
