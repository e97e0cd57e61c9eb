# -----------------------------------------------------------------------------
# flopdecks.py    ngspice decks for flop delays, energy and leakage
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .corners import INDEX, SLEW_SHARE
from .decks import STEP, START, Deck, _edge, _header, _levels, sweep_points, sweep_vectors
from .probes import initial_line, settle

PASSIVE_TRANSITIONS = INDEX.transitions       # ns, index of the passive power tables
PASSIVE_SETTLE = 1e-9                         # s, after the end of a passive edge
EDGE_MEASURES = ("t1", "delay1", "transition1", "charge1", "final1", "start1", "end1", "step1")
PASSIVE_MEASURES = ("tend", "charge", "start", "end", "final")
LEAKAGE_MEASURES = ("current", "level")


@dataclass(frozen=True)
class FlopArc:
    pin: str
    output: str
    input_edge: str
    output_edge: str
    start: int                  # Q before the edge
    states: tuple               # side states, each a tuple of (pin, level)
    timing_type: str            # rising_edge or clear
    sense: str

    @property
    def name(self):
        return f"{self.pin}_{self.output}_{self.output_edge}"


def flop_arcs(flop):
    clock, data, clear, output = flop.clock, flop.data, flop.clear, flop.output
    resets = tuple(((clock, level_clock), (data, level_data)) for level_clock in (0, 1) for level_data in (0, 1))
    return [FlopArc(clock, output, "rise", "rise", 0, (((data, 1), (clear, 1)),), "rising_edge", "non_unate"),
            FlopArc(clock, output, "rise", "fall", 1, (((data, 0), (clear, 1)),), "rising_edge", "non_unate"),
            FlopArc(clear, output, "fall", "fall", 1, resets, "clear", "positive_unate")]


@dataclass(frozen=True)
class Passive:
    """An input edge that leaves Q where it is, in one state of the other inputs and Q."""
    pin: str
    edge: str
    state: tuple                # (pin, level) of the other inputs
    q: int

    @property
    def name(self):
        levels = "".join(f"{pin}{level}" for pin, level in self.state)
        return f"{self.pin}_{self.edge}_{levels}_Q{self.q}"


def passive_states(flop):
    """{pin: [(state, q)]} in which an edge of the pin leaves Q unchanged."""
    clock, data, clear = flop.clock, flop.data, flop.clear
    return {
        clock: [(((data, 0), (clear, 1)), 0), (((data, 1), (clear, 1)), 1),
                (((data, 0), (clear, 0)), 0), (((data, 1), (clear, 0)), 0)],
        data: [(((clock, 1), (clear, 1)), 0), (((clock, 0), (clear, 1)), 0), (((clock, 0), (clear, 0)), 0)],
        clear: [(((clock, clock_level), (data, data_level)), 0) for clock_level in (1, 0) for data_level in (1, 0)],
    }


def passives(flop):
    return [Passive(pin, edge, state, q) for pin, states in passive_states(flop).items()
            for state, q in states for edge in ("rise", "fall")]


def _clock_high(flop, state, pin, level_before):
    levels = dict(state)
    levels[pin] = level_before
    return levels.get(flop.clock) == 1


def _write(folder, name, lines):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Delay, transition and energy of one arc in one side state
# -----------------------------------------------------------------------------

def arc_start(folder, flop, corner, arc, side, ngspice="ngspice"):
    """.ic of every node in the state that a reset and a clock cycle leave before the arc's edge."""
    levels = dict(arc.states[side])
    levels[arc.pin] = 0 if arc.input_edge == "rise" else 1
    state = settle(Path(folder) / f"{arc.name}_{side}" / "settle" / "settle.sp", flop, corner, arc.start,
                   tuple(sorted(levels.items())), ngspice)
    return initial_line(flop, state)


