# -----------------------------------------------------------------------------
# decks.py    ngspice decks for arcs, pin capacitance and leakage
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from ..kit import model_library
from .corners import INDEX, SLEW_SHARE, CharzError

STEP       = 20e-12     # s, largest time step of a transient
EDGE_STEPS = 5          # least steps across an output transition (20 to 80 %)
START      = 50e-12     # s, first input edge
SETTLE     = 0.2e-9     # s, first settling window after an edge, unloaded
SETTLE_PER = 10e-9      # s per pF of load, first settling window after an edge
SETTLED    = 0.02       # of VDD, largest distance of the output from its rail at the end of a window
RETRIES    = 5          # doublings of a window that leaves the output short of its rail
RERUNS     = 3          # finer runs of an edge whose transition spans too few steps
PIN_TRANSITION = 0.0966     # ns, input edge of the capacitance runs
PIN_SETTLE = 1e-9       # s, after each edge of a capacitance run

# measures printed at every table point of an arc deck, for the rising (1) and falling (2) input
POINT_MEASURES = tuple(f"{name}{number}" for number in (1, 2)
                       for name in ("t", "delay", "transition", "charge", "final", "start", "end", "step"))
PIN_MEASURES   = ("charge1", "charge2")


@dataclass(frozen=True)
class Deck:
    path: Path
    kind: str               # arc, pins or leakage
    cell: str
    corner: str
    arc: object = None


def net(port):
    return "0" if port == "VSS" else port.lower()


def settle(load):
    """Settling time after an edge, in s, for a load in pF."""
    return SETTLE + SETTLE_PER * load


def _header(title, cell, corner, extra=()):
    ports = " ".join(net(port) for port in cell.ports)
    return [
        f"* {title}",
        "",
        "* models",
        f".lib {model_library(CharzError)} {corner.section}",
        f".temp {corner.temp:g}",
        "",
        "* device under test",
        f'.include "{cell.netlist.resolve()}"',
        f"xcell {ports} {cell.name}",
        *extra,
        "",
        "* sources",
        f"vvdd vdd 0 {corner.vdd:g}",
    ]


def _levels(state, vdd):
    return [f"alter v{name.lower()} dc = {vdd * level:g}" for name, level in state]


def _held(state, vdd):
    """Inputs held by a constant waveform, which also clears a ramp left by an earlier run."""
    return [f"alter v{name.lower()} pwl = [ 0 {vdd * level:g} 1 {vdd * level:g} ]" for name, level in state]


def _crossing(node, level, edge, delay=None):
    extra = f" td={delay}" if delay else ""
    return f"v({node}) val={level:.6g} {edge}=1{extra}"


# -----------------------------------------------------------------------------
# Delay, transition and energy tables of one arc
# -----------------------------------------------------------------------------

def _edge(side, number, state, pin, output, input_edge, output_edge, vdd, step):
    """One input edge from the operating point of its start, in a window doubled until the output settles.

    An output transition that spans fewer than EDGE_STEPS steps is run again with the step set to the
    transition divided by EDGE_STEPS + 1, because the crossings of a steep edge are interpolated
    between a few points and come out several ps off. The one step to spare keeps the rerun from
    falling short again, as the coarse run gives a transition up to about a fifth too long.
    """
    level = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    rail = vdd if output_edge == "rise" else 0.0
    crossings = (0.2 * vdd, 0.8 * vdd) if output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    return [
        "    let tries = 0",
        "    let reruns = 0",
        f"    let step{number} = {step:g}",
        "    set settled = 0",
        "    while $settled = 0",
        f"      let window = settles[col] * stretch",
        f"      let t{number} = {START:g} + ramp + window",
        f"      let tend = t{number} + 2 * step{number}",
        "      alterparam ramp = $&ramp",
        "      alterparam load = $&load",
        f"      alterparam level_from = {level[0]:g}",
        f"      alterparam level_to = {level[1]:g}",
        "      reset",
        *["      " + line for line in _levels(state, vdd)],
        f"      tran $&step{number} $&tend",
        f"      meas tran final{number} find v({output}) at=$&t{number}",
        f"      if abs(final{number} - {rail:g}) < {SETTLED * vdd:g}",
        f"        meas tran transition{number} trig {_crossing(output, crossings[0], output_edge)} "
        f"targ {_crossing(output, crossings[1], output_edge)}",
        f"        if transition{number} < {EDGE_STEPS} * step{number}",
        f"          set finer = $&transition{number}",
        "          destroy all",
        f"          let step{number} = $finer / {EDGE_STEPS + 1}",
        "          let reruns = reruns + 1",
        f"          if reruns > {RERUNS}",
        f'            echo "charz unresolved {side} $&row $&col {number}"',
        "            quit",
        "          end",
        "        else",
        "          set settled = 1",
        "        end",
        "      else",
        "        destroy all",
        "        let stretch = stretch * 2",
        "        let tries = tries + 1",
        f"        if tries >= {RETRIES}",
        f'          echo "charz unsettled {side} $&row $&col {number}"',
        "          quit",
        "        end",
        "      end",
        "    end",
        f"    meas tran delay{number} trig {_crossing(pin, 0.5 * vdd, input_edge)} "
        f"targ {_crossing(output, 0.5 * vdd, output_edge)}",
        f"    meas tran charge{number} integ i(vvdd) from={START:g} to=$&t{number}",
        f"    meas tran start{number} find i(vvdd) at={START:g}",
        f"    meas tran end{number} find i(vvdd) at=$&t{number}",
        *[f'    echo "charz value {name}{number} $&{name}{number}"'
          for name in ("t", "delay", "transition", "charge", "final", "start", "end", "step")],
        "    destroy all",
    ]


