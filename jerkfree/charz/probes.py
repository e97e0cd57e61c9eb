# -----------------------------------------------------------------------------
# probes.py    Flip-flop constraint probes and their pass rules
# -----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import failures, run_ngspice
from .corners import SLEW_SHARE, CharzError
from .decks import START, _header
from .run import parse_points
from .search import Probe

LOAD       = 0.001      # pF on Q, the least of the delay index
STEP       = 5e-12      # s, largest time step of a probe; at 20 ps Q's delay jitters by about 1 ps
PUSH_OUT   = 1.1        # clock-to-Q over its reference, the most a passing probe may take
LEVEL      = 0.1        # of VDD, from the rail, for a node at a logic level
CHECK      = 0.8        # of START, when the start state is read
WINDOW     = 3.0        # reference delays after the last edge ends, for Q and the copies to settle
MIN_WINDOW = 0.5        # ns
REFERENCE_MARGIN = 2.0  # ns, data edge ahead of the clock in a reference run
REFERENCE_WINDOW = 4.0  # ns, after the last edge of a reference run
TIMEOUT    = 600        # s, per probe


@dataclass(frozen=True)
class Table:
    """One constraint table of a flop: its Liberty timing type, constrained pin and edge."""
    pin: str
    related: str
    timing_type: str        # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    edge: str               # of the constrained pin; of a pulse's first edge for min_pulse_width

    @property
    def name(self):
        return f"{self.pin}_{self.timing_type}_{self.edge}"

    @property
    def pulse(self):
        return self.timing_type == "min_pulse_width"


def tables(flop):
    clock, data, clear = flop.clock, flop.data, flop.clear
    return [Table(data, clock, "setup_rising", "rise"), Table(data, clock, "setup_rising", "fall"),
            Table(data, clock, "hold_rising", "rise"), Table(data, clock, "hold_rising", "fall"),
            Table(clear, clock, "recovery_rising", "rise"), Table(clear, clock, "removal_rising", "rise"),
            Table(clock, clock, "min_pulse_width", "rise"), Table(clock, clock, "min_pulse_width", "fall"),
            Table(clear, clear, "min_pulse_width", "fall")]


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def ramp(transition):
    """Length of a straight ramp with the given 20 to 80 % transition, both in ns."""
    return transition / SLEW_SHARE


def edge_points(start, end, middle, length, vdd):
    """PWL points of one edge from level `start` to `end`, crossing half swing at `middle` (ns)."""
    return [(middle - length / 2, start * vdd), (middle + length / 2, end * vdd)]


def pulse_points(level, middle_first, width, length, vdd):
    """A pulse away from `level` with half-swing crossings at middle_first and middle_first + width.

    A pulse narrower than its ramps never reaches the other rail: the two ramps meet at their
    crossing, so the half-swing width is kept.
    """
    other = 1 - level
    if width >= length:
        return (edge_points(level, other, middle_first, length, vdd)
                + edge_points(other, level, middle_first + width, length, vdd))
    peak = level + (other - level) * (0.5 + width / (2 * length))
    return [(middle_first - length / 2, level * vdd), (middle_first + width / 2, peak * vdd),
            (middle_first + width + length / 2, level * vdd)]


@dataclass(frozen=True)
class Scenario:
    """Input waveforms of one probe and what it must show."""
    waves: dict             # pin: (level at 0, [(ns, V), ...])
    start: int              # Q and every copy at the start
    clock_high: bool        # the clock is high at the start
    expect: int             # Q and every copy at the end
    trigger: tuple          # (pin, edge) that Q's delay counts from
    judge: str              # "push-out" or "stays-low"
    edge_end: float         # ns, end of the last input edge
    watch_from: float       # ns, start of the window a stays-low probe watches


