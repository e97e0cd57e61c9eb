# -----------------------------------------------------------------------------
# constraints.py    Constraint tables of a flop by probe searches
# -----------------------------------------------------------------------------

import logging
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..views import liberty_read
from .corners import CharzError
from .probes import Prober
from .search import HIGHEST, LOWEST, SearchError, extrapolate, resolution, search

log = logging.getLogger("jerkfree.charz")

# constrained and related pin transitions (ns), a subset of the kit's constraint index
CONSTRAINT_INDEX = (0.0186, 0.51636, 2.5074)


@dataclass
class ConstraintTable:
    table: object
    index: tuple
    values: list                        # [row][col] ns; one row for a pulse width
    probes: int = 0
    warm: int = 0                       # points confirmed by their two warm-start probes
    seconds: float = 0.0
    references: dict = field(default_factory=dict)


def points(table, index=CONSTRAINT_INDEX):
    if table.pulse:
        return [(0, col) for col in range(len(index))]
    return [(row, col) for row in range(len(index)) for col in range(len(index))]


# -----------------------------------------------------------------------------
# Committed values
# -----------------------------------------------------------------------------

def committed(path, cell, index=CONSTRAINT_INDEX):
    """{(pin, related, timing_type, edge): [[ns]]} of a cell in a committed Liberty file.

    No file, or no such cell in it, gives no values, so every search runs in full. A table on
    another index is left out for the same reason.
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
                    if any(axis != tuple(index) for axis in values.indices):
                        log.info("%s line %d: another index, so no warm start", path, group.line)
                        continue
                    key = (pin.args[0], related.value.strip('"'), kind.value.strip('"'), edge)
                    found[key] = [list(row) for row in values.rows]
    return found


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

def characterise_table(flop, corner, table, folder, warm=None, ngspice="ngspice", index=CONSTRAINT_INDEX):
    """Every point of one constraint table, each from its committed value where there is one."""
    began = time.monotonic()
    prober = Prober(flop, corner, table, folder, ngspice)
    references = prober.references(index)
    grid = points(table, index)
    axes = ((0.0,), index) if table.pulse else (index, index)
    solved = {}
    result = ConstraintTable(table, index, [], references=references)

    def transitions(row, col):
        return (index[col] if table.pulse else index[row]), index[col]

    # The two warm-start probes of every point share one deck and its model load.
    known = {}
    if warm is not None:
        lowest = 0.0 if table.pulse else LOWEST
        pairs = [(row, col, value) for row, col in grid
                 for value in (warm[row][col], warm[row][col] - resolution(warm[row][col]))
                 if lowest < value <= HIGHEST]
        if pairs:
            outcomes = prober.probes([(value, *transitions(row, col), references[transitions(row, col)[1]])
                                      for row, col, value in pairs])
            known = dict(zip(pairs, outcomes))

    for row, col in grid:
        constrained, related = transitions(row, col)
        reference = references[related]
        guess = extrapolate(solved, (row, col), axes)
        start = warm[row][col] if warm is not None else None

        def probe(value):
            if (row, col, value) in known:
                return known[(row, col, value)]
            return prober.probe(value, constrained, related, reference)

        try:
            found = search(probe, guess=guess, committed=start, zero_fails=table.pulse)
        except SearchError as error:
            raise CharzError(f"{flop.name} {table.name} at {constrained:g} and {related:g} ns, {corner.name}: "
                             f"{error}; probes in {prober.folder}") from None
        solved[(row, col)] = found.value
        result.probes += found.probes
        result.warm += found.warm

    rows = sorted({row for row, _ in grid})
    result.values = [[solved[(row, col)] for col in range(len(index))] for row in rows]
    result.seconds = time.monotonic() - began
    log.info("%s %s %s: %d probes, %d of %d points warm, %.0f s", corner.name, flop.name, table.name,
             result.probes + len(references), result.warm, len(grid), result.seconds)
    return result
