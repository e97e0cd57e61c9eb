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
CONSTRAINT = 0.0186                                 # ns, constrained and related pin transition index
TOLERANCE  = 1e-9
ENTRY      = f"cell_rise and cell_fall at {TRANSITION} ns input transition and {LOAD} pF load"
LIMITS     = (f"rise_constraint and fall_constraint at {CONSTRAINT} ns constrained and {CONSTRAINT} ns "
              f"related pin transition")

AXES       = {"input_net_transition": TRANSITION, "total_output_net_capacitance": LOAD}
LIMIT_AXES = {"constrained_pin_transition": CONSTRAINT, "related_pin_transition": CONSTRAINT}
ARROWS     = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
OPERATORS  = {"and": "&", "or": "|", "xor": "^"}
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
FLOP       = ("clocked_on", "next_state", "clear", "preset")
EDGES      = {"rising": "posedge", "falling": "negedge"}
CHECKS     = ("setup", "hold", "recovery", "removal")
NOTIFIER   = "notifier"

log = logging.getLogger("jerkfree.views.verilog")


class VerilogError(Exception):
    pass


@dataclass
class Arc:
    related: str
    output: str
    arrow: str                                      # +=>, -=> or =>, or the polarity of an edge-sensitive path
    condition: str                                  # Verilog expression, empty if unconditional
    rise: float                                     # ns, None if the arc has no such edge
    fall: float
    line: int                                       # of the timing group
    default: bool = False                           # written as ifnone beside conditional arcs
    edge: str = ""                                  # posedge or negedge of an edge-sensitive path
    source: str = ""                                # its data source expression


@dataclass
class Check:
    task: str                                       # $setuphold, $recrem or $width
    events: tuple                                   # reference event first
    limits: tuple                                   # ns


@dataclass
class Flop:
    state: str                                      # IQ
    inverse: str                                    # IQN
    clock: str
    edge: str                                       # posedge or negedge
    data: str                                       # Verilog expression of next_state
    data_pins: tuple                                # inputs of next_state
    reset: str = ""                                 # pin of clear or preset
    reset_edge: str = ""                            # the edge that asserts it
    reset_condition: str = ""                       # Verilog expression, true while asserted
    reset_value: int = 0                            # 0 for clear, 1 for preset


