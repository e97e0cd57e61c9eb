# -----------------------------------------------------------------------------
# constraints.py    Constraint tables of a flop by probe searches
# -----------------------------------------------------------------------------

import logging
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..views import liberty_read
from .corners import CharzError
from .probes import Prober
from .search import HIGHEST, LOWEST, SearchError, extrapolate, resolution, search

log = logging.getLogger("jerkfree.charz")

# constrained and related pin transitions (ns), the kit's constraint index
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# margin of a midpoint probe over the interpolated value, that of signoff's arcs check
MARGIN_SHARE = 0.05     # of |value|
MARGIN_FLOOR = 0.002    # ns

# A cell edge whose midpoint fails is split through that midpoint, and the table is searched
# again on the finer index. Past this many points on an axis the build stops instead.
MAX_POINTS = 12
DIGITS     = 5          # decimals of an added index point, as the kit writes 0.51636


@dataclass
class ConstraintTable:
    table: object
    rows: tuple                         # ns, constrained pin transitions; of the pulsed pin for a pulse width
    columns: tuple                      # ns, related pin transitions; the rows again for a pulse width
    values: list                        # [row][col] ns; one row for a pulse width
    probes: int = 0
    warm: int = 0                       # points confirmed by their two warm-start probes
    midpoints: int = 0                  # probes of cell centres and edges, the last round of which all passed
    rounds: int = 0                     # refinements of the index
    settles: int = 0                    # settling runs of the start states
    seconds: float = 0.0
    references: dict = field(default_factory=dict)

    @property
    def transients(self):
        return self.probes + len(self.references) + self.midpoints + self.settles


def grid(table, rows, columns):
    """(constrained, related) transitions of every point, row by row."""
    if table.pulse:
        return [(value, value) for value in rows]
    return [(row, col) for row in rows for col in columns]


def middle(earlier, later):
    return round((earlier + later) / 2, DIGITS)


# -----------------------------------------------------------------------------
# Midpoints of the grid cells and their edges
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Midpoint:
    kind: str               # centre of a cell, or an edge along the constrained or the related axis
    constrained: float      # ns
    related: float          # ns
    bilinear: float         # ns, the table's value there
    value: float            # ns, probed
    cell: tuple = (0, 0)    # row and column of the grid point at the low end of it

    def describe(self):
        what = "centre" if self.kind == "centre" else f"{self.kind} edge"
        return (f"{what} {self.constrained:g} / {self.related:g} ns, table {self.bilinear * 1e3:.2f} ps, probed at "
                f"{self.value * 1e3:.2f} ps")


def margin(value):
    return max(MARGIN_SHARE * abs(value), MARGIN_FLOOR)


