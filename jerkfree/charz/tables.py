# -----------------------------------------------------------------------------
# tables.py    Table values from the measures of each run
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from .corners import INDEX, CharzError
from .decks import EDGE_STEPS, SETTLED, START


@dataclass(frozen=True)
class Sample:
    delay: float        # ns
    transition: float   # ns
    energy: float       # pJ, internal
    state: int          # side state


@dataclass
class ArcTables:
    arc: object
    # edge ("rise", "fall"): [row][col] Sample of the slowest side state
    tables: dict


def slowest(samples):
    """The sample with the longest delay; the first of equal ones."""
    if not samples:
        raise CharzError("no sample to choose from")
    worst = samples[0]
    for sample in samples[1:]:
        if sample.delay > worst.delay:
            worst = sample
    return worst


def internal_energy(vdd, charge, current_start, current_end, seconds, load, rising):
    """Energy from the supply over an edge, less leakage and, on a rising output, the load's C V^2 (J)."""
    supplied = -vdd * charge
    leakage = -vdd * 0.5 * (current_start + current_end) * seconds
    stored = load * vdd * vdd if rising else 0.0
    return supplied - leakage - stored


def edge_sample(values, number, output_edge, load, vdd, state, source, place):
    """Sample of one measured edge, whose output must have settled at its rail; load in F."""
    final = values["final" + number]
    rail = vdd if output_edge == "rise" else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise CharzError(f"{source}: output at {final:.4g} V, not settled at the end of {place}")
    transition, step = values["transition" + number], values["step" + number]
    if transition < EDGE_STEPS * step:
        raise CharzError(f"{source}: transition of {transition * 1e12:.3g} ps spans fewer than {EDGE_STEPS} steps "
                         f"of {step * 1e12:.3g} ps at {place}")
    energy = internal_energy(vdd, values["charge" + number], values["start" + number], values["end" + number],
                             values["t" + number] - START, load, output_edge == "rise")
    return Sample(values["delay" + number] * 1e9, transition * 1e9, energy * 1e12, state)


def arc_tables(arc, points, vdd, source, index=INDEX):
    """Per output edge and table point, the slowest sensitising side state, from an arc deck's values."""
    samples = {"rise": {}, "fall": {}}
    for state, edge in enumerate(arc.edges):
        back = "fall" if edge == "rise" else "rise"
        for row in range(len(index.transitions)):
            for col in range(len(index.loads)):
                key = ("point", str(state), str(row), str(col))
                if key not in points:
                    raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
                values = points[key]
                load = index.loads[col] * 1e-12

                for number, output_edge in (("1", edge), ("2", back)):
                    place = f"edge {number} of side state {state}, row {row}, column {col}"
                    sample = edge_sample(values, number, output_edge, load, vdd, state, source, place)
                    samples[output_edge].setdefault((row, col), []).append(sample)

    tables = {}
    for edge in ("rise", "fall"):
        tables[edge] = [[slowest(samples[edge][(row, col)]) for col in range(len(index.loads))]
                        for row in range(len(index.transitions))]
    return ArcTables(arc, tables)


# -----------------------------------------------------------------------------
# Pins and leakage
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class PinCapacitance:
    rise: tuple         # pF, one a state of the other inputs
    fall: tuple

    @property
    def value(self):
        return (sum(self.rise) + sum(self.fall)) / (len(self.rise) + len(self.fall))


def pin_capacitances(cell, points, vdd, source):
    found = {}
    for pin in cell.inputs:
        states = 1 << (len(cell.inputs) - 1)
        rise, fall = [], []
        for vector in range(states):
            key = ("pin", pin, str(vector))
            if key not in points:
                raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
            rise.append(-points[key]["charge1"] / vdd * 1e12)
            fall.append(points[key]["charge2"] / vdd * 1e12)
        if min(rise + fall) <= 0:
            raise CharzError(f"{source}: {pin} draws no charge on some edge ({min(rise + fall):.3g} pF)")
        found[pin] = PinCapacitance(tuple(rise), tuple(fall))
    return found


def leakages(cell, points, vdd, source):
    """Leakage power (pW) at every input vector."""
    found = {}
    for vector in range(1 << len(cell.inputs)):
        key = ("vector", str(vector))
        if key not in points:
            raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
        found[vector] = -points[key]["current"] * vdd * 1e12
    return found
