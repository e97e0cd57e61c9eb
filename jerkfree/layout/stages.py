# -----------------------------------------------------------------------------
# stages.py    Static, gated and pass stages of a cell
# -----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..networks import Device, NetworkError, generate, parse
from ..networks.expression import GENERATED, NAME, RESERVED, full_mask
from ..networks.network import OUTPUT, SUPPLIES
from ..networks.spice import RULE, device_lines
from .generator import LayoutError

# A later stage may read the cell pin Y, but the generator keeps Y for the output of the network it
# builds, so Y goes in under this name and comes back out as Y.
READ_Y = "Yread"


def _declared_at():
    """File and line of the layout source line that declares a stage."""
    frame = sys._getframe(1)
    while frame and (frame.f_code.co_filename == __file__ or frame.f_code.co_filename == "<string>"):
        frame = frame.f_back
    if not frame:
        return "unknown place"
    path = Path(frame.f_code.co_filename)
    if path.is_absolute() and Path.cwd() in path.parents:
        path = path.relative_to(Path.cwd())
    return f"{path} line {frame.f_lineno}"


def _check_net(where, role, name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LayoutError(f"{where}: {role} {name!r} is not a net name")
    if name.lower() in RESERVED - {OUTPUT.lower()}:
        raise LayoutError(f"{where}: {role} {name} is a supply")
    if GENERATED.fullmatch(name):
        raise LayoutError(f"{where}: {role} {name} has the form of a net that the generator names")


def _check_width(where, role, width):
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0.15 <= width <= 10:
        raise LayoutError(f"{where}: {role} width {width!r} is not a width in um")


@dataclass(frozen=True)
class _Declared:
    """A stage that remembers the layout source line that declared it."""
    where: str = field(default="", compare=False, repr=False, kw_only=True)

    def __post_init__(self):
        if not self.where:
            object.__setattr__(self, "where", _declared_at())


@dataclass(frozen=True)
class Stage(_Declared):
    """One static CMOS stage: output is low while the pull-down expression is true."""
    output: str
    pulldown: str           # the study's syntax: !a*b+c
    method: str = "FAC"
    nmos: float = 0.74      # um
    pmos: float = 1.12

    def check(self):
        """Refuses a garbled declaration, naming the line that made it."""
        _check_net(self.where, "output", self.output)
        if not isinstance(self.pulldown, str) or not self.pulldown.strip():
            raise LayoutError(f"{self.where}: stage {self.output} has no pull-down expression")
        _check_width(self.where, "nMOS", self.nmos)
        _check_width(self.where, "pMOS", self.pmos)
        try:
            parse(self._text())
        except NetworkError as error:
            raise LayoutError(f"{self.where}: stage {self.output}: {error}") from None

    def _text(self):
        return re.sub(r"(?<![A-Za-z0-9])Y(?![A-Za-z0-9])", READ_Y, self.pulldown)

    def network(self):
        expression = parse(self._text())
        network = generate(expression, self.method, self.output, (self.nmos, self.pmos))
        return expression, network

    @property
    def inputs(self):
        return tuple(OUTPUT if name == READ_Y else name for name in parse(self._text()).inputs)

    def table(self):
        """Truth table of the stage output over its own inputs (bit k is the output at vector k)."""
        expression = parse(self._text())
        return full_mask(expression.width) & ~expression.table


@dataclass(frozen=True)
class Gated(Stage):
    """A static stage with one more device in series on each side, next to the output: the nMOS
    gated by enable, the pMOS by enable_bar. It drives only while enable is high and enable_bar low."""
    enable: str = None
    enable_bar: str = None

    def check(self):
        super().check()
        _check_net(self.where, "enable", self.enable)
        _check_net(self.where, "enable_bar", self.enable_bar)
        for name in (self.enable, self.enable_bar):
            if name == self.output:
                raise LayoutError(f"{self.where}: stage {self.output} is enabled by its own output")


@dataclass(frozen=True)
class Pass(_Declared):
    """An nMOS and a pMOS in parallel between two nets, gated by a clock pair: the nets are
    joined while enable is high and enable_bar low."""
    first: str
    second: str
    enable: str
    enable_bar: str
    nmos: float = 0.74
    pmos: float = 1.12

    def check(self):
        """Refuses a garbled declaration, naming the line that made it."""
        for role in ("first", "second", "enable", "enable_bar"):
            _check_net(self.where, role, getattr(self, role))
        if self.first == self.second:
            raise LayoutError(f"{self.where}: pass stage joins {self.first} to itself")
        for name in (self.enable, self.enable_bar):
            if name in (self.first, self.second):
                raise LayoutError(f"{self.where}: pass stage {self.first}-{self.second} is gated by one of its ends")
        _check_width(self.where, "nMOS", self.nmos)
        _check_width(self.where, "pMOS", self.pmos)

    @property
    def output(self):
        return self.second

    @property
    def inputs(self):
        return (self.first, self.enable, self.enable_bar)


def _renamed(device, names):
    rename = lambda net: names.get(net, net)
    return Device(device.kind, rename(device.gate), rename(device.drain), rename(device.source), device.width)


def _gated(network, stage):
    """The static network with the enable devices put between it and the output."""
    inner = {"nmos": "pd_0", "pmos": "pu_0"}
    devices = []
    for device in network.pulldown + network.pullup:
        node = inner[device.kind]
        devices.append(Device(device.kind, device.gate, node if device.drain == OUTPUT else device.drain,
                              node if device.source == OUTPUT else device.source, device.width))
    devices.append(Device("nmos", stage.enable, OUTPUT, inner["nmos"], stage.nmos))
    devices.append(Device("pmos", stage.enable_bar, OUTPUT, inner["pmos"], stage.pmos))
    return devices


def cell_devices(stages):
    """Every device of a cell, stage by stage, with one input inverter per complemented net."""
    return [device for group in stage_devices(stages) for device in group]


def stage_devices(stages):
    """Devices of each stage, and of each input inverter, as separate groups."""
    outputs = [stage.output for stage in stages if not isinstance(stage, Pass)]
    if len(set(outputs)) != len(outputs):
        raise LayoutError(f"two stages drive the same net: {', '.join(outputs)}")
    for name in outputs:
        if name in SUPPLIES:
            raise LayoutError(f"a stage cannot drive the supply {name}")

    groups, inverted = [], {}
    for stage in stages:
        stage.check()
        if isinstance(stage, Pass):
            groups.append([Device("nmos", stage.enable, stage.first, stage.second, stage.nmos),
                           Device("pmos", stage.enable_bar, stage.first, stage.second, stage.pmos)])
            continue
        try:
            expression, network = stage.network()
        except NetworkError as error:
            raise LayoutError(f"{stage.where}: stage {stage.output}: {error}") from None
        devices = _gated(network, stage) if isinstance(stage, Gated) else network.pulldown + network.pullup
        names = {OUTPUT: stage.output, READ_Y: OUTPUT, network.complement_net(READ_Y): network.complement_net(OUTPUT)}
        for device in devices:
            for net in device.nets:
                if net not in names and net not in SUPPLIES and net != OUTPUT:
                    names[net] = f"{stage.output}_{net}"
        for name in network.inverted:
            name = OUTPUT if name == READ_Y else name
            names.setdefault(network.complement_net(name), network.complement_net(name))
            inverted.setdefault(name, (stage.nmos, stage.pmos))
        groups.append([_renamed(device, names) for device in devices])

    for name, (nmos, pmos) in inverted.items():
        out = f"{name}_n"
        if out in outputs:
            raise LayoutError(f"stage {out} clashes with the complement of {name}")
        groups.append([Device("nmos", name, out, "VSS", nmos), Device("pmos", name, out, "VDD", pmos)])
    return groups


def cell_inputs(stages):
    """Nets that the stages read and none drives, in order of first use."""
    outputs = {stage.output for stage in stages}
    inputs = []
    for stage in stages:
        for name in stage.inputs:
            if name not in outputs and name not in inputs:
                inputs.append(name)
    return inputs


# -----------------------------------------------------------------------------
# SPICE of one stage, for the switch-level evaluator
# -----------------------------------------------------------------------------

def stage_pins(stage):
    """Pins of a stage alone: what it reads, what it drives, and the supplies."""
    if isinstance(stage, Pass):
        reads = [stage.first, stage.second, stage.enable, stage.enable_bar]
    else:
        reads = list(stage.inputs)
        if isinstance(stage, Gated):
            reads += [stage.enable, stage.enable_bar]
        reads.append(stage.output)
    pins = []
    for name in reads + list(SUPPLIES):
        if name not in pins:
            pins.append(name)
    return pins


def stage_subckt(stage, name=None, library="jerkfree"):
    """One stage and its input inverters as a subckt in the kit's CDL style."""
    name = name or (f"pass_{stage.first}_{stage.second}" if isinstance(stage, Pass) else f"stage_{stage.output}")
    devices = [device for group in stage_devices([stage]) for device in group]
    pins = stage_pins(stage)
    kinds = {"VDD": "B", "VSS": "B", stage.output: "O"}
    if isinstance(stage, Pass):
        kinds.update({stage.first: "B", stage.second: "B"})
    info = " ".join(f"{pin}:{kinds.get(pin, 'I')}" for pin in pins)
    lines = [RULE, f"* Library Name: {library}", f"* Cell Name:    {name}", "* View Name:    schematic",
             f"* Generated by jerkfree.layout.stages from {stage.where}", RULE, "",
             f".SUBCKT {name} {' '.join(pins)}", f"*.PININFO {info}"]
    lines += device_lines(sorted(devices, key=lambda device: device.kind))
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