@dataclass
class Module:
    name: str
    outputs: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    assigns: dict = field(default_factory=dict)     # output: Verilog expression
    arcs: list = field(default_factory=list)
    flop: Flop = None
    checks: list = field(default_factory=list)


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

    def cells(self):
        return [self.cell(group) for group in self.library.children("cell")]

    def cell(self, group):
        if len(group.args) != 1 or not NAME.fullmatch(group.args[0]):
            self.fail(group, f"cell ({', '.join(group.args)}) needs exactly one name that Verilog accepts")
        module = Module(group.args[0])
        flops = []
        for child in group.groups:
            if child.kind in SEQUENTIAL and child.kind != "ff":
                self.fail(child, f"cell {module.name} is sequential ({child.kind} group), and only "
                                 f"combinational cells and single flip-flops are written")
            if child.kind in ("bus", "bundle"):
                self.fail(child, f"cell {module.name} has a {child.kind} group, which is not read")
            if child.kind == "ff":
                flops.append(child)
        if len(flops) > 1:
            self.fail(flops[1], f"cell {module.name} has {len(flops)} ff groups, and only one is written")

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

        if flops:
            module.flop = self.flop(module, flops[0])
            self.flop_pins(module, pins)
            self.defaults(module)
            return module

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
        self.plain_output(pin, where)
        function = self.simple(pin, "function")
        if function is None:
            self.fail(pin, f"{where} has no function")
        module.assigns[name] = self.function(module, function.value, function, f"{where} function")
        for timing in pin.children("timing"):
            module.arcs.append(self.arc(module, name, timing))

    def plain_output(self, pin, where):
        for attribute in ("three_state", "state_function", "internal_node"):
            if pin.attribute(attribute) is not None:
                self.fail(pin.attribute(attribute), f"{where} has {attribute}, which is not written")

    def related(self, module, timing, where):
        related = self.simple(timing, "related_pin")
        if related is None or len(related.value.split()) != 1:
            self.fail(related or timing, f"{where} needs a related_pin of exactly one pin")
        pin = related.value.strip()
        if pin not in module.inputs:
            self.fail(related, f"{where} has related_pin {pin}, which is no input of the cell")
        return pin, related

    def arc(self, module, output, timing):
        where = f"cell {module.name} output {output} timing group"
        kind = self.simple(timing, "timing_type")
        if kind is not None and kind.value != "combinational":
            self.fail(kind, f"{where} has timing_type {kind.value}, and only combinational arcs are written")
        pin, _ = self.related(module, timing, where)
        sense = self.simple(timing, "timing_sense")
        if sense is None or sense.value not in ARROWS:
            self.fail(sense or timing, f"{where} (related_pin {pin}) needs a timing_sense of "
                                       f"{', '.join(ARROWS)}")
        when = self.simple(timing, "when")
        condition = self.function(module, when.value, when, f"{where} when") if when else ""
        where = f"{where} (related_pin {pin})"
        rise, fall = (self.delay(timing, table, where) for table in ("cell_rise", "cell_fall"))
        return Arc(pin, output, ARROWS[sense.value], condition, rise, fall, timing.line)

    def delay(self, timing, table, where):
        found = timing.children(table)
        if len(found) != 1:
            self.fail(timing, f"{where} has {len(found)} {table} tables, expected exactly one")
        return self.entry(found[0], f"{where} {table}", AXES, (2,), " and ".join(AXES))

    def entry(self, group, where, axes, dimensions, wanted):
        """The table value at the index entries that `axes` gives for the template's variables."""
        table = liberty_read.table(group, self.templates, where, self.fail)
        template = self.templates[group.args[0]]
        if len(table.variables) not in dimensions or any(variable not in axes for variable in table.variables):
            self.fail(template, f"template {template.args[0]} of {where} must index {wanted}")
        if len(set(table.variables)) != len(table.variables):
            self.fail(template, f"template {template.args[0]} of {where} indexes {table.variables[0]} twice")

        place = []
        for variable, index in zip(table.variables, table.indices):
            hits = [number for number, value in enumerate(index) if abs(value - axes[variable]) <= TOLERANCE]
            if not hits:
                self.fail(group, f"{where} has no {variable} index entry {axes[variable]}")
            place.append(hits[0])
        return table.rows[place[0]][place[1]] if len(place) == 2 else table.rows[0][place[0]]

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

    # -------------------------------------------------------------------------
    # Flip-flops
    # -------------------------------------------------------------------------

    def flop(self, module, group):
        where = f"cell {module.name} ff ({', '.join(group.args)})"
        if len(group.args) != 2 or len(set(group.args)) != 2 or not all(map(NAME.fullmatch, group.args)) \
                or NOTIFIER in group.args:
            self.fail(group, f"{where} must name two different states that Verilog accepts, other than {NOTIFIER}")
        for name in (*group.args, NOTIFIER):
            if name in module.inputs + module.outputs:
                self.fail(group, f"{where}: pin {name} has the name of a state or of the notifier")
        attributes = liberty_read.simple_attributes(group, FLOP, where, self.fail)
        for name in ("clocked_on", "next_state"):
            if name not in attributes:
                self.fail(group, f"{where} has no {name}")
        if "clear" in attributes and "preset" in attributes:
            self.fail(attributes["preset"], f"{where} has both clear and preset, and only one of them is written")

        clock, edge = self.single(module, attributes["clocked_on"], where)
        tree = self.tree(module, attributes["next_state"], where)
        data = expression(tree, tuple(module.inputs))
        data_pins = tuple(module.inputs[index] for index in sorted(pins_of(tree)))
        flop = Flop(group.args[0], group.args[1], clock, edge, data, data_pins)
        for value, name in enumerate(("clear", "preset")):
            if name in attributes:
                flop.reset, flop.reset_edge = self.single(module, attributes[name], where)
                flop.reset_condition = self.function(module, attributes[name].value, attributes[name],
                                                     f"{where} {name}")
                flop.reset_value = value
        if flop.reset == clock:
            self.fail(group, f"{where} clocks on and resets by the same pin {clock}")
        return flop

    def tree(self, module, attribute, where):
        try:
            return parse(attribute.value, module.inputs)
        except FunctionError as error:
            self.fail(attribute, f"{where} {attribute.name}: {error}")

    def single(self, module, attribute, where):
        """(pin, edge that makes the attribute true) of an attribute that is one pin or its negation."""
        tree = self.tree(module, attribute, where)
        if tree[0] == "pin":
            return module.inputs[tree[1]], "posedge"
        if tree[0] == "not" and tree[1][0] == "pin":
            return module.inputs[tree[1][1]], "negedge"
        self.fail(attribute, f"{where} {attribute.name} \"{attribute.value}\" must be one input pin or its negation")

    def flop_pins(self, module, pins):
        flop = module.flop
        groups = dict(pins)
        limits = {}
        for name, pin in pins:
            if name in module.outputs:
                self.flop_output(module, name, pin)
                continue
            for timing in pin.children("timing"):
                self.constraint(module, name, timing, limits)

        # setup and hold, recovery and removal
        edge = {"posedge": "rising", "negedge": "falling"}[flop.edge]
        for name in module.inputs:
            stated = {kind: limits.get((name, kind)) for kind in CHECKS}
            if name in flop.data_pins or stated["setup"] or stated["hold"]:
                for kind in ("setup", "hold"):
                    if stated[kind] is None:
                        self.fail(groups[name], f"cell {module.name} input {name} has no {kind}_{edge} "
                                                f"timing group")
                for table, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    module.checks.append(Check("$setuphold", (f"{flop.edge} {flop.clock}", f"{data_edge} {name}"),
                                               (stated["setup"][table], stated["hold"][table])))
        if flop.reset:
            stated = {kind: limits.get((flop.reset, kind)) for kind in ("recovery", "removal")}
            release = "rise_constraint" if flop.reset_edge == "negedge" else "fall_constraint"
            for kind in stated:
                if stated[kind] is None:
                    self.fail(groups[flop.reset], f"cell {module.name} input {flop.reset} has no {kind}_{edge} "
                                                  f"timing group")
                if stated[kind][release] is None:
                    self.fail(stated[kind]["group"], f"cell {module.name} input {flop.reset} {kind}_{edge} "
                                                     f"timing group has no {release}")
            released = "posedge" if flop.reset_edge == "negedge" else "negedge"
            module.checks.append(Check("$recrem", (f"{released} {flop.reset}", f"{flop.edge} {flop.clock}"),
                                       (stated["recovery"][release], stated["removal"][release])))

        # pulse widths of the clock and of the asserted reset
        needed = [(flop.clock, "rise_constraint"), (flop.clock, "fall_constraint")]
        if flop.reset:
            needed.append((flop.reset, "rise_constraint" if flop.reset_edge == "posedge" else "fall_constraint"))
        for name, table in needed:
            width = limits.get((name, "min_pulse_width"))
            if width is None:
                self.fail(groups[name], f"cell {module.name} input {name} has no min_pulse_width timing group")
            if width[table] is None:
                self.fail(width["group"], f"cell {module.name} input {name} min_pulse_width timing group "
                                          f"has no {table}")
        for name in module.inputs:
            width = limits.get((name, "min_pulse_width"))
            for table, level in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if width and width[table] is not None:
                    module.checks.append(Check("$width", (f"{level} {name}",), (width[table],)))

    def flop_output(self, module, name, pin):
        flop = module.flop
        where = f"cell {module.name} output {name}"
        self.plain_output(pin, where)
        function = self.simple(pin, "function")
        if function is None:
            self.fail(pin, f"{where} has no function")
        state = function.value.strip()
        if state not in (flop.state, flop.inverse):
            self.fail(function, f"{where} has function {function.value}, and a flip-flop output must be "
                                f"{flop.state} or {flop.inverse}")
        module.assigns[name] = state

        inverted = state == flop.inverse
        for timing in pin.children("timing"):
            where = f"cell {module.name} output {name} timing group"
            pin_name, related = self.related(module, timing, where)
            if self.simple(timing, "when") is not None:
                self.fail(timing.attribute("when"), f"{where} has a when, which is not written for a flip-flop")
            sense = self.simple(timing, "timing_sense")
            if sense is not None and sense.value not in ARROWS:
                self.fail(sense, f"{where} has timing_sense {sense.value}, expected one of {', '.join(ARROWS)}")
            kind = self.simple(timing, "timing_type")
            kind = kind.value if kind is not None else "combinational"
            where = f"{where} ({kind} from {pin_name})"

            if kind in ("rising_edge", "falling_edge"):
                if pin_name != flop.clock or EDGES[kind.split("_")[0]] != flop.edge:
                    self.fail(timing, f"{where} does not match clocked_on, whose edge is {flop.edge} {flop.clock}")
                rise, fall = (self.delay(timing, table, where) for table in ("cell_rise", "cell_fall"))
                module.arcs.append(Arc(pin_name, name, "-" if inverted else "+", "", rise, fall, timing.line,
                                       edge=flop.edge, source=flop.data))
            elif kind in ("clear", "preset"):
                if pin_name != flop.reset:
                    self.fail(related, f"{where}: {pin_name} neither clears nor presets the flop")
                level = flop.reset_value ^ inverted
                if kind != ("clear", "preset")[level]:
                    self.fail(timing, f"{where}: {pin_name} sets {name} to {level}, which is a "
                                      f"{('clear', 'preset')[level]} arc")
                polarity = "+" if (level == 0) == (flop.reset_edge == "negedge") else "-"
                if sense is not None and sense.value != {"+": "positive_unate", "-": "negative_unate"}[polarity]:
                    self.fail(sense, f"{where} has timing_sense {sense.value}, and {flop.reset_edge} {pin_name} "
                                     f"makes {name} {('fall', 'rise')[level]}")
                delay = self.delay(timing, ("cell_fall", "cell_rise")[level], where)
                rise, fall = (None, delay) if level == 0 else (delay, None)
                module.arcs.append(Arc(pin_name, name, polarity, "", rise, fall, timing.line,
                                       edge=flop.reset_edge, source=pin_name))
            else:
                self.fail(timing, f"{where}: a flip-flop output is written with rising_edge or falling_edge, "
                                  f"clear and preset arcs only")

    def constraint(self, module, name, timing, limits):
        flop = module.flop
        where = f"cell {module.name} input {name} timing group"
        kind = self.simple(timing, "timing_type")
        if kind is None:
            self.fail(timing, f"{where} has no timing_type")
        if self.simple(timing, "when") is not None:
            self.fail(timing.attribute("when"), f"{where} has a when, which is not written for a flip-flop")
        related = self.simple(timing, "related_pin")
        if kind.value == "min_pulse_width":
            if related is not None and related.value.strip() != name:
                self.fail(related, f"{where} (min_pulse_width) has related_pin {related.value}, expected {name}")
            check = "min_pulse_width"
        else:
            check, _, edge = kind.value.partition("_")
            if check not in CHECKS or edge not in EDGES:
                self.fail(kind, f"{where} has timing_type {kind.value}, which is not written")
            pin_name, related = self.related(module, timing, where)
            if pin_name != flop.clock or EDGES[edge] != flop.edge:
                self.fail(related, f"{where} ({kind.value}) is related to {EDGES[edge]} {pin_name}, and the flop "
                                   f"is clocked on {flop.edge} {flop.clock}")
            if name == flop.clock:
                self.fail(kind, f"{where} constrains the clock {name} against itself")
            if check in ("recovery", "removal") and name != flop.reset:
                self.fail(kind, f"{where} has timing_type {kind.value}, and only the clear or preset pin "
                                f"has recovery and removal")
            if check in ("setup", "hold") and name == flop.reset:
                self.fail(kind, f"{where} has timing_type {kind.value}, and the clear or preset pin "
                                f"has recovery and removal instead")

        if (name, check) in limits:
            self.fail(timing, f"{where} repeats {kind.value}, first at line {limits[name, check]['group'].line}")
        stated = {"group": timing}
        for table in ("rise_constraint", "fall_constraint"):
            found = timing.children(table)
            if len(found) > 1:
                self.fail(found[1], f"{where} ({kind.value}) has {len(found)} {table} tables, expected one")
            stated[table] = self.entry(found[0], f"{where} ({kind.value}) {table}", LIMIT_AXES, (1, 2),
                                       f"{' or '.join(LIMIT_AXES)} or both") if found else None
        if stated["rise_constraint"] is None and stated["fall_constraint"] is None:
            self.fail(timing, f"{where} ({kind.value}) has no rise_constraint or fall_constraint")
        if check in ("setup", "hold"):
            for table in ("rise_constraint", "fall_constraint"):
                if stated[table] is None:
                    self.fail(timing, f"{where} ({kind.value}) has no {table}")
        limits[name, check] = stated


