# -----------------------------------------------------------------------------
# verilog.py    Verilog models of the cells from their Liberty
# -----------------------------------------------------------------------------

import argparse
import logging
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty_read
from .functions import NAME, FunctionError, parse

TRANSITION = 0.0966                                 # ns, input_net_transition index
LOAD       = 0.0085                                 # pF, total_output_net_capacitance index
TOLERANCE  = 1e-9
ENTRY      = f"cell_rise and cell_fall at {TRANSITION} ns input transition and {LOAD} pF load"

AXES       = {"input_net_transition": TRANSITION, "total_output_net_capacitance": LOAD}
ARROWS     = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
OPERATORS  = {"and": "&", "or": "|", "xor": "^"}
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

log = logging.getLogger("jerkfree.views.verilog")


class VerilogError(Exception):
    pass


@dataclass
class Arc:
    related: str
    output: str
    arrow: str
    condition: str                                  # Verilog expression, empty if unconditional
    rise: float                                     # ns
    fall: float
    line: int                                       # of the timing group
    default: bool = False                           # written as ifnone beside conditional arcs


@dataclass
class Module:
    name: str
    outputs: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    assigns: dict = field(default_factory=dict)     # output: Verilog expression
    arcs: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Function translation
# -----------------------------------------------------------------------------

def expression(tree, inputs, top=True):
    """Verilog text of a function tree.

    Every nested operation is put in parentheses, because Liberty ranks ^ above & while
    Verilog ranks it below.
    """
    kind, value = tree
    if kind == "pin":
        return inputs[value]
    if kind == "constant":
        return f"1'b{value}"
    if kind == "not":
        operand = expression(value, inputs, top=False)
        return f"~({operand})" if value[0] == "not" else f"~{operand}"
    text = f" {OPERATORS[kind]} ".join(expression(item, inputs, top=False) for item in value)
    return text if top else f"({text})"


def translate(text, inputs):
    return expression(parse(text, inputs), tuple(inputs))


# -----------------------------------------------------------------------------
# Reading the Liberty
# -----------------------------------------------------------------------------

