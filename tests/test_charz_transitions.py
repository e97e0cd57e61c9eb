# -----------------------------------------------------------------------------
# test_charz_transitions.py    Light-load transitions against 1 ps runs
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree.charz import read_corners
from jerkfree.charz.__main__ import arc_jobs, flop_arc_jobs
from jerkfree.charz.cells import library_cell, read_areas
from jerkfree.charz.corners import Index
from jerkfree.charz.finestep import FINE, compare, fine_tables, liberty_tables
from jerkfree.charz.flop import library_flop
from jerkfree.charz.run import run_all

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "build" / "lef" / "jerkfree.lef"
LIMITS    = ROOT / "signoff" / "jerkfree.limits.toml"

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


@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    """1 ps tables of every block, all decks on one pool."""
    folder = tmp_path_factory.mktemp("fine")
    areas = read_areas(LEF)
    planned, jobs = [], []
    for number, (name, arc_name, corner_name, transitions, loads) in enumerate(BLOCKS):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"{EXTRACTED / name}.spice is not extracted; run make first")
        corner = read_corners(LIMITS, [corner_name])[0]
        index = Index(transitions, loads)
        if name == "je_dfrtmr_1":
            flop = library_flop(name, ROOT / "cells", EXTRACTED, areas)
            block = flop_arc_jobs(flop, corner, folder / str(number), FINE, index, names=(arc_name,))
        else:
            cell = library_cell(name, ROOT / "cells", EXTRACTED, areas)
            block = arc_jobs(cell, corner, folder / str(number), FINE, index, names=(arc_name,))
        planned.append((corner, index, len(jobs), len(jobs) + len(block)))
        jobs += block
    outcomes = run_all(jobs)
    return [(fine_tables(outcomes[first:last], {corner.name: corner}, index), index)
            for corner, index, first, last in planned]


@pytest.mark.slow
@pytest.mark.parametrize("number", [
    pytest.param(number, id=f"{block[0]}-{block[1]}-{block[2]}",
                 marks=[pytest.mark.xfail(strict=True, reason=TIES[block[:3]])] if block[:3] in TIES else [])
    for number, block in enumerate(BLOCKS)])
def test_light_load_transitions_within_5_percent_or_2ps_of_1ps(fine, number):
    corner = BLOCKS[number][2]
    tables, index = fine[number]
    path = ROOT / "build" / "lib" / f"jerkfree_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")

    rows = [row for row in compare(tables, liberty_tables(path), corner, index, str(path))
            if row["quantity"] == "transition"]
    for row in rows:
        print(f"{row['edge']} {row['transition_ns']:g} ns {row['load_pF']:g} pF: Liberty {row['liberty_ps']:.2f} ps, "
              f"1 ps run {row['fine_ps']:.2f} ps")

    # a flop arc has one output edge, a combinational arc both
    edges = 1 if BLOCKS[number][0] == "je_dfrtmr_1" else 2
    assert len(rows) == edges * len(index.transitions) * len(index.loads)
    assert all(row["within"] for row in rows), [row for row in rows if not row["within"]]