def scenario(flop, table, value, constrained, related, vdd):
    """Waveforms of a probe at constraint `value` (ns) with the two input transitions (ns)."""
    clock, data, clear = flop.clock, flop.data, flop.clear
    start = START * 1e9
    length, related_length = ramp(constrained), ramp(related)
    levels = {clock: 0, data: 0, clear: 1}

    # pulse widths
    if table.pulse:
        first = start + length / 2
        if table.pin == clock and table.edge == "rise":
            start_q, expect, level, trigger = 0, 1, 0, (clock, "rise")
        elif table.pin == clock:
            start_q, expect, level, trigger = 0, 1, 1, (clock, "rise")
        else:
            start_q, expect, level, trigger = 1, 0, 1, (clear, "fall")
        levels.update({data: 1, table.pin: level})
        waves = {pin: (pin_level, []) for pin, pin_level in levels.items()}
        waves[table.pin] = (level, pulse_points(level, first, value, length, vdd))
        return Scenario(waves, start_q, level == 1 and table.pin == clock, expect, trigger, "push-out",
                        first + max(value, 0) + length / 2, start)

    # constrained edge ahead of the clock (setup, recovery) or after it (hold, removal)
    ahead = table.timing_type in ("setup_rising", "recovery_rising")
    offset = -value if ahead else value
    clock_middle = max(start + related_length / 2, start + length / 2 - offset)
    pin_middle = clock_middle + offset
    rising = table.edge == "rise"

    if table.pin == data:
        captured = int(rising) if ahead else int(not rising)
        start_q, expect, judge = 1 - captured, captured, "push-out"
        levels[data] = int(not rising)
    elif table.timing_type == "recovery_rising":
        start_q, expect, judge = 0, 1, "push-out"
        levels.update({data: 1, clear: 0})
    else:
        start_q, expect, judge = 0, 0, "stays-low"
        levels.update({data: 1, clear: 0})

    waves = {pin: (pin_level, []) for pin, pin_level in levels.items()}
    pin_level = levels[table.pin]
    waves[table.pin] = (pin_level, edge_points(pin_level, 1 - pin_level, pin_middle, length, vdd))
    waves[clock] = (0, edge_points(0, 1, clock_middle, related_length, vdd))
    edge_end = max(clock_middle + related_length / 2, pin_middle + length / 2)
    return Scenario(waves, start_q, False, expect, (clock, "rise"), judge, edge_end,
                    clock_middle - related_length / 2)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def _source(name, level, points, vdd):
    """A held input as a DC source, an edge or pulse as PWL from time 0."""
    if not points:
        return f"v{name} {name} 0 {level * vdd:g}"
    text = [(0.0, level * vdd)] + [(time * 1e-9, volts) for time, volts in points]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in text) + ")"