def _axis(index, name):
    if not isinstance(index, (list, tuple)) or len(index) < 2:
        raise CharzError(f"{name} index {index!r} has fewer than two points")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in index):
        raise CharzError(f"{name} index {index!r} holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise CharzError(f"{name} index {index!r} does not ascend")


def _point(kind, constrained, related, bilinear, cell):
    return Midpoint(kind, constrained, related, bilinear, bilinear + margin(bilinear), cell)


def midpoints(values, rows, columns, pulse):
    """Centre of every grid cell and midpoint of every cell edge, at the interpolated value and probed on the safe side.

    A pulse-width table has one axis, so its cells have centres only.
    """
    _axis(rows, "row")
    if not pulse:
        _axis(columns, "column")
    shape = (1, len(rows)) if pulse else (len(rows), len(columns))
    if not isinstance(values, (list, tuple)) or len(values) != shape[0] or \
            any(not isinstance(row, (list, tuple)) or len(row) != shape[1] for row in values):
        raise CharzError(f"table is not {shape[0]} x {shape[1]}")
    for row in values:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharzError(f"table value {value!r} is not a finite number")

    if pulse:
        return [_point("centre", middle(low, high), middle(low, high), (values[0][col] + values[0][col + 1]) / 2,
                       (0, col)) for col, (low, high) in enumerate(zip(rows, rows[1:]))]
    found = []
    for row, (low, high) in enumerate(zip(rows, rows[1:])):
        for col, (left, right) in enumerate(zip(columns, columns[1:])):
            bilinear = (values[row][col] + values[row][col + 1] + values[row + 1][col] + values[row + 1][col + 1]) / 4
            found.append(_point("centre", middle(low, high), middle(left, right), bilinear, (row, col)))
    for row, (low, high) in enumerate(zip(rows, rows[1:])):
        for col, related in enumerate(columns):
            found.append(_point("constrained", middle(low, high), related,
                                (values[row][col] + values[row + 1][col]) / 2, (row, col)))
    for row, constrained in enumerate(rows):
        for col, (left, right) in enumerate(zip(columns, columns[1:])):
            found.append(_point("related", constrained, middle(left, right),
                                (values[row][col] + values[row][col + 1]) / 2, (row, col)))
    return found


def failing(prober, points, references):
    """The midpoints that fail their probe, all probed in one deck."""
    outcomes = prober.probes([(point.value, point.constrained, point.related, references[point.related])
                              for point in points])
    return [point for point, outcome in zip(points, outcomes) if not outcome.passed]


def refined(rows, columns, failed, pulse):
    """The index split through every failed midpoint along its edge's axis.

    A failed centre whose cell has no failed edge is split on both axes, because the shortfall then
    lies in the cell's twist and not along one axis.
    """
    if pulse:
        rows = tuple(sorted(set(rows) | {point.constrained for point in failed}))
        return rows, rows
    new_rows = {point.constrained for point in failed if point.kind == "constrained"}
    new_columns = {point.related for point in failed if point.kind == "related"}
    edges = {(point.kind, point.cell) for point in failed if point.kind != "centre"}
    for point in failed:
        if point.kind != "centre":
            continue
        row, col = point.cell
        bounding = {("constrained", (row, col)), ("constrained", (row, col + 1)),
                    ("related", (row, col)), ("related", (row + 1, col))}
        if not bounding & edges:
            new_rows.add(point.constrained)
            new_columns.add(point.related)
    return tuple(sorted(set(rows) | new_rows)), tuple(sorted(set(columns) | new_columns))


# -----------------------------------------------------------------------------
# Committed values
# -----------------------------------------------------------------------------

def committed(path, cell, index=CONSTRAINT_INDEX):
    """{(pin, related, timing_type, edge): (rows, columns, [[ns]])} of a cell in a committed Liberty file.

    No file, or no such cell in it, gives no values, so every search runs in full. A table whose
    index leaves out a point of `index` is left out for the same reason.
    """
    path = Path(path) if path else None
    if path is None or not path.is_file():
        return {}

    def fail(item, reason):
        raise CharzError(f"{path} line {item.line}: {reason}")

    try:
        library = liberty_read.read(path, CharzError)
    except liberty_read.LibertyError as error:
        raise CharzError(str(error)) from None
    groups = [group for group in library.children("cell") if group.args and group.args[0] == cell]
    if not groups:
        return {}
    templates = {group.args[0]: group for group in library.children("lu_table_template") if group.args}

    found = {}
    for pin in groups[0].children("pin"):
        for timing in pin.children("timing"):
            related = timing.attribute("related_pin")
            kind = timing.attribute("timing_type")
            if related is None or kind is None:
                continue
            for edge in ("rise", "fall"):
                for group in timing.children(f"{edge}_constraint")[:1]:
                    where = f"{cell} pin {pin.args[0]} {edge}_constraint"
                    values = liberty_read.table(group, templates, where, fail)
                    if any(not set(index) <= set(axis) for axis in values.indices):
                        log.info("%s line %d: another index, so no warm start", path, group.line)
                        continue
                    rows = values.indices[0]
                    columns = values.indices[1] if len(values.indices) == 2 else rows
                    key = (pin.args[0], related.value.strip('"'), kind.value.strip('"'), edge)
                    found[key] = (rows, columns, [list(row) for row in values.rows])
    return found


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

def characterise_table(flop, corner, table, folder, warm=None, ngspice="ngspice", index=CONSTRAINT_INDEX):
    """One constraint table in ngspice; warm: (rows, columns, values) of its committed table, or None."""
    began = time.monotonic()
    result = solve_table(Prober(flop, corner, table, folder, ngspice), table, warm, index)
    result.seconds = time.monotonic() - began
    log.info("%s %s %s: %dx%d, %d transients, %d points warm, %d midpoint probes, %d refinements, %.0f s",
             corner.name, flop.name, table.name, len(result.values), len(result.values[0]), result.transients,
             result.warm, result.midpoints, result.rounds, result.seconds)
    return result


def solve_table(prober, table, warm=None, index=CONSTRAINT_INDEX, starts=None):
    """Every point of a table, refined until every midpoint passes.

    warm: (rows, columns, values) of the committed table. The table starts on its index when every
    committed point is confirmed, else on `index`, with the committed values as starts of the
    searches. After each round every centre and edge midpoint is probed, and a failing one splits
    its cell. A table that would pass MAX_POINTS on an axis stops the build.
    """
    flop, corner = prober.flop, prober.corner
    rows, columns = (warm[0], warm[1]) if warm else (tuple(index), tuple(index))
    if table.pulse:
        columns = rows
    committed_values = dict(starts or {})
    if warm:
        for constrained, row in zip(rows, warm[2]):
            for related, value in zip((rows if table.pulse else columns), row):
                committed_values[(related, related) if table.pulse else (constrained, related)] = value
    result = ConstraintTable(table, rows, columns, [])
    solved = {}

    def ensure_references(relateds):
        missing = sorted(set(relateds) - set(result.references))
        if missing:
            result.references.update(prober.references(tuple(missing)))

    def where(point):
        return f"{flop.name} {table.name} at {point[0]:g} and {point[1]:g} ns, {corner.name}"

    while True:
        points = grid(table, rows, columns)
        ensure_references(related for _, related in points)

        # The two warm-start probes of every committed point share one deck and its model load.
        lowest = 0.0 if table.pulse else LOWEST
        pairs = [(point, value) for point in points if point not in solved and point in committed_values
                 for value in (committed_values[point], committed_values[point] - resolution(committed_values[point]))
                 if lowest < value <= HIGHEST]
        known = {}
        if pairs:
            outcomes = prober.probes([(value, *point, result.references[point[1]]) for point, value in pairs])
            known = dict(zip(pairs, outcomes))

        axes = ((0.0,), rows) if table.pulse else (rows, columns)

        def place(point):
            if table.pulse:
                return 0, rows.index(point[0])
            return rows.index(point[0]), columns.index(point[1])

        for point in points:
            if point in solved:
                continue
            guess = extrapolate({place(other): value for other, value in solved.items()}, place(point), axes)
            reference = result.references[point[1]]

            def probe(value, point=point, reference=reference):
                if (point, value) in known:
                    return known[(point, value)]
                return prober.probe(value, point[0], point[1], reference)

            try:
                found = search(probe, guess=guess, committed=committed_values.get(point), zero_fails=table.pulse)
            except SearchError as error:
                raise CharzError(f"{where(point)}: {error}; probes in {prober.folder}") from None
            solved[point] = found.value
            result.probes += found.probes
            result.warm += found.warm

        if table.pulse:
            values = [[solved[(value, value)] for value in rows]]
        else:
            values = [[solved[(row, col)] for col in columns] for row in rows]

        # a committed table that no longer holds is searched again from the kit's index
        if warm and result.warm < len(points):
            log.info("%s %s %s: %d of %d committed points confirmed, so the table starts again on the kit's "
                     "index", corner.name, flop.name, table.name, result.warm, len(points))
            restart = solve_table(prober, table, None, index, committed_values)
            restart.probes += result.probes + len(result.references)
            return restart

        # midpoints of the grid cells and their edges, on this index
        found = midpoints(values, rows, columns, table.pulse)
        ensure_references(point.related for point in found)
        failed = failing(prober, found, result.references)
        result.midpoints += len(found)
        if not failed:
            break
        wider_rows, wider_columns = refined(rows, columns, failed, table.pulse)
        if max(len(wider_rows), len(wider_columns)) > MAX_POINTS:
            raise CharzError(f"{flop.name} {table.name}, {corner.name}: {len(failed)} of {len(found)} midpoints fail "
                             f"on the {1 if table.pulse else len(rows)}x{len(columns)} index, and a finer one "
                             f"would pass {MAX_POINTS} points; first {failed[0].describe()}; probes in "
                             f"{prober.folder}")
        log.info("%s %s %s: %d of %d midpoints fail, first %s; index refined to %dx%d", corner.name, flop.name,
                 table.name, len(failed), len(found), failed[0].describe(), 1 if table.pulse else len(wider_rows),
                 len(wider_columns))
        rows, columns = wider_rows, wider_columns
        result.rounds += 1

    result.rows, result.columns, result.values = rows, columns, values
    result.settles = len(prober.states)
    return result
