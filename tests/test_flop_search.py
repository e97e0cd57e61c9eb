# -----------------------------------------------------------------------------
# test_flop_search.py    Constraint searches on the extracted flop
# -----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from jerkfree.charz.cells import read_areas
from jerkfree.charz.corners import read_corners
from jerkfree.charz.flop import library_flop
from jerkfree.charz.probes import MIN_WINDOW, WINDOW, Prober, Table, judge, scenario
from jerkfree.charz.search import resolution, search

ROOT     = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "extracted"
LEF      = ROOT / "build" / "lef" / "jerkfree.lef"
FAST     = 0.0186           # ns, both transitions of the probes here
SETUP    = Table("D", "CLK", "setup_rising", "rise")
REMOVAL  = Table("RESET_B", "CLK", "removal_rising", "rise")

@pytest.fixture(scope="module")
def corner():
    return read_corners(ROOT / "signoff" / "jerkfree.limits.toml", ["typ_1p20V_25C"])[0]


@pytest.fixture(scope="module")
def flop():
    return library_flop("je_dfrtmr_1", ROOT / "cells", NETLISTS, read_areas(LEF))


def slowed(flop, copy, folder):
    """The flop with the nMOS pair of one copy's master input NAND at half width, in a scratch netlist."""
    nodes = rf"(?:d{copy}n|d{copy}n_pd_1|VSS)"
    pattern = re.compile(rf"^(X\S+ {nodes} (?:D|RESET_B) {nodes} VSS sg13_lv_nmos .*\bw=)([0-9.]+)u")
    lines, halved = [], 0
    for line in flop.netlist.read_text().splitlines():
        match = pattern.match(line)
        if match:
            line = f"{match.group(1)}{float(match.group(2)) / 2:g}u" + line[match.end():]
            halved += 1
        lines.append(line)
    assert halved == 2, f"copy {copy} has {halved} nMOS in its master input NAND in {flop.netlist}"
    path = Path(folder) / f"slow_copy{copy}.spice"
    path.write_text("\n".join(lines) + "\n")
    return replace(flop, netlist=path)


def setup_search(flop, corner, folder, copies=None):
    """Setup of D rising at the fastest transitions, judged on Q and the given copies."""
    judged = flop if copies is None else replace(flop, copies=copies)
    prober = Prober(judged, corner, SETUP, folder)
    reference = prober.reference(FAST)
    return search(lambda value: prober.probe(value, FAST, FAST, reference), guess=0.11), prober, reference


# -----------------------------------------------------------------------------
# Pass rules in ngspice
# -----------------------------------------------------------------------------

@pytest.mark.slow
def test_failed_measure_is_a_fail(flop, corner, tmp_path):
    # D moves half a nanosecond after the clock, so Q never crosses and the delay measure fails.
    prober = Prober(flop, corner, SETUP, tmp_path)
    reference = prober.reference(FAST)
    result = prober.probe(-0.5, FAST, FAST, reference)
    assert not result.passed and result.metric is None


@pytest.mark.slow
def test_removal_fails_where_q_switches(flop, corner, tmp_path):
    # Reset released half a nanosecond ahead of the clock, so the flop takes D = 1: the wrong outcome.
    prober = Prober(flop, corner, REMOVAL, tmp_path)
    reference = prober.reference(FAST)
    early = prober.probe(-0.5, FAST, FAST, reference)
    late = prober.probe(0.5, FAST, FAST, reference)
    assert not early.passed and early.metric > 0
    assert late.passed


# -----------------------------------------------------------------------------
# Copy rule
# -----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("copy", [1, 3])
def test_slow_copy_sets_the_setup(flop, corner, tmp_path, copy):
    slow = slowed(flop, copy, tmp_path)
    with ThreadPoolExecutor(3) as pool:
        whole = pool.submit(setup_search, slow, corner, tmp_path / "whole")
        alone = pool.submit(setup_search, slow, corner, tmp_path / "alone", (f"q{copy}",))
        nominal = pool.submit(setup_search, flop, corner, tmp_path / "nominal")
        (whole, prober, reference), (alone, _, _), (nominal, _, _) = (whole.result(), alone.result(),
                                                                       nominal.result())

    # written value: that of the slow copy judged alone, beyond that of the flop as drawn
    assert abs(whole.value - alone.value) <= resolution(whole.value)
    assert whole.value > nominal.value + resolution(nominal.value)

    # at the value of the flop as drawn, Q switches on the other two copies while the slow one keeps
    # its old level to the end of the window
    sample = scenario(slow, SETUP, nominal.value, FAST, FAST, corner.vdd)
    path, values, delay = prober.run(sample, max(WINDOW * reference, MIN_WINDOW), "slow copy")
    assert delay and values["end_q"] > 0.9 * corner.vdd and values[f"end_q{copy}"] < 0.1 * corner.vdd, path
    assert not prober.probe(nominal.value, FAST, FAST, reference).passed