def flop_arc_deck(folder, flop, corner, arc, side, start, step=STEP, index=INDEX):
    """Every table point of one arc in one side state, each a transient from the .ic line `start`."""
    state = arc.states[side]
    vdd = corner.vdd
    pin, output = arc.pin.lower(), arc.output.lower()
    title = f"{flop.name} {arc.pin} to {arc.output} {arc.output_edge}, side state {side}, {corner.name}"
    lines = _header(title, flop, corner, (start,))
    lines += [".param ramp=100p load=1f level_from=0 level_to=0",
              f"v{pin} {pin} 0 pwl(0 'level_from' {START:g} 'level_from' '{START:g}+ramp' 'level_to')"]
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in flop.inputs if name != arc.pin]
    lines += [f"cload {output} 0 {{load}}", ""]
    lines += ["* analysis", ".control", "set num_threads=1", *sweep_vectors(index),
              *sweep_points(side, index, _edge(side, 1, state, pin, output, arc.input_edge, arc.output_edge,
                                               vdd, step)),
              "quit", ".endc", ".end"]
    path = _write(Path(folder) / f"{arc.name}_{side}", "arc.sp", lines)
    return Deck(path, "flop-arc", flop.name, corner.name, (arc, side))


# -----------------------------------------------------------------------------
# Energy of edges that leave Q where it is
# -----------------------------------------------------------------------------

def passive_deck(folder, flop, corner, passive, step=STEP, transitions=PASSIVE_TRANSITIONS):
    vdd = corner.vdd
    pin = passive.pin.lower()
    before, after = (0, 1) if passive.edge == "rise" else (1, 0)
    start = flop.initial(passive.q, vdd, _clock_high(flop, passive.state, passive.pin, before))
    title = f"{flop.name} {passive.pin} {passive.edge} with Q held at {passive.q}, {corner.name}"
    lines = _header(title, flop, corner, (start,))
    lines += [".param ramp=100p",
              f"v{pin} {pin} 0 pwl(0 {before * vdd:g} {START:g} {before * vdd:g} '{START:g}+ramp' {after * vdd:g})"]
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in flop.inputs if name != passive.pin]
    lines += ["", "* analysis", ".control", "set num_threads=1",
              "compose transitions values " + " ".join(f"{value:g}e-9" for value in transitions),
              "let row = 0",
              f"while row < {len(transitions)}",
              f"  let ramp = transitions[row] / {SLEW_SHARE}",
              f"  let tend = {START:g} + ramp + {PASSIVE_SETTLE:g}",
              "  alterparam ramp = $&ramp",
              "  reset",
              *["  " + line for line in _levels(passive.state, vdd)],
              f"  let tstop = tend + {2 * step:g}",
              f"  tran {step:g} $&tstop",
              f"  meas tran charge integ i(vvdd) from={START:g} to=$&tend",
              f"  meas tran start find i(vvdd) at={START:g}",
              "  meas tran end find i(vvdd) at=$&tend",
              f"  meas tran final find v({flop.output.lower()}) at=$&tend",
              '  echo "charz point $&row"',
              *[f'  echo "charz value {name} $&{name}"' for name in PASSIVE_MEASURES],
              "  destroy all",
              "  let row = row + 1",
              "end",
              "quit", ".endc", ".end"]
    path = _write(Path(folder) / f"passive_{passive.name}", "passive.sp", lines)
    return Deck(path, "flop-passive", flop.name, corner.name, passive)


# -----------------------------------------------------------------------------
# Leakage in every stored state
# -----------------------------------------------------------------------------

def leakage_states(flop):
    """(vector over flop.inputs, Q) of every state a flop can rest in: Q is 0 while clear is asserted."""
    states = []
    for vector in range(1 << len(flop.inputs)):
        levels = {name: vector >> index & 1 for index, name in enumerate(flop.inputs)}
        for q in ((0,) if levels[flop.clear] == 0 else (0, 1)):
            states.append((vector, q))
    return states


def flop_leakage_deck(folder, flop, corner, q):
    vdd = corner.vdd
    lines = _header(f"{flop.name} leakage with Q at {q}, {corner.name}", flop, corner, (flop.nodeset(q, vdd),))
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in flop.inputs]
    lines += ["", "* analysis", ".control", "set num_threads=1"]
    for vector, state_q in leakage_states(flop):
        if state_q != q:
            continue
        levels = {name: vector >> index & 1 for index, name in enumerate(flop.inputs)}
        lines += _levels(sorted(levels.items()), vdd)
        lines += ["op", "let current = i(vvdd)", f"let level = v({flop.output.lower()})",
                  f'echo "charz vector {vector} {q}"',
                  'echo "charz value current $&current"', 'echo "charz value level $&level"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    path = _write(Path(folder) / f"leakage_q{q}", "leakage.sp", lines)
    return Deck(path, "flop-leakage", flop.name, corner.name, q)
