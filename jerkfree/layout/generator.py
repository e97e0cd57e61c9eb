# -----------------------------------------------------------------------------
# generator.py    Transistor columns, contacts, Metal1 and pins
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from .. import gds
from ..rules import LAYERS, Template, load

DBU = 0.001
PIN_PROPERTY = 1          # GDS property attribute on pin shapes: the pin direction
DIRECTIONS = ("input", "output", "inout")


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Column sequence
# -----------------------------------------------------------------------------

@dataclass
class Slot:
    """Diffusion at a strip end or between two gates: its nets and contact rows."""
    nmos: str = None
    pmos: str = None
    n_rows: tuple = ()
    p_rows: tuple = ()
    contacted: bool = None     # None: contacted when it has contact rows
    extra: float = 0.0         # added on each side, um, to make routing room

    @property
    def spaced(self):
        return bool(self.n_rows or self.p_rows) if self.contacted is None else self.contacted


@dataclass
class Gate:
    net: str
    nmos: float = None     # width in um, None for no device in that strip
    pmos: float = None
    pmos_net: str = None   # pMOS gate net of a split column, whose poly is cut between the strips

    @property
    def split(self):
        return bool(self.pmos_net) and self.pmos_net != self.net

    def net_of(self, strip):
        return self.pmos_net if strip == "pmos" and self.split else self.net


@dataclass
class Break:
    """Diffusion break: the strips end on each side."""


def _um(value):
    return int(round(value / DBU))