def sweep_vectors(index):
    """Index vectors of a table sweep, and the window stretch it starts from."""
    return ["compose transitions values " + " ".join(f"{value:g}e-9" for value in index.transitions),
            "compose loads values " + " ".join(f"{value:g}e-12" for value in index.loads),
            "compose settles values " + " ".join(f"{settle(value):.6g}" for value in index.loads),
            "let stretch = 1"]


def sweep_points(side, index, edges):
    """Loops over every transition and load, each point marked and running the given edges."""
    return ["let row = 0",
            f"while row < {len(index.transitions)}",
            "  let col = 0",
            f"  while col < {len(index.loads)}",
            f"    let ramp = transitions[row] / {SLEW_SHARE}",
            "    let load = loads[col]",
            f'    echo "charz point {side} $&row $&col"',
            *edges,
            "    let col = col + 1",
            "  end",
            "  let row = row + 1",
            "end"]


def arc_deck(folder, cell, corner, arc, step=STEP, index=INDEX):
    """One deck sweeping every side state, input transition and load of an arc.

    Each edge starts from the operating point of its input state, as a rising and a falling input
    are run apart. A window that leaves the output farther than SETTLED from its rail is run again
    doubled, so that the supply charge is complete. The doubling carries over to the points that
    follow, because a cell that is slow at one point is slow at the next. After RETRIES doublings the
    deck prints the point as unsettled and stops.
    """
    vdd = corner.vdd
    pin, output = arc.pin.lower(), arc.output.lower()
    title = f"{cell.name} {arc.pin} to {arc.output}, {corner.name}"
    lines = _header(title, cell, corner)
    lines += [".param ramp=100p load=1f level_from=0 level_to=0",
              f"v{pin} {pin} 0 pwl(0 'level_from' {START:g} 'level_from' '{START:g}+ramp' 'level_to')"]
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in cell.inputs if name != arc.pin]
    lines += [f"cload {output} 0 {{load}}", ""]

    lines += ["* analysis", ".control", "set num_threads=1", *sweep_vectors(index)]

    for side, (state, edge) in enumerate(zip(arc.states, arc.edges)):
        back = "fall" if edge == "rise" else "rise"

        # reset reloads the circuit and drops every alter, so the side state is set after it
        lines += [f"* side state {side}: " + " ".join(f"{name}={level}" for name, level in state),
                  *sweep_points(side, index, _edge(side, 1, state, pin, output, "rise", edge, vdd, step)
                                + _edge(side, 2, state, pin, output, "fall", back, vdd, step))]
    lines += ["quit", ".endc", ".end"]

    path = Path(folder) / "arc.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return Deck(path, "arc", cell.name, corner.name, arc)


# -----------------------------------------------------------------------------
# Input capacitance
# -----------------------------------------------------------------------------

def pins_deck(folder, cell, corner, step=STEP, extra=()):
    """Every input ramped up and down at every state of the other inputs, outputs unloaded."""
    vdd = corner.vdd
    ramp = PIN_TRANSITION * 1e-9 / SLEW_SHARE
    t1 = START + ramp + PIN_SETTLE
    tstop = t1 + ramp + PIN_SETTLE
    lines = _header(f"{cell.name} input capacitance, {corner.name}", cell, corner, extra)
    lines += [f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in cell.inputs]
    lines += ["", "* analysis", ".control", "set num_threads=1"]

    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        source = f"v{pin.lower()}"
        for vector in range(1 << len(others)):
            state = [(name, vector >> index & 1) for index, name in enumerate(others)]
            lines += _held(state, vdd)
            lines += [
                f"alter {source} pwl = [ 0 0 {START:g} 0 {START + ramp:g} {vdd:g} {t1:g} {vdd:g} {t1 + ramp:g} 0 ]",
                f"tran {step:g} {tstop + 2 * step:g}",
                f"meas tran charge1 integ i({source}) from={START:g} to={t1:g}",
                f"meas tran charge2 integ i({source}) from={t1:g} to={tstop:g}",
                f'echo "charz pin {pin} {vector}"',
                *[f'echo "charz value {name} $&{name}"' for name in PIN_MEASURES],
                "destroy all",
            ]
        lines += _held([(pin, 0)], vdd)
    lines += ["quit", ".endc", ".end"]

    path = Path(folder) / "pins.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return Deck(path, "pins", cell.name, corner.name)


# -----------------------------------------------------------------------------
# Leakage
# -----------------------------------------------------------------------------

def leakage_deck(folder, cell, corner):
    vdd = corner.vdd
    lines = _header(f"{cell.name} leakage, {corner.name}", cell, corner)
    lines += [f"v{name.lower()} {name.lower()} 0 0" for name in cell.inputs]
    lines += ["", "* analysis", ".control", "set num_threads=1"]
    for levels in cell.vectors():
        vector = sum(levels[name] << index for index, name in enumerate(cell.inputs))
        lines += _levels(sorted(levels.items()), vdd)
        lines += ["op", "let current = i(vvdd)", f'echo "charz vector {vector}"',
                  'echo "charz value current $&current"', "destroy all"]
    lines += ["quit", ".endc", ".end"]

    path = Path(folder) / "leakage.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return Deck(path, "leakage", cell.name, corner.name)
