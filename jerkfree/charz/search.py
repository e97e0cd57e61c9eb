# -----------------------------------------------------------------------------
# search.py    Bracket search for one timing constraint
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .corners import CharzError

LOWEST, HIGHEST       = -3.0, 6.0           # ns
FLOOR, CEILING, SHARE = 1e-4, 1e-3, 0.1     # ns, ns, share of |value|

SPAN = 0.02     # ns, least half width of the first bracket about a guess
SCAN = 0.025    # ns, first step of the scan without a guess
NEAR = 0.9      # share of a resolution step kept between a probe and an end


@dataclass(frozen=True)
class Probe:
    passed: bool
    metric: float | None    # <= 0 on a pass, > 0 on a fail, None if not measured (a fail)


class SearchError(CharzError):
    pass


@dataclass
class Result:
    value: float            # ns, passing end
    probes: int
    warm: bool
    history: list = field(default_factory=list)


def resolution(value):
    return max(FLOOR, min(CEILING, SHARE * abs(value)))


def checked(x, result):
    if not isinstance(result, Probe) or not isinstance(result.passed, bool):
        raise SearchError(f"probe at {x:g} ns returned {result!r}, not a Probe")
    metric = result.metric
    if metric is None:
        if result.passed:
            raise SearchError(f"probe at {x:g} ns passed with no metric")
        return result
    if isinstance(metric, bool) or not isinstance(metric, (int, float)) or not math.isfinite(metric):
        raise SearchError(f"probe at {x:g} ns returned metric {metric!r}")
    if result.passed != (metric <= 0):
        raise SearchError(f"probe at {x:g} ns {'passed' if result.passed else 'failed'} with metric {metric:g}")
    return result


class Bracket:
    """Least passing and greatest failing point seen, each as (x, metric)."""

    def __init__(self, probe, lowest, highest, zero_fails):
        self.probe = probe
        self.lowest, self.highest = lowest, highest
        self.zero_fails = zero_fails
        self.history = []
        self.passing = None
        self.failing = (0.0, None) if zero_fails else None

    def measure(self, x):
        if math.isnan(x):
            raise SearchError("probe point is NaN")
        if self.zero_fails and x <= 0:
            return False
        for seen, result in self.history:
            if seen == x:
                return result.passed

        result = checked(x, self.probe(x))
        self.history.append((x, result))
        if result.passed and (self.passing is None or x < self.passing[0]):
            self.passing = (x, result.metric)
        if not result.passed and (self.failing is None or x > self.failing[0]):
            self.failing = (x, result.metric)

        if self.passing and self.failing and self.passing[0] <= self.failing[0]:
            raise SearchError(f"probe passes at {self.passing[0]:g} ns but fails above it at "
                              f"{self.failing[0]:g} ns")
        return result.passed

    def clamp(self, x):
        return min(self.highest, max(self.lowest, x))

    def widen(self, step):
        while self.passing is None or self.failing is None:
            if self.passing is None and self.failing[0] >= self.highest:
                raise SearchError(f"no pass within [{self.lowest:g}, {self.highest:g}] ns")
            if self.failing is None and self.passing[0] <= self.lowest:
                raise SearchError(f"no fail within [{self.lowest:g}, {self.highest:g}] ns")
            if self.passing is None:
                self.measure(self.clamp(self.failing[0] + step))
            else:
                self.measure(self.clamp(self.passing[0] - step))
            step *= 2

    def refine(self):
        last = None
        while True:
            (low, low_metric), (high, high_metric) = self.failing, self.passing
            step = resolution(high)
            if high - low <= step:
                return high

            # regula falsi, or bisection without both metrics
            if low_metric is None or high_metric is None:
                x = (low + high) / 2
            else:
                x = low + low_metric * (high - low) / (low_metric - high_metric)

            # A probe is kept most of a resolution step inside either end, so a pass or fail
            # next to an end either closes the bracket or moves that end by 0.9 of a step.
            margin = NEAR * step
            if high - low < 2 * margin:
                x = high - margin
            else:
                x = min(max(x, low + margin), high - margin)
            passed = self.measure(x)

            # Illinois, halving the metric of an end kept twice
            if passed == last:
                end = self.failing if passed else self.passing
                if end[1] is not None:
                    end = (end[0], end[1] / 2)
                if passed:
                    self.failing = end
                else:
                    self.passing = end
            last = passed


def search(probe, guess=None, committed=None, lowest=LOWEST, highest=HIGHEST, zero_fails=False):
    """The least passing x (ns) within the resolution, for a probe that passes for x >= c."""
    for name, value in (("guess", guess), ("committed value", committed), ("lowest", lowest), ("highest", highest)):
        if value is not None and not math.isfinite(value):
            raise SearchError(f"{name} is {value}")
    if zero_fails:
        lowest = 0.0
    if not lowest < highest:
        raise SearchError(f"range [{lowest:g}, {highest:g}] ns is empty")
    bracket = Bracket(probe, lowest, highest, zero_fails)

    # warm start
    # A committed value that fails is not probed below, because a point below it can only fail too.
    if committed is not None and lowest <= committed <= highest:
        below = committed - resolution(committed)
        if bracket.measure(committed) and (below >= lowest or zero_fails) and not bracket.measure(below):
            return Result(committed, len(bracket.history), True, bracket.history)

    # first bracket
    step = SCAN if guess is None else max(SPAN, SHARE * abs(guess))
    if not bracket.history:
        if guess is None:
            bracket.measure(bracket.clamp(0.0))
        else:
            bracket.measure(bracket.clamp(guess - step))
            bracket.measure(bracket.clamp(guess + step))
            step *= 2
    bracket.widen(step)

    value = bracket.refine()
    return Result(value, len(bracket.history), False, bracket.history)


def extrapolate(solved, target, axes):
    """A guess at target from solved points on its row or column, linear in the index values.

    The two nearest points on the row and the two on the column each give a line, the pair
    nearer in grid steps is used, and the row is used on a tie. Without a pair the nearest
    single point on the row or column is used, then the nearest anywhere, and None when
    nothing is solved. Points at the same distance go to the lower index.
    """
    for point, value in [(target, 0.0)] + list(solved.items()):
        if len(point) != 2 or not all(0 <= n < len(axis) for n, axis in zip(point, axes)):
            raise SearchError(f"point {point} is not on the {len(axes[0])}x{len(axes[1])} grid")
        if not math.isfinite(value):
            raise SearchError(f"solved value at {point} is {value}")
    if target in solved:
        raise SearchError(f"point {target} is solved already")
    if not solved:
        return None
    i, j = target

    # pairs on the row and the column
    row    = sorted((abs(b - j), b, value) for (a, b), value in solved.items() if a == i)
    column = sorted((abs(a - i), a, value) for (a, b), value in solved.items() if b == j)
    lines = []
    for order, (points, axis, at) in enumerate(((row, axes[1], j), (column, axes[0], i))):
        if len(points) >= 2:
            (near, n1, v1), (far, n2, v2) = points[:2]
            lines.append((near + far, order, v1 + (v2 - v1) * (axis[at] - axis[n1]) / (axis[n2] - axis[n1])))
    if lines:
        return min(lines)[2]

    # single points
    singles = [(points[0][0], order, points[0][2]) for order, points in enumerate((row, column)) if points]
    if singles:
        return min(singles)[2]
    return min((abs(a - i) + abs(b - j), a, b, value) for (a, b), value in solved.items())[3]
