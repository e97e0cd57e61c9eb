# -----------------------------------------------------------------------------
# test_constraint_midpoints.py    Midpoint probes and index refinement
# -----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from jerkfree.charz.constraints import (CONSTRAINT_INDEX, MARGIN_FLOOR, MARGIN_SHARE, MAX_POINTS, failing,
                                        margin, midpoints, refined, solve_table)
from jerkfree.charz.corners import CharzError
from jerkfree.charz.floplib import _constraint, flop_templates
from jerkfree.charz.probes import Table
from jerkfree.charz.search import Probe
from jerkfree.views import liberty_read

SETUP = Table("D", "CLK", "setup_rising", "rise")
PULSE = Table("CLK", "CLK", "min_pulse_width", "rise")
INDEX = (0.0186, 0.51636, 1.263, 2.5074)         # ns

# made-up setup table (ns), rows by D transition, columns by CLK transition
TABLE = [[0.10, 0.08, 0.06, 0.05],
         [0.12, 0.10, 0.09, 0.07],
         [0.20, 0.16, 0.14, 0.12],
         [0.30, 0.25, 0.22, 0.20]]


class Boundary:
    """A prober whose probes pass at and above boundary(constrained, related), in ns."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.flop = SimpleNamespace(name="je_dfrtmr_1")
        self.corner = SimpleNamespace(name="typ_1p20V_25C")
        self.folder = "runs"
        self.states = {}
        self.seen = []

    def references(self, relateds):
        return {related: 0.3 for related in relateds}

    def probes(self, points):
        self.seen += points
        shortfalls = [self.boundary(constrained, related) - value for value, constrained, related, _ in points]
        return [Probe(shortfall <= 0, shortfall) for shortfall in shortfalls]

    def probe(self, value, constrained, related, reference):
        return self.probes([(value, constrained, related, reference)])[0]


def references():
    middles = [round((a + b) / 2, 5) for a, b in zip(INDEX, INDEX[1:])]
    return {related: 0.3 for related in list(INDEX) + middles}


def kind(found, name):
    return [point for point in found if point.kind == name]


# -----------------------------------------------------------------------------
# Midpoints and their values
# -----------------------------------------------------------------------------

def test_every_cell_has_its_centre_at_the_bilinear_value():
    found = kind(midpoints(TABLE, INDEX, INDEX, pulse=False), "centre")
    assert len(found) == 9
    middle = found[4]
    assert middle.constrained == pytest.approx((0.51636 + 1.263) / 2)
    assert middle.related == pytest.approx((0.51636 + 1.263) / 2)
    assert middle.bilinear == pytest.approx((0.10 + 0.09 + 0.16 + 0.14) / 4)
    assert found[2].constrained == pytest.approx((0.0186 + 0.51636) / 2)
    assert found[2].related == pytest.approx((1.263 + 2.5074) / 2)


def test_every_cell_edge_has_its_midpoint_at_the_linear_value():
    found = midpoints(TABLE, INDEX, INDEX, pulse=False)
    along_constrained, along_related = kind(found, "constrained"), kind(found, "related")
    assert len(along_constrained) == len(along_related) == 12
    edge = next(point for point in along_constrained if point.cell == (1, 2))
    assert (edge.constrained, edge.related) == (pytest.approx((0.51636 + 1.263) / 2), 1.263)
    assert edge.bilinear == pytest.approx((0.09 + 0.14) / 2)
    edge = next(point for point in along_related if point.cell == (2, 0))
    assert (edge.constrained, edge.related) == (1.263, pytest.approx((0.0186 + 0.51636) / 2))
    assert edge.bilinear == pytest.approx((0.20 + 0.16) / 2)


def test_pulse_width_midpoints_lie_between_neighbouring_points():
    found = midpoints([[0.15, 0.4, 0.6, 0.83]], INDEX, INDEX, pulse=True)
    assert [point.bilinear for point in found] == pytest.approx([0.275, 0.5, 0.715])
    assert all(point.constrained == point.related and point.kind == "centre" for point in found)


@pytest.mark.parametrize("value, probed", [
    (0.1, 0.1 + MARGIN_SHARE * 0.1),            # 5 % of a positive value
    (-0.1, -0.1 + MARGIN_SHARE * 0.1),          # 5 % of a negative value, still later
    (0.01, 0.01 + MARGIN_FLOOR),                # 2 ps floor
    (-0.01, -0.01 + MARGIN_FLOOR),
    (0.0, MARGIN_FLOOR),
])
def test_midpoint_is_probed_on_the_safe_side(value, probed):
    assert value + margin(value) == pytest.approx(probed)
    found = midpoints([[value] * 4 for _ in range(4)], INDEX, INDEX, pulse=False)
    assert all(point.value == pytest.approx(probed) for point in found)


# -----------------------------------------------------------------------------
# Pass and fail of one round
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table", [TABLE, [[-value for value in row] for row in TABLE]])
def test_midpoint_just_inside_the_margin_passes(table):
    limits = {(point.constrained, point.related): point.value - 1e-6
              for point in midpoints(table, INDEX, INDEX, False)}
    prober = Boundary(lambda constrained, related: limits[(constrained, related)])
    found = midpoints(table, INDEX, INDEX, False)
    assert len(found) == 33 and not failing(prober, found, references()) and len(prober.seen) == 33


@pytest.mark.parametrize("table", [TABLE, [[-value for value in row] for row in TABLE]])
@pytest.mark.parametrize("which", ["centre", "constrained", "related"])
def test_midpoint_just_past_the_margin_fails(table, which):
    late = kind(midpoints(table, INDEX, INDEX, False), which)[5]
    prober = Boundary(lambda constrained, related: late.value + 1e-6
                      if (constrained, related) == (late.constrained, late.related) else -1.0)
    assert failing(prober, midpoints(table, INDEX, INDEX, False), references()) == [late]


def test_failed_edge_splits_its_axis_and_a_lone_centre_both():
    found = midpoints(TABLE, INDEX, INDEX, False)
    centre = kind(found, "centre")[4]                                            # cell (1, 1)
    below = next(point for point in kind(found, "constrained") if point.cell == (1, 1))
    left = next(point for point in kind(found, "related") if point.cell == (2, 2))

    rows, columns = refined(INDEX, INDEX, [below], pulse=False)
    assert rows == tuple(sorted(INDEX + (below.constrained,))) and columns == INDEX
    rows, columns = refined(INDEX, INDEX, [left], pulse=False)
    assert rows == INDEX and columns == tuple(sorted(INDEX + (left.related,)))
    rows, columns = refined(INDEX, INDEX, [centre, below], pulse=False)
    assert rows == tuple(sorted(INDEX + (below.constrained,))) and columns == INDEX
    rows, columns = refined(INDEX, INDEX, [centre], pulse=False)
    assert centre.constrained in rows and centre.related in columns


def test_pulse_width_splits_its_one_axis():
    late = midpoints([[0.15, 0.4, 0.6, 0.83]], INDEX, INDEX, True)[0]
    rows, columns = refined(INDEX, INDEX, [late], pulse=True)
    assert rows == columns == tuple(sorted(INDEX + (late.constrained,)))


# -----------------------------------------------------------------------------
# Whole tables on a made-up boundary
# -----------------------------------------------------------------------------

def plane(constrained, related):
    return 0.05 + 0.3 * constrained - 0.1 * related


def bent(constrained, related):
    """A setup that bends below 0.5 ns of D and is straight above, as je_dfrtmr_1's mostly does."""
    below = min(constrained, 0.5)
    return 0.2 + 0.35 * below - 0.3 * below ** 2 + 0.05 * max(constrained - 0.5, 0.0) - 0.1 * related


