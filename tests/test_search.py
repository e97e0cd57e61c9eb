# -----------------------------------------------------------------------------
# test_search.py    Constraint search against step-function probes
# -----------------------------------------------------------------------------

import math

import pytest

from jerkfree.charz.corners import CharzError
from jerkfree.charz.search import (FLOOR, HIGHEST, LOWEST, Probe, SearchError, extrapolate, resolution,
                                   search)

GRID  = (0.0186, 0.51636, 2.5074)                               # ns
WIDE  = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns
TENTH = 1e-4                                                    # ns, 0.1 ps


def linear(c, x):
    return Probe(x >= c, 10 * (c - x))


def saturating(c, x):
    return Probe(x >= c, math.tanh((c - x) / 0.01))


def unmeasured_below(c, x):
    return Probe(True, 10 * (c - x)) if x >= c else Probe(False, None)


SHAPES = [linear, saturating, unmeasured_below]


def step(c, shape=linear):
    """A probe passing for x >= c that keeps the points it was called at."""
    def probe(x):
        probe.calls.append(x)
        return shape(c, x)
    probe.calls = []
    return probe


def width(result):
    return result.value - max(x for x, outcome in result.history if not outcome.passed)


# -----------------------------------------------------------------------------
# Resolution
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (0.0,     1e-4),
    (0.001,   1e-4),
    (0.0011,  1.1e-4),
    (-0.0027, 2.7e-4),
    (0.01,    1e-3),
    (0.0101,  1e-3),
    (-5.0,    1e-3),
])
def test_resolution(value, expected):
    assert resolution(value) == pytest.approx(expected, rel=1e-12)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("c, guess", [(-1.5, 2.0), (4.0, 0.1), (0.8, None), (-0.6, None)])
def test_edge_outside_the_first_bracket_is_found(c, guess, shape):
    probe = step(c, shape)
    result = search(probe, guess=guess)
    assert c <= result.value <= c + resolution(result.value)
    assert width(result) <= resolution(result.value)
    assert result.probes == len(probe.calls) == len(result.history)
    assert [x for x, _ in result.history] == probe.calls
    assert not result.warm


# The search stops on a bracket within resolution(-2.7 ps) = 0.27 ps, which is wider than the
# 0.1 ps asked of these cases, so those that stop on a wide bracket are expected misses.
def near_zero(misses):
    miss = pytest.mark.xfail(strict=True, reason="resolution(-2.7 ps) is 0.27 ps, not 0.1 ps")
    return [pytest.param(c, shape, marks=[miss] if (c, shape) in misses else [])
            for c in (-0.0027, 0.00005, -0.00005, 0.0) for shape in SHAPES]


@pytest.mark.parametrize("c, shape", near_zero({(-0.0027, saturating), (-0.0027, unmeasured_below)}))
def test_bracket_near_zero_closes_to_a_tenth_of_a_ps(c, shape):
    result = search(step(c, shape))
    assert width(result) <= TENTH


@pytest.mark.parametrize("c, shape", near_zero({(-0.0027, unmeasured_below)}))
def test_value_near_zero_is_within_a_tenth_of_a_ps(c, shape):
    result = search(step(c, shape))
    assert c <= result.value <= c + TENTH


@pytest.mark.parametrize("shape", SHAPES)
def test_minus_2p7ps_ends_within_its_own_resolution(shape):
    c = -0.0027
    result = search(step(c, shape))
    assert width(result) <= resolution(result.value)
    assert c <= result.value <= c + resolution(c)


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("c", [0.3, 5.0])
def test_value_is_within_1ps(c, shape):
    result = search(step(c, shape), guess=c / 2)
    assert c <= result.value <= c + 1e-3
    assert width(result) <= 1e-3


@pytest.mark.parametrize("guess", [None, 1.0])
@pytest.mark.parametrize("c", [5.99, -2.99])
def test_edge_just_inside_the_range_is_found(c, guess):
    result = search(step(c), guess=guess)
    assert c <= result.value <= c + resolution(c)


@pytest.mark.parametrize("guess", [None, 1.0])
@pytest.mark.parametrize("c, missing", [(6.01, "no pass"), (-3.01, "no fail")])
def test_edge_just_past_the_range_fails(c, missing, guess):
    probe = step(c)
    with pytest.raises(SearchError, match=rf"{missing} within \[-3, 6\] ns"):
        search(probe, guess=guess)
    assert all(LOWEST <= x <= HIGHEST for x in probe.calls)


@pytest.mark.parametrize("guess, first", [
    (0.1,  (0.08, 0.12)),
    (0.2,  (0.18, 0.22)),
    (0.3,  (0.27, 0.33)),
    (-0.3, (-0.33, -0.27)),
])
def test_first_bracket_about_a_guess(guess, first):
    probe = step(5.0)
    search(probe, guess=guess)
    assert probe.calls[:2] == pytest.approx(first)


def test_output_never_switching_fails():
    def probe(x):
        return Probe(False, None)
    with pytest.raises(SearchError, match=r"no pass within \[-3, 6\] ns"):
        search(probe, guess=0.2)