def pins_of(tree):
    kind, value = tree
    if kind == "pin":
        return {value}
    if kind == "constant":
        return set()
    if kind == "not":
        return pins_of(value)
    return set().union(*map(pins_of, value))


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
    if module.flop:
        lines += format_flop(module)
    if module.assigns:
        lines.append("")
        width = max(len(name) for name in module.assigns)
        lines += [f"  assign {name:<{width}} = {text};" for name, text in module.assigns.items()]
    if module.arcs or module.checks:
        lines += ["", "  specify"]
        for arc in module.arcs:
            lines.append(f"    {format_arc(arc)}")
        for check in module.checks:
            limits = [repr(limit) for limit in check.limits] + ["0"] * (check.task == "$width")
            lines.append(f"    {check.task}({', '.join([*check.events, *limits, NOTIFIER])});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def format_arc(arc):
    if not arc.edge:
        prefix = "ifnone " if arc.default else f"if ({arc.condition}) " if arc.condition else ""
        return f"{prefix}({arc.related} {arc.arrow} {arc.output}) = ({arc.rise!r}, {arc.fall!r});"
    delays = [repr(delay) for delay in (arc.rise, arc.fall) if delay is not None]
    delay = delays[0] if len(delays) == 1 else f"({', '.join(delays)})"
    return f"({arc.edge} {arc.related} => ({arc.output} {arc.arrow}: {arc.source})) = {delay};"


def format_flop(module):
    flop = module.flop
    lines = [f"  reg    {flop.state}, {NOTIFIER};"]
    if flop.inverse in module.assigns.values():
        lines.append(f"  wire   {flop.inverse};")
    lines.append("")
    if flop.reset:
        lines += [f"  always @({flop.edge} {flop.clock} or {flop.reset_edge} {flop.reset})",
                  f"    if ({flop.reset_condition}) {flop.state} <= 1'b{flop.reset_value};",
                  f"    else {' ' * (len(flop.reset_condition) + 1)}{flop.state} <= {flop.data};"]
    else:
        lines += [f"  always @({flop.edge} {flop.clock})", f"    {flop.state} <= {flop.data};"]
    lines += ["", f"  always @({NOTIFIER}) {flop.state} <= 1'bx;"]
    if flop.inverse in module.assigns.values():
        lines += ["", f"  assign {flop.inverse} = ~{flop.state};"]
    return lines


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
    if any(module.checks for module in modules):
        banner.append(f"// Limits    {LIMITS}")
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
