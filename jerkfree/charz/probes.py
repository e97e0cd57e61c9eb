# -----------------------------------------------------------------------------
# probes.py    Flip-flop constraint probes and their pass rules
# -----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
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
WINDOW     = 2.0        # reference delays after the last edge ends, for Q and the copies to settle
MIN_WINDOW = 0.5        # ns
REFERENCE_MARGIN = 1.0  # ns, data edge ahead of the clock in a reference run
REFERENCE_WINDOW = 1.5  # ns, after the last edge of a reference run
TIMEOUT    = 600        # s, per probe

# settling run ahead of the probes of a deck (ns): reset, one clock cycle that loads the start
# value, then the probes' input levels, clock first
SETTLE_RAMP    = 0.031  # the kit's fastest transition as a straight ramp
SETTLE_RELEASE = 0.5    # RESET_B rises
SETTLE_CAPTURE = 1.5    # CLK rises with D at the start value
SETTLE_CLOSE   = 2.5    # CLK falls
SETTLE_CLOCK   = 3.5    # CLK moves to its start level
SETTLE_INPUTS  = 4.0    # D and RESET_B move to their start levels
SETTLE_END     = 5.5    # every node is read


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
# Start state
# -----------------------------------------------------------------------------

def start_levels(sample):
    """(pin, level) of every input at the start of a probe, sorted by pin."""
    return tuple(sorted((pin, level) for pin, (level, _) in sample.waves.items()))


def settle_waves(flop, start, levels, vdd):
    """Input waveforms (pin: (level at 0, [(ns, V)])) that reset the flop, clock `start` in and end at `levels`."""
    levels = dict(levels)
    half = SETTLE_RAMP / 2

    def moves(first, changes):
        points, level = [], first
        for time, target in changes:
            if target != level:
                points += [(time - half, level * vdd), (time + half, target * vdd)]
                level = target
        return first, points

    return {
        flop.clear: moves(0, [(SETTLE_RELEASE, 1), (SETTLE_INPUTS, levels[flop.clear])]),
        flop.clock: moves(0, [(SETTLE_CAPTURE, 1), (SETTLE_CLOSE, 0), (SETTLE_CLOCK, levels[flop.clock])]),
        flop.data: moves(start, [(SETTLE_INPUTS, levels[flop.data])]),
    }


def settle_deck(path, flop, corner, start, levels, title):
    """One transient from reset through a clock cycle to the start of a probe, printing every node."""
    vdd = corner.vdd
    stop = math.ceil(SETTLE_END / (STEP * 1e9)) * STEP * 1e9
    waves = settle_waves(flop, start, levels, vdd)
    lines = [
        *_header(title, flop, corner, (flop.nodeset(0, vdd),)),
        *[f"v{name.lower()} {name.lower()} 0 pwl({_pwl(level, points, vdd)})"
          for name, (level, points) in waves.items()],
        f"cload {flop.output.lower()} 0 {LOAD}p",
        "",
        "* analysis",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {stop + 2 * STEP * 1e9:.6g}n",
        *[f"meas tran node{number} find v({flop.probe(node)}) at={stop:.6g}n"
          for number, node in enumerate(flop.nodes)],
        'echo "charz point settled"',
        *[f'echo "charz value node{number} $&node{number}"' for number in range(len(flop.nodes))],
        "quit",
        ".endc",
        ".end",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def settled_state(flop, text, source, start, vdd):
    """{node: V} printed by a settling run, with Q and every copy at `start`."""
    points = parse_points(text, source)
    values = points.get(("point", "settled"))
    if values is None or len(points) != 1:
        raise CharzError(f"{source}: the settling run printed no state")
    state = {}
    for number, node in enumerate(flop.nodes):
        if f"node{number}" not in values:
            raise CharzError(f"{source}: no voltage printed for node {node}")
        state[node] = values[f"node{number}"]
    for node in (flop.output,) + flop.copies:
        if abs(state[node] - start * vdd) > LEVEL * vdd:
            raise CharzError(f"{source}: {node} settles at {state[node]:.3g} V, not at {start * vdd:g} V")
    return state


def settle(path, flop, corner, start, levels, ngspice="ngspice"):
    """{node: V} after one settling run that leaves Q at `start` and the inputs at `levels`."""
    title = (f"{flop.name} settled with Q at {start}, " + " ".join(f"{pin}={level}" for pin, level in levels)
             + f", {corner.name}")
    settle_deck(path, flop, corner, start, levels, title)
    stdout, stderr = run_ngspice(path, ngspice, TIMEOUT, CharzError)
    reported = failures(stdout, stderr)
    if reported:
        raise CharzError(f"{path}: ngspice reported '{reported[0]}'")
    return settled_state(flop, stdout, path, start, corner.vdd)


def initial_line(flop, state):
    """.ic of every node that no source drives; a state that leaves one out is an error."""
    missing = [node for node in flop.nodes if node not in state]
    unknown = [node for node in state if node not in flop.nodes]
    if missing or unknown:
        raise CharzError(f"{flop.name}: the start state sets {len(state) - len(unknown)} of the netlist's "
                         f"{len(flop.nodes)} nodes ({' '.join(missing or unknown)} "
                         f"{'missing' if missing else 'unknown'})")
    return ".ic " + " ".join(f"v({flop.probe(node)})={state[node]:.6g}" for node in flop.nodes)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def _pwl(level, points, vdd):
    """PWL points from time 0, a held input as two points at one level."""
    text = [(0.0, level * vdd)] + [(time * 1e-9, volts) for time, volts in points]
    if not points:
        text.append((1.0, level * vdd))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in text)


