# -----------------------------------------------------------------------------
# run.py    ngspice runs on a pool, and their printed measures
# -----------------------------------------------------------------------------

import logging
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from ..kit import failures, run_ngspice
from .corners import CharzError
from .decks import EDGE_STEPS, RERUNS

log = logging.getLogger("jerkfree.charz")

TIMEOUT = 1800      # s, per deck

MARKER     = re.compile(r"^charz (point|pin|vector) (.+)$")
UNFINISHED = re.compile(r"^charz (unsettled|unresolved) (\d+) (\d+) (\d+) (\d)$")
VALUE      = re.compile(r"^charz value (\w+) ?(.*)$")


@dataclass
class Outcome:
    deck: object
    seconds: float = 0.0
    text: str = ""
    error: str = ""
    points: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# One deck
# -----------------------------------------------------------------------------

def parse_points(text, source):
    """Printed values under each marker, as {marker: {name: value}}; an empty value is a failed measure."""
    points, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        unfinished = UNFINISHED.match(line)
        if unfinished:
            kind, side, row, col, edge = unfinished.groups()
            place = f"edge {edge} of side state {side}, row {row}, column {col}"
            if kind == "unsettled":
                raise CharzError(f"{source}: output not settled at {place}, after the longest window")
            raise CharzError(f"{source}: output transition spans fewer than {EDGE_STEPS} steps at {place}, "
                             f"after {RERUNS} finer runs")
        marker = MARKER.match(line)
        if marker:
            current = (marker.group(1),) + tuple(marker.group(2).split())
            if current in points:
                raise CharzError(f"{source} line {number}: '{line}' printed twice")
            points[current] = {}
            continue
        value = VALUE.match(line)
        if not value:
            continue
        name, text_value = value.group(1), value.group(2).strip()
        if current is None:
            raise CharzError(f"{source} line {number}: value before the first marker")
        if not text_value:
            raise CharzError(f"{source}: measure {name} failed at {' '.join(current)}")
        try:
            number_value = float(text_value)
        except ValueError:
            raise CharzError(f"{source} line {number}: '{text_value}' is not a number") from None
        if not math.isfinite(number_value):
            raise CharzError(f"{source} line {number}: {name} is {text_value}")
        points[current][name] = number_value
    return points


def check_points(points, expected, names, source):
    for key in expected:
        if key not in points:
            raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
        missing = [name for name in names if name not in points[key]]
        if missing:
            raise CharzError(f"{source}: measure {missing[0]} missing at {' '.join(key)}")
    extra = [key for key in points if key not in expected]
    if extra:
        raise CharzError(f"{source}: unexpected point {' '.join(extra[0])}")


def run_deck(deck, expected, names, ngspice="ngspice", timeout=TIMEOUT):
    outcome = Outcome(deck)
    began = time.monotonic()
    try:
        stdout, stderr = run_ngspice(deck.path, ngspice, timeout, CharzError)
        outcome.text = stdout
        outcome.points = parse_points(stdout, deck.path)
        check_points(outcome.points, expected, names, deck.path)
        reported = failures(stdout, stderr)
        if reported:
            raise CharzError(f"{deck.path}: ngspice reported '{reported[0]}'")
    except CharzError as error:
        outcome.error = str(error)
    outcome.seconds = time.monotonic() - began
    return outcome


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------

def run_all(jobs, workers=None, ngspice="ngspice", timeout=TIMEOUT):
    """Every (deck, expected markers, measure names) on a pool; outcomes in the order given."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, deck, expected, names, ngspice, timeout)
                   for deck, expected, names in jobs]
        outcomes = []
        for future in futures:
            outcome = future.result()
            if outcome.error:
                log.error("%s", outcome.error)
            else:
                log.info("%s: %.1f s", outcome.deck.path, outcome.seconds)
            outcomes.append(outcome)
    return outcomes