def saddle(constrained, related):
    """Bent down along D and up along CLK below 0.5 ns, so a centre passes while an edge fails."""
    along, across = min(constrained, 0.5), min(related, 0.5)
    return 0.2 + 0.35 * along - 0.3 * along ** 2 - 0.25 * across + 0.3 * across ** 2


def test_flat_boundary_keeps_the_kit_index():
    result = solve_table(Boundary(plane), SETUP)
    assert (result.rows, result.columns, result.rounds) == (INDEX, INDEX, 0)
    assert all(value >= plane(row, col) - 1e-12 for row, values in zip(INDEX, result.values)
               for col, value in zip(INDEX, values))


def test_bent_boundary_is_refined_along_its_bend_until_every_midpoint_passes():
    result = solve_table(Boundary(bent), SETUP)
    assert result.rounds >= 1 and 0.26748 in result.rows and len(result.rows) <= MAX_POINTS
    assert result.columns == INDEX
    for point in midpoints(result.values, result.rows, result.columns, False):
        assert point.value >= bent(point.constrained, point.related)


def test_edge_that_fails_under_a_passing_centre_is_refined():
    centre = kind(midpoints([[saddle(row, col) for col in INDEX] for row in INDEX], INDEX, INDEX, False),
                  "centre")[0]
    assert centre.value >= saddle(centre.constrained, centre.related)
    result = solve_table(Boundary(saddle), SETUP)
    assert 0.26748 in result.rows
    for point in midpoints(result.values, result.rows, result.columns, False):
        assert point.value >= saddle(point.constrained, point.related)