class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.library = liberty_read.read(self.path, VerilogError)
        if self.library.kind != "library" or len(self.library.args) != 1:
            self.fail(self.library, "the top group is not library (name)")
        self.templates = {group.args[0]: group for group in self.library.children("lu_table_template")
                          if group.args}
        self.units()

    def fail(self, item, reason):
        raise VerilogError(f"{self.path}:{item.line}: {reason}")

    def simple(self, group, name):
        attribute = group.attribute(name)
        if attribute is not None and not isinstance(attribute.value, str):
            self.fail(attribute, f"{name} must be a simple attribute ({name} : value ;)")
        return attribute

    def units(self):
        time = self.simple(self.library, "time_unit")
        if time is None:
            self.fail(self.library, "library has no time_unit, and delays are written in ns")
        if time.value.replace(" ", "") != "1ns":
            self.fail(time, f"time_unit is {time.value}, and only 1ns is written")
        load = self.library.attribute("capacitive_load_unit")
        if load is None:
            self.fail(self.library, "library has no capacitive_load_unit, and the load entry is in pF")
        if isinstance(load.value, str) or len(load.value) != 2 or load.value[1].lower() != "pf" \
                or self.number(load.value[0], load) != 1:
            self.fail(load, f"capacitive_load_unit is ({', '.join(load.value)}), expected (1, pf)")

    def number(self, text, item):
        try:
            return float(text)
        except ValueError:
            self.fail(item, f"{text.strip()!r} is not a number")

    def numbers(self, item):
        if isinstance(item.value, str):
            self.fail(item, f"{item.name} must be a complex attribute")
        return [[self.number(word, item) for word in text.split(",")] for text in item.value]

    def cells(self):
        return [self.cell(group) for group in self.library.children("cell")]

    def cell(self, group):
        if len(group.args) != 1 or not NAME.fullmatch(group.args[0]):
            self.fail(group, f"cell ({', '.join(group.args)}) needs exactly one name that Verilog accepts")
        module = Module(group.args[0])
        for child in group.groups:
            if child.kind in SEQUENTIAL:
                self.fail(child, f"cell {module.name} is sequential ({child.kind} group), and only "
                                 f"combinational cells are written")
            if child.kind in ("bus", "bundle"):
                self.fail(child, f"cell {module.name} has a {child.kind} group, which is not read")

        # ports in Liberty order
        pins = []
        for pin in group.children("pin"):
            direction = self.simple(pin, "direction")
            if direction is None:
                self.fail(pin, f"cell {module.name} pin {', '.join(pin.args)} has no direction")
            if direction.value not in ("input", "output"):
                self.fail(direction, f"cell {module.name} pin {', '.join(pin.args)} has direction "
                                     f"{direction.value}, and only input and output are written")
            for name in pin.args:
                if not NAME.fullmatch(name):
                    self.fail(pin, f"cell {module.name} pin {name} is not a name that Verilog accepts")
                if name in module.inputs + module.outputs:
                    self.fail(pin, f"cell {module.name} declares pin {name} twice")
                (module.outputs if direction.value == "output" else module.inputs).append(name)
                pins.append((name, pin))

        for name, pin in pins:
            if name in module.outputs:
                self.output(module, name, pin)
            elif pin.children("timing"):
                self.fail(pin.children("timing")[0], f"cell {module.name} input {name} has a timing "
                                                     f"group, which only sequential cells use")
        self.defaults(module)
        return module

    def function(self, module, text, item, what):
        try:
            return translate(text, module.inputs)
        except FunctionError as error:
            self.fail(item, f"{what}: {error}")

    def output(self, module, name, pin):
        where = f"cell {module.name} output {name}"
        for attribute in ("three_state", "state_function", "internal_node"):
            if pin.attribute(attribute) is not None:
                self.fail(pin.attribute(attribute), f"{where} has {attribute}, which is not written")
        function = self.simple(pin, "function")
        if function is None:
            self.fail(pin, f"{where} has no function")
        module.assigns[name] = self.function(module, function.value, function, f"{where} function")
        for timing in pin.children("timing"):
            module.arcs.append(self.arc(module, name, timing))

    def arc(self, module, output, timing):
        where = f"cell {module.name} output {output} timing group"
        kind = self.simple(timing, "timing_type")
        if kind is not None and kind.value != "combinational":
            self.fail(kind, f"{where} has timing_type {kind.value}, and only combinational arcs are written")
        related = self.simple(timing, "related_pin")
        if related is None or len(related.value.split()) != 1:
            self.fail(related or timing, f"{where} needs a related_pin of exactly one pin")
        pin = related.value.strip()
        if pin not in module.inputs:
            self.fail(related, f"{where} has related_pin {pin}, which is no input of the cell")
        sense = self.simple(timing, "timing_sense")
        if sense is None or sense.value not in ARROWS:
            self.fail(sense or timing, f"{where} (related_pin {pin}) needs a timing_sense of "
                                       f"{', '.join(ARROWS)}")
        when = self.simple(timing, "when")
        condition = self.function(module, when.value, when, f"{where} when") if when else ""

        delays = []
        for table in ("cell_rise", "cell_fall"):
            found = timing.children(table)
            if len(found) != 1:
                self.fail(timing, f"{where} (related_pin {pin}) has {len(found)} {table} tables, "
                                  f"expected exactly one")
            delays.append(self.entry(found[0], f"{where} (related_pin {pin}) {table}"))
        return Arc(pin, output, ARROWS[sense.value], condition, *delays, timing.line)

    def entry(self, table, where):
        """The table value at TRANSITION and LOAD."""
        if len(table.args) != 1 or table.args[0] not in self.templates:
            self.fail(table, f"{where} names no lu_table_template of the library")
        template = self.templates[table.args[0]]
        variables = []
        for number in (1, 2):
            variable = self.simple(template, f"variable_{number}")
            if variable is None or variable.value not in AXES:
                self.fail(variable or template, f"template {template.args[0]} of {where} must index "
                                                f"{' and '.join(AXES)}")
            variables.append(variable.value)
        if len(set(variables)) != 2:
            self.fail(template, f"template {template.args[0]} of {where} indexes {variables[0]} twice")

        indices = []
        for number, variable in zip((1, 2), variables):
            index = table.attribute(f"index_{number}") or template.attribute(f"index_{number}")
            if index is None:
                self.fail(table, f"{where} has no index_{number}")
            values = self.numbers(index)
            if len(values) != 1:
                self.fail(index, f"{where} index_{number} must be one quoted list")
            indices.append(values[0])

        values = table.attribute("values")
        if values is None:
            self.fail(table, f"{where} has no values")
        rows = self.numbers(values)
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            shape = " ".join(str(len(row)) for row in rows)
            self.fail(values, f"{where} has rows of {shape} values, expected {len(indices[0])} rows "
                              f"of {len(indices[1])} to match index_1 and index_2")

        place = []
        for variable, index in zip(variables, indices):
            hits = [number for number, value in enumerate(index) if abs(value - AXES[variable]) <= TOLERANCE]
            if not hits:
                self.fail(table, f"{where} has no {variable} index entry {AXES[variable]}")
            place.append(hits[0])
        return rows[place[0]][place[1]]

    def defaults(self, module):
        paths = {}
        for arc in module.arcs:
            key = (arc.related, arc.output, arc.condition)
            if key in paths:
                condition = f" when {arc.condition}" if arc.condition else ""
                self.fail(arc, f"cell {module.name} has a second timing group from {arc.related} to "
                               f"{arc.output}{condition}, the first at line {paths[key].line}")
            paths[key] = arc
        for arc in module.arcs:
            if not arc.condition:
                arc.default = any(other.condition and (other.related, other.output) == (arc.related, arc.output)
                                  for other in module.arcs)