def test_narrow_range_is_kept():
    probe = step(0.7)
    with pytest.raises(SearchError, match=r"no pass within \[0, 0.5\] ns"):
        search(probe, guess=2.0, lowest=0.0, highest=0.5)
    assert all(0.0 <= x <= 0.5 for x in probe.calls)


def test_empty_range_fails():
    with pytest.raises(SearchError, match="is empty"):
        search(step(0.1), lowest=1.0, highest=1.0)


# -----------------------------------------------------------------------------
# Warm start
# -----------------------------------------------------------------------------

def test_warm_start_agreeing_takes_two_probes():
    probe = step(0.2497)
    result = search(probe, guess=0.1, committed=0.2503)
    assert (result.value, result.probes, result.warm) == (0.2503, 2, True)
    assert probe.calls == [0.2503, pytest.approx(0.2503 - 0.001)]


@pytest.mark.parametrize("guess", [None, 0.25])
@pytest.mark.parametrize("c", [0.26, 0.24])
def test_warm_start_disagreeing_runs_the_search(c, guess):
    probe = step(c)
    result = search(probe, guess=guess, committed=0.25)
    assert not result.warm
    assert probe.calls[0] == 0.25
    assert c <= result.value <= c + resolution(c)
    assert width(result) <= resolution(result.value)


def test_committed_value_out_of_range_is_not_probed():
    probe = step(5.9)
    result = search(probe, committed=6.5)
    assert not result.warm
    assert all(x <= HIGHEST for x in probe.calls)


def test_warm_start_failing_is_not_probed_below():
    probe = step(0.26)
    search(probe, committed=0.25)
    assert 0.25 - resolution(0.25) not in probe.calls


# -----------------------------------------------------------------------------
# Faulty probes
# -----------------------------------------------------------------------------

def test_probe_error_propagates():
    def probe(x):
        raise RuntimeError("ngspice did not converge")
    with pytest.raises(RuntimeError, match="did not converge"):
        search(probe, guess=0.2)


@pytest.mark.parametrize("outcome, message", [
    (Probe(True, 0.5),          "passed with metric 0.5"),
    (Probe(False, -0.1),        "failed with metric -0.1"),
    (Probe(False, 0.0),         "failed with metric 0"),
    (Probe(True, None),         "passed with no metric"),
    (Probe(True, math.nan),     "metric nan"),
    (Probe(False, math.inf),    "metric inf"),
    (Probe(False, "0.1"),       "metric '0.1'"),
    (Probe(1, -0.1),            "not a Probe"),
    (True,                      "not a Probe"),
    (None,                      "not a Probe"),
])
def test_garbled_probe_fails(outcome, message):
    with pytest.raises(SearchError, match=message):
        search(lambda x: outcome, guess=0.2)


def test_pass_with_zero_metric_is_accepted():
    result = search(lambda x: Probe(x >= 0.1, 0.0 if x >= 0.1 else 1.0), guess=0.2)
    assert 0.1 <= result.value <= 0.1 + resolution(0.1)


@pytest.mark.parametrize("name, arguments", [
    ("guess",           {"guess": math.nan}),
    ("committed value", {"committed": math.nan}),
    ("lowest",          {"lowest": math.nan}),
    ("highest",         {"highest": math.inf}),
])
def test_nan_argument_fails(name, arguments):
    with pytest.raises(SearchError, match=f"{name} is"):
        search(step(0.1), **arguments)


def test_non_monotonic_probe_fails():
    def probe(x):
        return linear(0.1, x) if not 0.2 <= x < 0.3 else Probe(False, 1.0)
    with pytest.raises(SearchError, match=r"passes at 0.18 ns but fails above it at 0.22 ns"):
        search(probe, guess=0.2)


def test_search_error_is_a_charz_error():
    assert issubclass(SearchError, CharzError)


# -----------------------------------------------------------------------------
# Pulse widths
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("guess", [None, 0.01, 0.05, 0.3])
def test_pulse_width_never_probes_zero_or_below(guess):
    probe = step(0.05)
    result = search(probe, guess=guess, zero_fails=True)
    assert all(x > 0 for x in probe.calls)
    assert 0.05 <= result.value <= 0.05 + resolution(0.05)


def test_pulse_width_next_to_zero():
    probe = step(0.00005, unmeasured_below)
    result = search(probe, zero_fails=True)
    assert all(x > 0 for x in probe.calls)
    assert 0.00005 <= result.value <= FLOOR


def test_pulse_width_committed_next_to_zero_is_warm():
    probe = step(0.00005)
    result = search(probe, committed=0.00008, zero_fails=True)
    assert (result.value, result.probes, result.warm) == (0.00008, 1, True)


# -----------------------------------------------------------------------------
# Probe counts
# -----------------------------------------------------------------------------