def test_refined_pulse_width_keeps_one_row():
    result = solve_table(Boundary(lambda constrained, related: 0.1 + 0.3 * (1 - math.exp(-constrained / 0.8))), PULSE)
    assert result.rounds >= 1 and len(result.values) == 1 and result.columns == result.rows
    assert len(result.values[0]) == len(result.rows)


def test_boundary_that_no_index_resolves_stops_the_build():
    # a square-root bend that starts just below the first index point: each split leaves a
    # midpoint short by more than 2 ps
    def root(constrained, related):
        return math.sqrt(constrained - 0.0185)

    with pytest.raises(CharzError, match=f"finer one would pass {MAX_POINTS} points; first"):
        solve_table(Boundary(root), SETUP)


def test_refined_committed_table_is_confirmed_warm():
    cold = solve_table(Boundary(bent), SETUP)
    warm = solve_table(Boundary(bent), SETUP, (cold.rows, cold.columns, cold.values))
    assert warm.rounds == 0 and warm.warm == len(cold.rows) * len(cold.columns)
    assert warm.values == cold.values and (warm.rows, warm.columns) == (cold.rows, cold.columns)


def test_committed_table_that_no_longer_holds_starts_again_on_the_kit_index():
    bent_table = solve_table(Boundary(bent), SETUP)
    assert len(bent_table.rows) > len(INDEX)
    flat = solve_table(Boundary(plane), SETUP, (bent_table.rows, bent_table.columns, bent_table.values))
    assert (flat.rows, flat.columns) == (INDEX, INDEX)
    for row, cold_row in zip(flat.values, solve_table(Boundary(plane), SETUP).values):
        assert row == pytest.approx(cold_row, abs=1e-3)         # within a search resolution


def test_kit_index_is_the_start():
    assert CONSTRAINT_INDEX == INDEX


# -----------------------------------------------------------------------------
# Garbled tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table, pulse, message", [
    (TABLE[:3], False, "not 4 x 4"),
    ([row[:3] for row in TABLE], False, "not 4 x 4"),
    (TABLE, True, "not 1 x 4"),
    ([[0.1, math.nan, 0.2, 0.3]], True, "nan is not a finite number"),
    ([[0.1, "0.2", 0.2, 0.3]], True, "'0.2' is not a finite number"),
    ([[0.1, None, 0.2, 0.3]], True, "None is not a finite number"),
    ("0.1, 0.2", True, "not 1 x 4"),
])
def test_garbled_table_fails(table, pulse, message):
    with pytest.raises(CharzError, match=message):
        midpoints(table, INDEX, INDEX, pulse)


@pytest.mark.parametrize("rows, message", [
    ((0.0186, 1.263, 0.51636, 2.5074), "does not ascend"),
    ((0.0186,), "fewer than two points"),
    ((0.0186, math.inf), "not a finite number"),
])
def test_garbled_index_fails(rows, message):
    with pytest.raises(CharzError, match=message):
        midpoints([[0.1] * len(rows)], rows, rows, True)


# -----------------------------------------------------------------------------
# Liberty of a refined table
# -----------------------------------------------------------------------------

def test_refined_table_is_written_on_its_own_index(tmp_path):
    result = solve_table(Boundary(bent), SETUP)
    lines = _constraint("rise_constraint", "CONSTRAINT_4x4", result, 0)
    text = "library (case) {\n" + "\n".join(flop_templates()) + "\n" + "\n".join(lines) + "\n}\n"
    path = tmp_path / "case.lib"
    path.write_text(text)
    library = liberty_read.read(path, CharzError)
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    group = library.children("rise_constraint")[0]
    table = liberty_read.table(group, templates, "case", lambda item, reason: pytest.fail(reason))
    assert table.indices == (result.rows, result.columns)
    for written, found in zip(table.rows, result.values):
        assert list(written) == pytest.approx(found, abs=1e-6)
