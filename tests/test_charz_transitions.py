# -----------------------------------------------------------------------------
# test_charz_transitions.py    Light-load transitions against 1 ps runs
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree.charz import read_corners
from jerkfree.charz.__main__ import arc_points
from jerkfree.charz.cells import library_cell, read_areas
from jerkfree.charz.corners import CharzError, Index
from jerkfree.charz.decks import POINT_MEASURES, arc_deck
from jerkfree.charz.flop import library_flop
from jerkfree.charz.flopdecks import EDGE_MEASURES, FlopArc, arc_start, flop_arc_deck, flop_arcs
from jerkfree.charz.floplib import flop_arc_tables
from jerkfree.charz.run import run_all
from jerkfree.charz.tables import arc_tables
from jerkfree.views import liberty_read

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "build" / "lef" / "jerkfree.lef"
LIMITS    = ROOT / "signoff" / "jerkfree.limits.toml"
FINE      = 1e-12       # s, largest step of the reference runs
SHARE     = 0.05        # of the 1 ps transition
FLOOR     = 2.0         # ps

# cell, arc, corner, input transitions (ns) and loads (pF) of a two by two block of table points
BLOCKS = [
    ("je_voterr_1", "C_Y", "typ_1p20V_25C", (0.0186, 0.6408), (0.001, 0.0085)),
    ("je_voterr_1", "C_Y", "slow_1p08V_125C", (0.0186, 0.6408), (0.001, 0.0085)),
    ("je_maj3_1", "A_Y", "typ_1p20V_25C", (0.0186, 0.6408), (0.001, 0.0085)),
    ("je_dfrtmr_1", "CLK_Q_fall", "typ_1p20V_25C", (0.0186, 2.5074), (0.001, 0.0085)),
    ("je_dfrtmr_1", "CLK_Q_rise", "typ_1p20V_25C", (0.0186, 2.5074), (0.001, 0.0085)),
    ("je_voterr_1", "A_ERR", "typ_1p20V_25C", (0.0186, 0.174), (0.001, 0.0085)),
]

# A table point holds the transition of the side state with the longest delay. Where two states
# are within a fraction of a ps, the 1 ps run can take the other one, whose transition may differ by
# tens of ps. ERR rising from A at 0.0186 ns and 0.0085 pF is such a point: 88.3 ps written, 110.8 ps
# at 1 ps, with delays 0.04 ps apart.
TIES = {("je_voterr_1", "A_ERR", "typ_1p20V_25C"): "two side states 0.04 ps apart in delay, 22 ps in transition"}


def bound(fine):
    """Largest allowed distance from the 1 ps transition, in ps."""
    return max(SHARE * fine, FLOOR)


# -----------------------------------------------------------------------------
# Liberty entries
# -----------------------------------------------------------------------------

def liberty_transitions(corner, cell, pin, output, timing_type):
    """{edge: {(transition, load): ns}} of one arc in the built Liberty file."""
    path = ROOT / "build" / "lib" / f"jerkfree_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")

    def fail(item, reason):
        raise CharzError(f"{path}:{item.line}: {reason}")

    library = liberty_read.read(path, CharzError)
    templates = {group.args[0]: group for group in library.children("lu_table_template") if group.args}
    group = next((found for found in library.children("cell") if found.args == (cell,)), None)
    assert group is not None, f"{path}: no cell {cell}"
    output_pin = next(found for found in group.children("pin") if found.args == (output,))
    for timing in output_pin.children("timing"):
        related = timing.attribute("related_pin").value.strip('"')
        kind = timing.attribute("timing_type")
        if related != pin or (kind.value.strip('"') if kind else "combinational") != timing_type:
            continue
        found = {}
        for edge in ("rise", "fall"):
            table = liberty_read.table(timing.children(f"{edge}_transition")[0], templates,
                                       f"{cell} {pin} to {output} {edge}_transition", fail)
            transitions, loads = table.indices
            found[edge] = {(transition, load): table.rows[row][col]
                           for row, transition in enumerate(transitions) for col, load in enumerate(loads)}
        return found
    pytest.fail(f"{path}: {cell} has no {timing_type} timing of {output} from {pin}")