def probe_deck(path, flop, corner, runs, title, state):
    """Probes of one table in one deck, each a transient from the settled state.

    runs: (scenario, window) pairs, the window (ns) following the end of the last input edge.
    state: {node: V} of every node at the start, which the deck's .ic sets. Each run resets the
    circuit before its sources are altered, so it starts as it would in a deck of its own.
    """
    vdd = corner.vdd
    first = runs[0][0]
    if any((sample.start, start_levels(sample)) != (first.start, start_levels(first)) for sample, _ in runs):
        raise CharzError(f"{path}: probes of one deck must start from one state")
    crossing = vdd / 2
    watched = (flop.output.lower(),) + tuple(f"xcell.{node}" for node in flop.copies)
    names = ["q"] + list(flop.copies)
    lines = [
        *_header(title, flop, corner, (initial_line(flop, state),)),
        *[f"v{name.lower()} {name.lower()} 0 pwl({_pwl(first.waves[name][0], [], vdd)})"
          for name in flop.inputs],
        f"cload {flop.output.lower()} 0 {LOAD}p",
        "",
        "* analysis",
        ".control",
        "set num_threads=1",
    ]
    for number, (sample, window) in enumerate(runs):
        # The run ends two steps past the last measure, on a whole number of steps, because ngspice
        # can stall on a last step of a few femtoseconds.
        steps = math.ceil((sample.edge_end + window) / (STEP * 1e9))
        stop = steps * STEP * 1e9
        pin, edge = sample.trigger
        target = "rise" if sample.expect else "fall"
        lines += [
            "reset",
            *[f"alter v{name.lower()} pwl = [ {_pwl(level, points, vdd)} ]"
              for name, (level, points) in sample.waves.items()],
            f"tran {STEP:g} {(steps + 2) * STEP:.6g}",
            *[f"meas tran start_{name} find v({node}) at={CHECK * START:g}" for name, node in zip(names, watched)],
            *[f"meas tran end_{name} find v({node}) at={stop:.6g}n" for name, node in zip(names, watched)],
            *[f"meas tran high_{name} max v({node}) from={sample.watch_from:.6g}n to={stop:.6g}n"
              for name, node in zip(names, watched)],
            f"meas tran delay trig v({pin.lower()}) val={crossing:g} {edge}=1 targ v({watched[0]}) "
            f"val={crossing:g} {target}=1",
            f'echo "charz point {number}"',
            *[f'echo "charz value {kind}_{name} $&{kind}_{name}"' for kind in ("start", "end", "high")
              for name in names],
            'echo "charz value delay $&delay"',
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Pass rules
# -----------------------------------------------------------------------------

def _values(text, source, names, count):
    """Printed values of each probe of a deck; only a delay may be missing, which is a failed measure."""
    required = [f"{kind}_{name}" for kind in ("start", "end", "high") for name in names]
    delays, current = {}, None
    kept = []
    for line in text.splitlines():
        parts = line.split()
        if parts[:2] == ["charz", "point"]:
            current = parts[2] if len(parts) == 3 else None
        if parts[:3] == ["charz", "value", "delay"]:
            if current is None or current in delays:
                raise CharzError(f"{source}: delay printed out of place")
            delays[current] = float(parts[3]) if len(parts) == 4 else None
            if delays[current] is not None and not math.isfinite(delays[current]):
                raise CharzError(f"{source}: delay is {parts[3]}")
            continue
        kept.append(line)
    points = parse_points("\n".join(kept), source)

    found = []
    for number in range(count):
        values = points.get(("point", str(number)))
        if values is None:
            raise CharzError(f"{source}: nothing printed for probe {number}")
        missing = [name for name in required if name not in values]
        if missing:
            raise CharzError(f"{source}: measure {missing[0]} missing for probe {number}")
        if str(number) not in delays:
            raise CharzError(f"{source}: delay never printed for probe {number}")
        found.append((values, delays[str(number)]))
    if len(points) != count:
        raise CharzError(f"{source}: {len(points)} probes printed, {count} expected")
    return found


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
    count: itertools.count = field(default_factory=itertools.count, init=False)
    states: dict = field(default_factory=dict, init=False)

    def __post_init__(self):
        self.folder = Path(self.folder)

    def start_state(self, sample):
        """{node: V} at the start of a probe, from one settling run for each start state."""
        key = (sample.start, start_levels(sample))
        if key not in self.states:
            name = f"settle_q{sample.start}_" + "_".join(f"{pin}{level}" for pin, level in key[1])
            self.states[key] = settle(self.folder / name / "settle.sp", self.flop, self.corner, sample.start,
                                      key[1], self.ngspice)
        return self.states[key]

    def write(self, path, runs, title):
        probe_deck(path, self.flop, self.corner, runs, title, self.start_state(runs[0][0]))

    def runs(self, runs, title):
        """(values, delay) of each (scenario, window), all in one deck."""
        path = self.folder / f"probe{next(self.count)}" / "probe.sp"
        self.write(path, runs, title)
        stdout, stderr = run_ngspice(path, self.ngspice, TIMEOUT, CharzError)
        reported = [line for line in failures(stdout, stderr) if "delay" not in line]
        if reported:
            raise CharzError(f"{path}: ngspice reported '{reported[0]}'")
        return path, _values(stdout, path, ["q"] + list(self.flop.copies), len(runs))

    def run(self, scenario, window, title):
        path, found = self.runs([(scenario, window)], title)
        return (path, *found[0])

    def references(self, relateds):
        """{related transition: Q's delay (ns)} at a generous constraint, all in one deck."""
        table, vdd = self.table, self.corner.vdd
        samples = []
        for related in relateds:
            if table.pulse:
                samples.append(scenario(self.flop, table, REFERENCE_MARGIN + 2 * ramp(related), related, related,
                                        vdd))
            else:
                generous = Table(self.flop.data, self.flop.clock, "setup_rising", self.expected_edge())
                samples.append(scenario(self.flop, generous, REFERENCE_MARGIN, 0.0186, related, vdd))
        title = f"{self.flop.name} {table.name} references, {self.corner.name}"
        path, found = self.runs([(sample, REFERENCE_WINDOW) for sample in samples], title)
        delays = {}
        names = ["q"] + list(self.flop.copies)
        for related, sample, (values, delay) in zip(relateds, samples, found):
            stale = [name for name in names if abs(values[f"end_{name}"] - sample.expect * vdd) > LEVEL * vdd]
            if delay is None or delay <= 0 or stale:
                raise CharzError(f"{path}: the reference run at {related:g} ns does not switch Q and every copy")
            delays[related] = delay * 1e9
        return delays

    def reference(self, related):
        return self.references([related])[related]

    def expected_edge(self):
        """Edge of D whose capture gives Q the edge this table's probes measure."""
        table = self.table
        if table.timing_type == "hold_rising":
            return "fall" if table.edge == "rise" else "rise"
        if table.timing_type == "setup_rising":
            return table.edge
        return "rise"

    def probes(self, points):
        """Probe of each (value, constrained, related, reference), all in one deck."""
        table, vdd = self.table, self.corner.vdd
        samples = [scenario(self.flop, table, value, constrained, related, vdd)
                   for value, constrained, related, _ in points]
        runs = [(sample, max(WINDOW * (reference or 0), MIN_WINDOW))
                for sample, (_, _, _, reference) in zip(samples, points)]
        if len(points) == 1:
            value, constrained, related, _ = points[0]
            title = f"{self.flop.name} {table.name} at {value * 1e3:.4f} ps, {constrained:g} and {related:g} " \
                    f"ns, {self.corner.name}"
        else:
            title = f"{self.flop.name} {table.name}, {len(points)} probes, {self.corner.name}"
        path, found = self.runs(runs, title)
        names = ["q"] + list(self.flop.copies)
        return [judge(sample, values, delay, reference, vdd, names, path)
                for sample, (values, delay), (_, _, _, reference) in zip(samples, found, points)]

    def probe(self, value, constrained, related, reference):
        return self.probes([(value, constrained, related, reference)])[0]
