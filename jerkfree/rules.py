# -----------------------------------------------------------------------------
# rules.py    Row template and kit design-rule values
# -----------------------------------------------------------------------------

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
DRC_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rules that the deck writes as literals and the values file leaves out, by the deck's name
LITERAL_RULES = {
    "M2_c1": 0.05,      # Metal2 endcap enclosure of Via1, sg13g2_maximal.drc
}


class RuleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

# -----------------------------------------------------------------------------
# Template, read from the kit's own cells
# -----------------------------------------------------------------------------

TEMPLATE = {
    "track_pitch":       0.42,   # Metal1 pitch of the kit LEF
    "tracks":            9,
    "site_width":        0.48,   # CoreSite, Metal2 pitch
    "rail_width":        0.44,
    "tap_width":         0.30,   # tap Activ, centred on each rail
    "nwell_bottom":      1.75,
    "nwell_beyond_top":  0.39,
    "nwell_beyond_side": 0.24,
    "psd_beyond_side":   0.07,
    "psd_tap_half":      0.18,
    "psd_pmos_bottom":   1.76,
    "psd_below_welltap": 0.03,
    "tap_contact_offset": 0.16,  # first tap contact from the cell edge, then one a site
    "gate_length":       0.13,
}

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Template:
    """Row numbers derived from TEMPLATE; nothing here is typed twice."""

    values: dict = field(default_factory=lambda: dict(TEMPLATE))

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def height(self):
        return round(self.track_pitch * self.tracks, 6)

    @property
    def vss_rail(self):
        return (-self.rail_width / 2, self.rail_width / 2)

    @property
    def vdd_rail(self):
        return (self.height - self.rail_width / 2, self.height + self.rail_width / 2)

    @property
    def substrate_tap(self):
        return (-self.tap_width / 2, self.tap_width / 2)

    @property
    def well_tap(self):
        return (self.height - self.tap_width / 2, self.height + self.tap_width / 2)

    @property
    def nwell(self):
        return (self.nwell_bottom, round(self.height + self.nwell_beyond_top, 6))

    @property
    def psd_tap(self):
        return (-self.psd_tap_half, self.psd_tap_half)

    @property
    def psd_pmos(self):
        return (self.psd_pmos_bottom, round(self.well_tap[0] - self.psd_below_welltap, 6))

    def sites(self, width):
        """Smallest whole number of sites that holds width (um)."""
        return max(1, math.ceil(round(width / self.site_width, 6)))


# -----------------------------------------------------------------------------
# Kit design-rule values
# -----------------------------------------------------------------------------

def kit_root(pdk_root=None, kit=KIT):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"kit root {path} does not exist")
    return path


class DesignRules:
    """Rule values by the deck's own names (Cnt_a, Gat_b, M1_b and so on)."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"DRC values file {path} does not exist")
        try:
            values = json.loads(path.read_text())["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"DRC values file {path} has no readable drc_rules table ({error})") from None
        return cls(values, path)

    def __getitem__(self, name):
        try:
            value = self.values[name] if name in self.values else LITERAL_RULES[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in {self.source}") from None
        if not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)


def load(pdk_root=None, kit=KIT):
    return DesignRules.read(kit_root(pdk_root, kit) / DRC_VALUES)