# -----------------------------------------------------------------------------
# Start state
# -----------------------------------------------------------------------------

class OperatingPointStart(Prober):
    """Probes started as before the settling run: an operating point with .ic on the storage nodes alone."""

    def write(self, path, runs, title):
        super().write(path, runs, title)
        sample = runs[0][0]
        start = self.flop.initial(sample.start, self.corner.vdd, sample.clock_high)
        path.write_text(re.sub(r"^\.ic .*$", start, path.read_text(), count=1, flags=re.MULTILINE))


def fall_search(prober):
    reference = prober.reference(FAST)
    return search(lambda value: prober.probe(value, FAST, FAST, reference), guess=0.015), reference


@pytest.mark.slow
def test_clocked_start_and_operating_point_differ(flop, corner, tmp_path):
    # D falling at the fastest transitions, typical corner: the case of the table re-simulated apart
    table = Table("D", "CLK", "setup_rising", "fall")
    clocked = Prober(flop, corner, table, tmp_path / "clocked")
    operating = OperatingPointStart(flop, corner, table, tmp_path / "operating")
    with ThreadPoolExecutor(2) as pool:
        first, second = pool.submit(fall_search, clocked), pool.submit(fall_search, operating)
        (clocked_result, reference), (operating_result, _) = first.result(), second.result()

    state = next(iter(clocked.states.values()))
    print(f"setup of D falling at {FAST} / {FAST} ns, {corner.name}: {clocked_result.value * 1e3:.2f} ps from the "
          f"clocked start, {operating_result.value * 1e3:.2f} ps from the operating point; m2_pu_1 settles at "
          f"{state['m2_pu_1']:.3f} V")
    assert clocked_result.value > operating_result.value + resolution(operating_result.value)

    # at the operating point's value the clocked start fails
    sample = scenario(flop, table, operating_result.value, FAST, FAST, corner.vdd)
    path, values, delay = clocked.run(sample, max(WINDOW * reference, MIN_WINDOW), "operating-point value")
    print(f"at {operating_result.value * 1e3:.2f} ps from the clocked start: delay "
          f"{delay * 1e12 if delay else float('nan'):.1f} ps against {reference * 1e3:.1f} ps, ends "
          + " ".join(f"{name} {values[f'end_{name}']:.3f} V" for name in ["q", *flop.copies]))
    assert not judge(sample, values, delay, reference, corner.vdd, ["q", *flop.copies], path).passed, path


# -----------------------------------------------------------------------------
# Removal judged on the copies
# -----------------------------------------------------------------------------

@pytest.mark.slow
def test_removal_that_flips_one_copy_under_a_steady_q_is_a_fail(flop, tmp_path):
    # signoff's arcs item at this point judges Q alone and finds the cell working at -214 ps,
    # where one copy has taken D although the vote holds Q low
    slow = read_corners(ROOT / "signoff" / "jerkfree.limits.toml", ["slow_1p08V_125C"])[0]
    prober = Prober(flop, slow, REMOVAL, tmp_path)
    reference = prober.reference(0.39192)
    sample = scenario(flop, REMOVAL, -0.214, 0.51636, 0.39192, slow.vdd)
    path, values, delay = prober.run(sample, max(WINDOW * reference, MIN_WINDOW), "removal at -214 ps")
    assert values["high_q"] < 0.1 * slow.vdd, path
    assert max(values[f"high_{copy}"] for copy in flop.copies) > 0.9 * slow.vdd, path
    assert not judge(sample, values, delay, reference, slow.vdd, ["q", *flop.copies], path).passed, path