def probe_deck(path, flop, corner, scenario, window, title):
    """One transient of a probe; window (ns) follows the end of the last input edge."""
    vdd = corner.vdd
    # The run ends two steps past the last measure, on a whole number of steps, because ngspice can
    # stall on a last step of a few femtoseconds.
    steps = math.ceil((scenario.edge_end + window) / (STEP * 1e9))
    stop = steps * STEP * 1e9
    crossing = vdd / 2
    pin, edge = scenario.trigger
    target = "rise" if scenario.expect else "fall"
    watched = (flop.output.lower(),) + tuple(f"xcell.{node}" for node in flop.copies)
    names = ["q"] + list(flop.copies)
    lines = [
        *_header(title, flop, corner, (flop.initial(scenario.start, vdd, scenario.clock_high),)),
        *[_source(name.lower(), level, points, vdd) for name, (level, points) in scenario.waves.items()],
        f"cload {flop.output.lower()} 0 {LOAD}p",
        "",
        "* analysis",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {(steps + 2) * STEP:.6g}",
        *[f"meas tran start_{name} find v({node}) at={CHECK * START:g}" for name, node in zip(names, watched)],
        *[f"meas tran end_{name} find v({node}) at={stop:.6g}n" for name, node in zip(names, watched)],
        *[f"meas tran high_{name} max v({node}) from={scenario.watch_from:.6g}n to={stop:.6g}n"
          for name, node in zip(names, watched)],
        f"meas tran delay trig v({pin.lower()}) val={crossing:g} {edge}=1 targ v({watched[0]}) val={crossing:g} "
        f"{target}=1",
        'echo "charz point 0"',
        *[f'echo "charz value {kind}_{name} $&{kind}_{name}"' for kind in ("start", "end", "high")
          for name in names],
        'echo "charz value delay $&delay"',
        "quit",
        ".endc",
        ".end",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Pass rules
# -----------------------------------------------------------------------------

def _values(text, source, names):
    """Printed values of a probe; only the delay may be missing, which is a failed measure."""
    required = [f"{kind}_{name}" for kind in ("start", "end", "high") for name in names]
    lines = [line for line in text.splitlines() if not line.strip().startswith("charz value delay")]
    points = parse_points("\n".join(lines), source)
    values = points.get(("point", "0"))
    if values is None:
        raise CharzError(f"{source}: nothing printed")
    missing = [name for name in required if name not in values]
    if missing:
        raise CharzError(f"{source}: measure {missing[0]} missing")
    delay = None
    for line in text.splitlines():
        parts = line.split()
        if parts[:3] == ["charz", "value", "delay"]:
            if len(parts) == 4:
                delay = float(parts[3])
                if not math.isfinite(delay):
                    raise CharzError(f"{source}: delay is {parts[3]}")
            break
    else:
        raise CharzError(f"{source}: delay never printed")
    return values, delay


def judge(scenario, values, delay, reference, vdd, names, source):
    """Probe of the printed values. reference: Q's delay (ns) at a generous constraint, or None."""
    for name in names:
        if abs(values[f"start_{name}"] - scenario.start * vdd) > LEVEL * vdd:
            raise CharzError(f"{source}: {name} starts at {values[f'start_{name}']:.3g} V, not at "
                             f"{scenario.start * vdd:g} V")

    if scenario.judge == "stays-low":
        metric = max(values[f"high_{name}"] for name in names) / vdd - LEVEL
        return Probe(True, metric) if metric < 0 else Probe(False, max(metric, 1e-12))

    settled = all(abs(values[f"end_{name}"] - scenario.expect * vdd) <= LEVEL * vdd for name in names)
    if delay is None:
        return Probe(False, None)
    if delay <= 0:
        raise CharzError(f"{source}: Q crossed {delay * 1e12:.1f} ps before its trigger")
    metric = delay * 1e9 / reference - PUSH_OUT
    if metric > 0:
        return Probe(False, metric)
    return Probe(True, metric) if settled else Probe(False, None)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Prober:
    """Probes of one constraint table at one corner, each in its own deck under `folder`."""
    flop: object
    corner: object
    table: Table
    folder: Path
    ngspice: str = "ngspice"
    count: itertools.count = None

    def __post_init__(self):
        self.folder = Path(self.folder)
        self.count = itertools.count()

    def run(self, scenario, window, title):
        path = self.folder / f"probe{next(self.count)}" / "probe.sp"
        probe_deck(path, self.flop, self.corner, scenario, window, title)
        stdout, stderr = run_ngspice(path, self.ngspice, TIMEOUT, CharzError)
        reported = [line for line in failures(stdout, stderr) if "delay" not in line]
        if reported:
            raise CharzError(f"{path}: ngspice reported '{reported[0]}'")
        names = ["q"] + list(self.flop.copies)
        values, delay = _values(stdout, path, names)
        return path, values, delay

    def reference(self, related, constrained=None):
        """Q's delay (ns) at a generous constraint, with the related (and constrained) transition."""
        table, vdd = self.table, self.corner.vdd
        if table.pulse:
            value = REFERENCE_MARGIN + 2 * ramp(related)
            sample = scenario(self.flop, table, value, related, related, vdd)
        else:
            generous = Table(self.flop.data, self.flop.clock, "setup_rising", self.expected_edge())
            sample = scenario(self.flop, generous, REFERENCE_MARGIN, 0.0186, related, vdd)
        title = f"{self.flop.name} {table.name} reference, {related:g} ns, {self.corner.name}"
        path, values, delay = self.run(sample, REFERENCE_WINDOW, title)
        names = ["q"] + list(self.flop.copies)
        stale = [name for name in names if abs(values[f"end_{name}"] - sample.expect * vdd) > LEVEL * vdd]
        if delay is None or delay <= 0 or stale:
            raise CharzError(f"{path}: the reference run does not switch Q and every copy")
        return delay * 1e9

    def expected_edge(self):
        """Edge of D whose capture gives Q the edge this table's probes measure."""
        table = self.table
        if table.timing_type == "hold_rising":
            return "fall" if table.edge == "rise" else "rise"
        if table.timing_type == "setup_rising":
            return table.edge
        return "rise"

    def probe(self, value, constrained, related, reference):
        table, vdd = self.table, self.corner.vdd
        sample = scenario(self.flop, table, value, constrained, related, vdd)
        window = max(WINDOW * (reference or 0), MIN_WINDOW)
        title = f"{self.flop.name} {table.name} at {value * 1e3:.4f} ps, {constrained:g} and {related:g} ns, " \
                f"{self.corner.name}"
        path, values, delay = self.run(sample, window, title)
        return judge(sample, values, delay, reference, vdd, ["q"] + list(self.flop.copies), path)