# -----------------------------------------------------------------------------
# 1 ps runs
# -----------------------------------------------------------------------------

def decks(folder, name, arc_name, corner, index):
    """(arc, jobs) of one block at 1 ps; a combinational arc is one deck, a flop arc one a side state."""
    if name == "je_dfrtmr_1":
        flop = library_flop(name, ROOT / "cells", EXTRACTED, read_areas(LEF))
        arc = next(arc for arc in flop_arcs(flop) if arc.name == arc_name)
        jobs = []
        for side in range(len(arc.states)):
            expected = [("point", str(side), str(row), str(col))
                        for row in range(len(index.transitions)) for col in range(len(index.loads))]
            start = arc_start(folder, flop, corner, arc, side)
            deck = flop_arc_deck(folder, flop, corner, arc, side, start, FINE, index)
            jobs.append((deck, expected, EDGE_MEASURES))
        return arc, jobs
    cell = library_cell(name, ROOT / "cells", EXTRACTED, read_areas(LEF))
    arc = next(arc for arc in cell.arcs() if arc.name == arc_name)
    return arc, [(arc_deck(folder, cell, corner, arc, FINE, index), arc_points(arc, index), POINT_MEASURES)]


def fine_transitions(arc, outcomes, corner, index):
    """{edge: {(transition, load): ns}} of the slowest side state, as the characteriser picks it."""
    for outcome in outcomes:
        assert not outcome.error, outcome.error
    source = outcomes[0].deck.path
    if isinstance(arc, FlopArc):
        per_side = {side: outcome.points for side, outcome in enumerate(outcomes)}
        tables = {arc.output_edge: flop_arc_tables(arc, per_side, corner.vdd, source, index)}
    else:
        tables = arc_tables(arc, outcomes[0].points, corner.vdd, source, index).tables
    return {edge: {(transition, load): grid[row][col].transition
                   for row, transition in enumerate(index.transitions) for col, load in enumerate(index.loads)}
            for edge, grid in tables.items()}


@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    """1 ps transitions of every block, all decks on one pool."""
    folder = tmp_path_factory.mktemp("fine")
    planned, jobs = [], []
    for number, (name, arc_name, corner_name, transitions, loads) in enumerate(BLOCKS):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"{EXTRACTED / name}.spice is not extracted; run make first")
        corner = read_corners(LIMITS, [corner_name])[0]
        index = Index(transitions, loads)
        arc, block_jobs = decks(folder / str(number), name, arc_name, corner, index)
        planned.append((arc, corner, index, len(jobs), len(jobs) + len(block_jobs)))
        jobs += block_jobs
    outcomes = run_all(jobs)
    return [fine_transitions(arc, outcomes[first:last], corner, index)
            for arc, corner, index, first, last in planned]


@pytest.mark.slow
@pytest.mark.parametrize("number", [
    pytest.param(number, id=f"{block[0]}-{block[1]}-{block[2]}",
                 marks=[pytest.mark.xfail(strict=True, reason=TIES[block[:3]])] if block[:3] in TIES else [])
    for number, block in enumerate(BLOCKS)])
def test_light_load_transitions_within_5_percent_or_2ps_of_1ps(fine, number):
    name, arc_name, corner_name = BLOCKS[number][:3]
    pin, output = arc_name.split("_")[:2]
    written = liberty_transitions(corner_name, name, pin, output,
                                  "rising_edge" if name == "je_dfrtmr_1" else "combinational")

    misses = []
    for edge, points in fine[number].items():
        for point, value in points.items():
            ours, reference = written[edge][point] * 1e3, value * 1e3
            line = f"{edge} {point[0]:g} ns {point[1]:g} pF: Liberty {ours:.2f} ps, 1 ps run {reference:.2f} ps"
            print(line)
            if abs(ours - reference) > bound(reference):
                misses.append(line)
    assert not misses, "\n".join(misses)


def test_bound_is_5_percent_above_40ps_and_2ps_below():
    assert bound(60.0) == pytest.approx(3.0)
    assert bound(20.0) == pytest.approx(2.0)
    assert bound(40.0) == pytest.approx(2.0)