# Bracket 0.22 to 0.26 ns takes 3 probes. A linear metric then takes one secant probe on c and
# one guard probe 0.9 ps below it. Bisection of the 40 ps bracket to 1 ps takes 6 more, and the
# secant on a saturating metric is held to the same bound.
@pytest.mark.parametrize("shape, bound", [(linear, 5), (saturating, 9), (unmeasured_below, 9)])
def test_typical_probe_count(shape, bound):
    result = search(step(0.25, shape), guess=0.2)
    print(f"{shape.__name__}: {result.probes} probes")
    assert result.probes <= bound
    assert 0.25 <= result.value <= 0.251


# -----------------------------------------------------------------------------
# Extrapolation
# -----------------------------------------------------------------------------

def both_orders(solved):
    return [dict(solved), dict(reversed(list(solved.items())))]


def line(x1, v1, x2, v2, x):
    return v1 + (v2 - v1) * (x - x1) / (x2 - x1)


def test_extrapolate_along_a_row():
    for solved in both_orders({(0, 0): 0.1, (0, 1): 0.2}):
        assert extrapolate(solved, (0, 2), (GRID, GRID)) == pytest.approx(line(GRID[0], 0.1, GRID[1], 0.2, GRID[2]))


def test_extrapolate_along_a_column():
    for solved in both_orders({(1, 2): 0.3, (2, 2): 0.1}):
        assert extrapolate(solved, (0, 2), (GRID, GRID)) == pytest.approx(line(GRID[1], 0.3, GRID[2], 0.1, GRID[0]))


def test_interpolate_between_neighbours():
    for solved in both_orders({(1, 0): 0.2, (1, 2): 0.6}):
        assert extrapolate(solved, (1, 1), (GRID, GRID)) == pytest.approx(line(GRID[0], 0.2, GRID[2], 0.6, GRID[1]))


def test_extrapolate_uses_the_nearest_two_of_three():
    axes = (WIDE, WIDE)
    for solved in both_orders({(0, 1): 0.1, (0, 2): 0.15, (0, 5): 0.9}):
        assert extrapolate(solved, (0, 0), axes) == pytest.approx(line(WIDE[1], 0.1, WIDE[2], 0.15, WIDE[0]))


def test_extrapolate_prefers_the_nearer_line():
    axes = (WIDE, WIDE)
    for solved in both_orders({(3, 4): 0.1, (3, 5): 0.2, (2, 3): 0.5, (4, 3): 0.7}):
        assert extrapolate(solved, (3, 3), axes) == pytest.approx(line(WIDE[2], 0.5, WIDE[4], 0.7, WIDE[3]))
    for solved in both_orders({(3, 1): 0.1, (3, 0): 0.2, (4, 3): 0.5, (5, 3): 0.7}):
        assert extrapolate(solved, (3, 3), axes) == pytest.approx(line(WIDE[4], 0.5, WIDE[5], 0.7, WIDE[3]))


def test_extrapolate_tie_goes_to_the_row():
    axes = (WIDE, WIDE)
    for solved in both_orders({(3, 2): 0.1, (3, 4): 0.3, (2, 3): 0.5, (4, 3): 0.9}):
        assert extrapolate(solved, (3, 3), axes) == pytest.approx(line(WIDE[2], 0.1, WIDE[4], 0.3, WIDE[3]))


def test_extrapolate_tie_on_a_row_goes_to_the_lower_index():
    axes = (WIDE, WIDE)
    for solved in both_orders({(0, 0): 0.1, (0, 4): 0.8, (0, 3): 0.4}):
        assert extrapolate(solved, (0, 2), axes) == pytest.approx(line(WIDE[3], 0.4, WIDE[0], 0.1, WIDE[2]))


def test_extrapolate_from_one_point():
    assert extrapolate({(0, 1): 0.3}, (0, 0), (GRID, GRID)) == 0.3
    for solved in both_orders({(0, 2): 0.3, (1, 0): 0.6}):
        assert extrapolate(solved, (0, 0), (GRID, GRID)) == 0.6
    for solved in both_orders({(0, 1): 0.3, (1, 0): 0.6}):
        assert extrapolate(solved, (0, 0), (GRID, GRID)) == 0.3


def test_extrapolate_from_off_the_lines():
    for solved in both_orders({(2, 2): 0.3, (1, 1): 0.6}):
        assert extrapolate(solved, (0, 0), (GRID, GRID)) == 0.6


def test_extrapolate_from_nothing():
    assert extrapolate({}, (0, 0), (GRID, GRID)) is None


@pytest.mark.parametrize("solved, target, message", [
    ({(0, 1): 0.3}, (0, 1),    "solved already"),
    ({(0, 1): 0.3}, (0, 3),    "not on the 3x3 grid"),
    ({(0, 1): 0.3}, (-1, 0),   "not on the 3x3 grid"),
    ({(3, 1): 0.3}, (0, 0),    "not on the 3x3 grid"),
    ({(0, 1): 0.3}, (0,),      "not on the 3x3 grid"),
    ({(0, 1): math.nan}, (0, 0), "is nan"),
])
def test_extrapolate_garbled_input_fails(solved, target, message):
    with pytest.raises(SearchError, match=message):
        extrapolate(solved, target, (GRID, GRID))
