# -----------------------------------------------------------------------------
# test_charz_step.py    Time step of the characteriser against 1 ps
# -----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from jerkfree.charz import read_corners
from jerkfree.charz.__main__ import arc_points
from jerkfree.charz.cells import library_cell, read_areas
from jerkfree.charz.decks import POINT_MEASURES, STEP, arc_deck
from jerkfree.charz.run import run_all

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LEF       = ROOT / "build" / "lef" / "jerkfree.lef"
FINE      = 1e-12       # s
BOUND     = 0.005       # largest relative delay error against the 1 ps run
SHARE     = 0.05        # largest relative transition error, or
FLOOR     = 2e-12       # s, whichever is larger


def measures(outcome, names):
    assert not outcome.error, outcome.error
    return {(key, name): values[name] for key, values in outcome.points.items() for name in names}


@pytest.mark.slow
def test_step_is_the_coarsest_within_half_a_percent_of_1ps_and_transitions_within_5_percent(tmp_path):
    if not (EXTRACTED / "je_maj3_1.spice").is_file():
        pytest.fail(f"{EXTRACTED / 'je_maj3_1.spice'} is not extracted; run make first")
    cell = library_cell("je_maj3_1", ROOT / "cells", EXTRACTED, read_areas(LEF))
    corner = read_corners(ROOT / "signoff" / "jerkfree.limits.toml", ["typ_1p20V_25C"])[0]

    # one side state of A to Y, the whole table, at 1 ps, the chosen step and the next coarser one
    arc = cell.arcs()[0]
    arc = replace(arc, states=arc.states[:1], edges=arc.edges[:1])
    jobs = [(arc_deck(tmp_path / f"step_{step:g}", cell, corner, arc, step), arc_points(arc), POINT_MEASURES)
            for step in (FINE, STEP, 2 * STEP)]
    outcomes = run_all(jobs, workers=3)
    fine, chosen, coarse = (measures(outcome, ("delay1", "delay2")) for outcome in outcomes)

    def error(found):
        return max(abs(found[key] - fine[key]) / abs(fine[key]) for key in fine)

    print(f"largest delay error against 1 ps: {error(chosen):.3%} at {STEP * 1e12:g} ps, "
          f"{error(coarse):.3%} at {2 * STEP * 1e12:g} ps")
    assert error(chosen) <= BOUND
    assert error(coarse) > BOUND

    # transitions at every point, with light-load edges run again finer
    fine, chosen = (measures(outcome, ("transition1", "transition2")) for outcome in outcomes[:2])
    misses = [key for key in fine if abs(chosen[key] - fine[key]) > max(SHARE * fine[key], FLOOR)]
    worst = max(fine, key=lambda key: abs(chosen[key] - fine[key]) / fine[key])
    print(f"largest transition error against 1 ps: {(chosen[worst] - fine[worst]) * 1e12:+.2f} ps "
          f"({chosen[worst] / fine[worst] - 1:+.2%}) at {' '.join(worst[0][1:])} {worst[1]}")
    assert not misses, misses