# -----------------------------------------------------------------------------
# Writing the models
# -----------------------------------------------------------------------------

def format_module(module):
    ports = module.outputs + module.inputs
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {module.name} ({', '.join(ports)});"]
    if module.outputs:
        lines.append(f"  output {', '.join(module.outputs)};")
    if module.inputs:
        lines.append(f"  input  {', '.join(module.inputs)};")
    if module.assigns:
        lines.append("")
        width = max(len(name) for name in module.assigns)
        lines += [f"  assign {name:<{width}} = {text};" for name, text in module.assigns.items()]
    if module.arcs:
        lines += ["", "  specify"]
        for arc in module.arcs:
            prefix = "ifnone " if arc.default else f"if ({arc.condition}) " if arc.condition else ""
            lines.append(f"    {prefix}({arc.related} {arc.arrow} {arc.output}) = ({arc.rise!r}, {arc.fall!r});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def format_file(modules, source, corner, name):
    rule = "// " + "-" * 77
    banner = [
        rule,
        f"// {name}    Generated by jerkfree.views.verilog",
        rule,
        "// This file is generated and must not be edited by hand.",
        f"// Liberty   {source}",
        f"// Corner    {corner}",
        f"// Delays    {ENTRY}",
    ]
    return "\n".join(banner) + "\n\n" + "\n".join(format_module(module) for module in modules)


def read_modules(lib):
    reader = _Reader(lib)
    return reader.library.args[0], reader.cells()


def write_verilog(lib, out):
    corner, modules = read_modules(lib)
    if not modules:
        raise VerilogError(f"{lib}: library {corner} holds no cell")
    out = Path(out)
    text = format_file(modules, lib, corner, out.name)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as reason:
        raise VerilogError(f"{out}: cannot be written ({reason.strerror})") from None
    return modules


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.views.verilog")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        modules = write_verilog(args.lib, args.out)
    except VerilogError as error:
        log.error("error: %s", error)
        return 1
    log.info("%s  %d modules", args.out, len(modules))
    return 0


if __name__ == "__main__":
    sys.exit(main())