class RowCell:
    """One cell of the kit's row template, drawn left to right."""

    def __init__(self, name, columns, origin, rules=None, template=None, spread=0.0):
        self.name = name
        self.spread = spread        # added to each contacted slot-to-gate distance, um
        self.rules = rules or load()
        self.template = template or Template()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.columns = list(columns)
        self.origin = origin
        self.x = {}
        self.segments = []
        self.pins = {}
        if self.columns:
            self._place()

    # -------------------------------------------------------------------------
    # Placement of slots and gates
    # -------------------------------------------------------------------------

    def _place(self):
        rule = self.rules
        to_gate = rule["Cnt_a"] / 2 + rule["Cnt_f"] + rule["Gat_a"] / 2 + self.spread
        gate_to_gate = rule["Gat_a"] + rule["Gat_b"]
        across_break = rule["Cnt_a"] + 2 * rule["Cnt_c"] + rule["Act_b"]
        if not isinstance(self.columns[0], Slot) or not isinstance(self.columns[-1], Slot):
            raise LayoutError(f"{self.name}: the column sequence must start and end with a contacted slot")
        x, previous, slots, gates, segment = self.origin, None, 0, 0, []
        for item in self.columns:
            if isinstance(item, Slot):
                if isinstance(previous, Gate):
                    x += (to_gate if item.spaced else gate_to_gate / 2) + item.extra
                elif isinstance(previous, Slot):
                    raise LayoutError(f"{self.name}: two slots follow each other at s{slots}")
                item.x = x
                self.x[f"s{slots}"] = x
                segment.append(item)
                slots += 1
            elif isinstance(item, Gate):
                if not isinstance(previous, Slot):
                    raise LayoutError(f"{self.name}: gate {item.net} does not follow a slot")
                x += (to_gate if previous.spaced else gate_to_gate / 2) + previous.extra
                item.x = x
                self.x[f"g{gates}"] = x
                segment.append(item)
                gates += 1
            elif isinstance(item, Break):
                if not isinstance(previous, Slot) or not previous.spaced:
                    raise LayoutError(f"{self.name}: a break must follow a contacted slot")
                self.segments.append(segment)
                segment = []
                x += across_break
                previous = None
                continue
            else:
                raise LayoutError(f"{self.name}: unknown column item {item!r}")
            previous = item
        self.segments.append(segment)
        for segment in self.segments:
            if not isinstance(segment[0], Slot) or not isinstance(segment[-1], Slot):
                raise LayoutError(f"{self.name}: each diffusion segment must start and end with a slot")

    # -------------------------------------------------------------------------
    # Geometry helpers
    # -------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(_um(min(x1, x2)), _um(min(y1, y2)), _um(max(x1, x2)), _um(max(y1, y2)))
        return self.cell.shapes(self.layers[layer]).insert(box)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(string, db.Trans(_um(x), _um(y))))

    def at(self, name):
        """x of a slot (s0, s1, ...) or a gate (g0, g1, ...), with an optional offset (s0+0.2)."""
        match = re.fullmatch(r"([sg]\d+)([+-]\d*\.?\d+)?", name)
        if not match or match[1] not in self.x:
            raise LayoutError(f"{self.name}: no slot or gate called {name}")
        return self.x[match[1]] + float(match[2] or 0)

    def gate_range(self, segment):
        """Bottom and top of the nMOS and pMOS strips of a segment."""
        template, rule = self.template, self.rules
        n_top = template.nwell_bottom - rule["NW_d"]
        p_bottom = template.nwell_bottom + rule["NW_c"]
        n_width = max((g.nmos or 0) for g in segment if isinstance(g, Gate))
        p_width = max((g.pmos or 0) for g in segment if isinstance(g, Gate))
        return (n_top - n_width, n_top, p_bottom, p_bottom + p_width)

    def segment_of(self, x):
        """The diffusion segment at x, or the nearest one."""
        return min(self.segments, key=lambda segment: max(segment[0].x - x, x - segment[-1].x, 0))

    def row(self, name, x=None):
        """y of a named contact row."""
        rule = self.rules
        inset = rule["Cnt_c"] + rule["Cnt_a"] / 2
        if name == "channel":
            return self.template.nwell_bottom + (rule["NW_c"] - rule["NW_d"]) / 2
        if name == "bottom":
            return self.template.substrate_tap[1] + rule["Gat_d"] + rule["Gat_a"] / 2
        n_bottom, n_top, p_bottom, p_top = self.gate_range(self.segment_of(x))
        rows = {
            "n_low": n_bottom + inset, "n_high": n_top - inset,
            "p_low": p_bottom + inset, "p_high": p_top - inset,
            "p_mid": (p_bottom + p_top) / 2,
            "top": p_top + rule["Cnt_e"] + rule["Cnt_a"] / 2,
        }
        try:
            return rows[name]
        except KeyError:
            raise LayoutError(f"{self.name}: no contact row called {name}") from None

    # -------------------------------------------------------------------------
    # Template
    # -------------------------------------------------------------------------

    def draw_template(self, width):
        template, rule = self.template, self.rules
        height = template.height
        self.box("prBoundary", 0, 0, width, height)
        for net, rail, tap in (("VSS", template.vss_rail, template.substrate_tap),
                               ("VDD", template.vdd_rail, template.well_tap)):
            self.pin(net, 0, rail[0], width, rail[1], "inout")
            self.box("Activ", 0, tap[0], width, tap[1])
            centre = (tap[0] + tap[1]) / 2
            x = template.tap_contact_offset
            while x + rule["Cnt_a"] <= width - template.tap_contact_offset + 1e-6:
                self.box("Cont", x, centre - rule["Cnt_a"] / 2, x + rule["Cnt_a"], centre + rule["Cnt_a"] / 2)
                x += template.site_width
        side = template.psd_beyond_side
        self.box("pSD", -side, template.psd_tap[0], width + side, template.psd_tap[1])
        self.box("pSD", -side, template.psd_pmos[0], width + side, template.psd_pmos[1])
        side = template.nwell_beyond_side
        self.box("NWell", -side, template.nwell[0], width + side, template.nwell[1])

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------

    def draw_devices(self, gate_bottom=None, gate_top=None):
        """Strips, gates and diffusion contacts. gate_bottom and gate_top map a gate to a poly end."""
        rule = self.rules
        half_contact = rule["Cnt_a"] / 2
        end = rule["Cnt_c"] + half_contact
        gate_bottom = {self.at(name): y for name, y in (gate_bottom or {}).items()}
        gate_top = {self.at(name): y for name, y in (gate_top or {}).items()}
        contacts = []
        for segment in self.segments:
            _, n_top, p_bottom, _ = self.gate_range(segment)
            for at, item in enumerate(segment):
                if isinstance(item, Gate):
                    # each gate gets its own strip height, so one device can differ from its neighbours
                    left, right = segment[at - 1].x - end, segment[at + 1].x + end
                    before = segment[at - 2] if at >= 2 else None
                    after = segment[at + 2] if at + 2 < len(segment) else None
                    for strip in ("nmos", "pmos"):
                        if getattr(item, strip):
                            self._strip(item, strip, n_top, p_bottom, (left, before), (right, after))
                    # a gate in one strip only ends past that strip, clear of the other
                    bottom = n_top - item.nmos - rule["Gat_c"] if item.nmos else p_bottom - rule["Gat_c"]
                    top = p_bottom + item.pmos + rule["Gat_c"] if item.pmos else n_top + rule["Gat_c"]
                    bottom = gate_bottom.get(item.x, bottom)
                    top = gate_top.get(item.x, top)
                    half_gate = rule["Gat_a"] / 2
                    if item.split:
                        # poly cut in the channel: each half ends Gat.c past its own strip
                        if not (item.nmos and item.pmos):
                            raise LayoutError(f"{self.name}: split gate {item.net}/{item.pmos_net} lacks a device")
                        if p_bottom - n_top - 2 * rule["Gat_c"] < rule["Gat_b"] - 1e-9:
                            raise LayoutError(f"{self.name}: the channel is too narrow to cut the gate of {item.net}")
                        self.box("GatPoly", item.x - half_gate, bottom, item.x + half_gate, n_top + rule["Gat_c"])
                        self.box("GatPoly", item.x - half_gate, p_bottom - rule["Gat_c"], item.x + half_gate, top)
                        continue
                    self.box("GatPoly", item.x - half_gate, bottom, item.x + half_gate, top)
                    continue
                for row in item.n_rows + item.p_rows:
                    y = self.row(row, item.x)
                    self.box("Cont", item.x - half_contact, y - half_contact, item.x + half_contact, y + half_contact)
                    contacts.append((row, item.x, y))

        # rows follow the widest gate of a segment, so a slot between narrower gates can lose its diffusion
        activ = db.Region(self.cell.shapes(self.layers["Activ"])).merged()
        for row, x, y in contacts:
            need = db.Region(db.Box(_um(x - end), _um(y - end), _um(x + end), _um(y + end)))
            if not (need - activ).is_empty():
                raise LayoutError(f"{self.name}: contact at x = {x:.3f} on row {row} is not enclosed by its diffusion")

    def _strip(self, gate, strip, n_top, p_bottom, left, right):
        """Activ of one device. Beside a narrower neighbour the part above that neighbour's
        width stops short of its poly by Gat.d."""
        rule = self.rules
        width = getattr(gate, strip)
        ends = []
        for side, (edge, neighbour) in ((-1, left), (1, right)):
            narrower = getattr(neighbour, strip) if neighbour else None
            if narrower and narrower < width:
                reach = neighbour.x - side * (rule["Gat_a"] / 2 + rule["Gat_d"])
                ends.append((narrower, max(edge, reach) if side < 0 else min(edge, reach)))
            else:
                ends.append((width, edge))
        (left_height, left_short), (right_height, right_short) = ends
        levels = sorted({0.0, left_height, right_height, width})
        for near, far in zip(levels, levels[1:]):
            x1 = left[0] if far <= left_height + 1e-9 else left_short
            x2 = right[0] if far <= right_height + 1e-9 else right_short
            if strip == "nmos":
                self.box("Activ", x1, n_top - far, x2, n_top - near)
            else:
                self.box("Activ", x1, p_bottom + near, x2, p_bottom + far)

    def gate_contact(self, gate, row, at=None):
        """Poly pad and contact on a gate, shifted to x of `at` when given."""
        rule = self.rules
        gx = self.at(gate)
        x = self.at(at) if at else gx
        y = self.row(row, gx)
        pad = rule["Cnt_a"] / 2 + rule["Cnt_d"]
        self.box("GatPoly", min(x - pad, gx - rule["Gat_a"] / 2), y - pad, max(x + pad, gx + rule["Gat_a"] / 2), y + pad)
        half = rule["Cnt_a"] / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        return x, y

    def poly_bridge(self, first, last, row):
        """Horizontal poly between two gates, centred on a row."""
        rule = self.rules
        y = self.row(row, self.at(first))
        half = (rule["Cnt_a"] / 2 + rule["Cnt_d"]) if row != "bottom" else rule["Gat_a"] / 2
        self.box("GatPoly", self.at(first) - rule["Gat_a"] / 2, y - half, self.at(last) + rule["Gat_a"] / 2, y + half)
        return y - half, y + half

    # -------------------------------------------------------------------------
    # Metal1
    # -------------------------------------------------------------------------

    def wire(self, start, end):
        """Metal1 between two (x name, row) contacts, with end caps past each contact."""
        rule = self.rules
        half = rule["Cnt_a"] / 2
        cap = half + rule["M1_c1"]
        (x1, r1), (x2, r2) = start, end
        x1, x2 = self.at(x1), self.at(x2)
        y1, y2 = self.row(r1, x1), self.row(r2, x2)
        if abs(y1 - y2) < 1e-6:
            self.box("Metal1", min(x1, x2) - cap, y1 - half, max(x1, x2) + cap, y1 + half)
        elif abs(x1 - x2) < 1e-6:
            self.box("Metal1", x1 - half, min(y1, y2) - cap, x1 + half, max(y1, y2) + cap)
        else:
            raise LayoutError(f"{self.name}: wire {start} to {end} is neither horizontal nor vertical")

    def strap(self, x_name, row, rail, cap=True):
        """Metal1 from a contact row into a rail. Without cap the far end stops flush with the
        contact, which needs a wire along the row to give the end cap."""
        template, rule = self.template, self.rules
        x = self.at(x_name)
        y = self.row(row, x)
        half = rule["Cnt_a"] / 2
        end = half + rule["M1_c1"] * cap
        if rail == "VSS":
            self.box("Metal1", x - half, template.vss_rail[0], x + half, y + end)
        elif rail == "VDD":
            self.box("Metal1", x - half, y - end, x + half, template.vdd_rail[1])
        else:
            raise LayoutError(f"{self.name}: no rail called {rail}")

    def _x(self, value):
        return self.at(value) if isinstance(value, str) else value

    def _y(self, value, x):
        if isinstance(value, tuple):
            row, offset = value
            return self.row(row, x) + offset
        return value

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------

    def pin(self, net, x1, y1, x2, y2, direction):
        if direction not in DIRECTIONS:
            raise LayoutError(f"{self.name}: pin {net} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        x1, x2 = self._x(x1), self._x(x2)
        y1, y2 = self._y(y1, x1), self._y(y2, x1)
        self.box("Metal1", x1, y1, x2, y2)
        shape = self.box("Metal1.pin", x1, y1, x2, y2)
        shape.set_property(PIN_PROPERTY, direction)
        self.text("Metal1.text", net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.setdefault(net, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def check_pin_grid(self):
        """Each signal pin must hold a Via1 landing on a Metal2 track (x on the site grid)."""
        rule = self.rules
        landing = rule["V1_a"] / 2 + rule["V1_c"]
        pitch = self.template.site_width
        for net, rects in self.pins.items():
            if net in ("VDD", "VSS"):
                continue
            if not any(_holds_track(rect, landing, pitch) for rect in rects):
                raise LayoutError(f"{self.name}: pin {net} covers no Metal2 track with room for a Via1 landing")

    # -------------------------------------------------------------------------
    # Finish
    # -------------------------------------------------------------------------

    def width(self):
        """Smallest whole number of sites that holds everything drawn so far, with half spacings."""
        rule = self.rules
        spacing = {"Activ": rule["Act_b"], "GatPoly": rule["Gat_b"], "Metal1": rule["M1_b"], "Cont": rule["Cnt_b"],
                   "Metal2": rule["Mn_b"], "Via1": rule["V1_b"]}
        right = 0.0
        for layer, space in spacing.items():
            region = db.Region(self.cell.begin_shapes_rec(self.layers[layer]))
            if not region.is_empty():
                right = max(right, region.bbox().right * DBU + space / 2)
                if region.bbox().left * DBU - space / 2 < -1e-6:
                    raise LayoutError(f"{self.name}: {layer} reaches past the left cell edge")
        # pSD must enclose the pMOS strips by pSD.c, and it stops a fixed distance past the cell edge
        activ = db.Region(self.cell.begin_shapes_rec(self.layers["Activ"]))
        if not activ.is_empty():
            right = max(right, activ.bbox().right * DBU + rule["pSD_c"] - self.template.psd_beyond_side)
        return self.template.sites(right) * self.template.site_width

    def finish(self, sites=None):
        """Draw the template around what was drawn; sites only widens the cell."""
        self.check_pin_grid()
        self.cell_width = self.width()
        if sites:
            self.cell_width = max(self.cell_width, sites * self.template.site_width)
        self.sites = round(self.cell_width / self.template.site_width)
        self.draw_template(self.cell_width)
        return self.cell_width

    def write(self, path):
        gds.write(self.layout, path)


def _holds_track(rect, landing, pitch):
    x1, y1, x2, y2 = rect
    if y2 - y1 < 2 * landing - 1e-6:
        return False
    tracks = range(int(x1 // pitch), int(x2 // pitch) + 2)
    return any(x1 - 1e-6 <= k * pitch - landing and k * pitch + landing <= x2 + 1e-6 for k in tracks)
