# -----------------------------------------------------------------------------
# corners.py    Corners, kit paths and table indices
# -----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT

# kit input transitions (ns), and the kit loads (pF) with 0.0085 pF added
TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS       = (0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

MAX_TRANSITION  = 2.5074    # ns
MAX_CAPACITANCE = 0.3       # pF

# 20 to 80 % transitions, so a straight ramp lasts the transition over 0.6
SLEW_SHARE = 0.6

SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CharzError(Exception):
    pass


@dataclass(frozen=True)
class Index:
    transitions: tuple = TRANSITIONS        # ns
    loads: tuple = LOADS                    # pF

    @property
    def size(self):
        return f"{len(self.transitions)}x{len(self.loads)}"

    def adding(self, transitions=(), loads=()):
        """The index with more points; a point already there is an error."""
        for value, axis in [(value, self.transitions) for value in transitions] + \
                           [(value, self.loads) for value in loads]:
            if value in axis:
                raise CharzError(f"index point {value:g} is there already")
            if value <= 0:
                raise CharzError(f"index point {value:g} is not positive")
        return Index(tuple(sorted(self.transitions + tuple(transitions))),
                     tuple(sorted(self.loads + tuple(loads))))


INDEX = Index()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


# -----------------------------------------------------------------------------
# Limits file
# -----------------------------------------------------------------------------

def read_corners(limits, names=None):
    """The corners of a limits file, in its order, or those named, in the order named."""
    path = Path(limits)
    if not path.is_file():
        raise CharzError(f"{path}: limits file does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharzError(f"{path}: {error}") from None
    if data.get("kit") != KIT:
        raise CharzError(f"{path}: kit is '{data.get('kit')}', the characteriser knows only {KIT}")

    corners = []
    for number, entry in enumerate(data.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharzError(f"{path}: corner {number} has no {', '.join(missing)}")
        if entry["process"] not in SECTIONS:
            raise CharzError(f"{path}: corner {entry['name']} has unknown process '{entry['process']}'")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise CharzError(f"{path}: no [[corner]]")
    if names is None:
        return corners

    by_name = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise CharzError(f"{path}: no corner {', '.join(unknown)} (it has {', '.join(by_name)})")
    return [by_name[name] for name in names]
