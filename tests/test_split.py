# -----------------------------------------------------------------------------
# test_split.py    Split columns, listed orders, partial trunks and baselines
# -----------------------------------------------------------------------------

import itertools
import json
import math
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from jerkfree import gds
from jerkfree.layout import Break, Effort, Gate, Gated, LayoutError, Pass, RowCell, Slot, Stage, device_cell
from jerkfree.layout.__main__ import load_recipe
from jerkfree.layout.network_cell import ORIGIN, _mark_contacts, _Problem, _trunks, folded, joined_columns, \
    listed_columns
from jerkfree.layout.router import Grid, Routed, Shape
from jerkfree.layout.stages import stage_devices
from jerkfree.networks import Device
from jerkfree.networks.euler import Column, Order, strip_breaks
from jerkfree.rules import LAYERS, DesignRules, Template, load

ROOT     = Path(__file__).resolve().parents[1]
BASELINE = ROOT / "tests" / "fixtures" / "combinational_layout.json"
DBU      = 0.001        # um
NMOS     = 0.5          # um
PMOS     = 0.75
MARGIN   = 1.0          # um that a partial trunk reaches past its last gate or diffusion
TRACK    = 1            # Metal2 track of the partial trunk

LATCH = [Pass("d", "m", enable="cn", enable_bar="cp", nmos=NMOS, pmos=PMOS),
         Gated("m", "mn", "FAC", NMOS, PMOS, enable="cp", enable_bar="cn")]
CHAIN = [Stage("X", "A", "FAC", NMOS, PMOS), Stage("Y", "X", "FAC", NMOS, PMOS), Stage("Z", "Y", "FAC", NMOS, PMOS)]
NAND2 = Stage("Y", "A*B", "FAC", NMOS, PMOS)

LAYER_NAMES = {value: name for name, value in LAYERS.items()}


def nm(value):
    return int(round(value / DBU))


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layout.layer(*LAYERS[layer]))).merged()


def distance(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def gates(items):
    return [(item.net, item.pmos_net) for item in items if isinstance(item, Gate)]


def slots(items):
    return [(item.nmos, item.pmos) for item in items if isinstance(item, Slot)]


def stray_poly(cell):
    """GatPoly over Activ anywhere but the channel of a gate column."""
    centres = {nm(item.x) for item in cell.columns if isinstance(item, Gate)}
    width = nm(cell.rules["Gat_a"])
    overlap = region(cell, "GatPoly") & region(cell, "Activ")
    return [piece.bbox() for piece in overlap.each()
            if piece.bbox().width() != width or piece.bbox().center().x not in centres]


@pytest.fixture(scope="module")
def rules():
    return load()


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def strips(rules, template):
    """Top of the nMOS strip and bottom of the pMOS strip."""
    return template.nwell_bottom - rules["NW_d"], template.nwell_bottom + rules["NW_c"]


# -----------------------------------------------------------------------------
# Split columns drawn
# -----------------------------------------------------------------------------

def split_cell(rules, nmos=NMOS, pmos=PMOS):
    columns = [Slot("a", "a"), Gate("A", nmos, pmos, "B"), Slot("b", "b")]
    cell = RowCell("je_test_split", columns, origin=ORIGIN, rules=rules)
    cell.draw_devices()
    return cell


def test_gate_nets_of_each_strip():
    split = Gate("A", NMOS, PMOS, "B")
    assert split.split
    assert (split.net_of("nmos"), split.net_of("pmos")) == ("A", "B")

    for full in (Gate("A", NMOS, PMOS), Gate("A", NMOS, PMOS, "A")):
        assert not full.split
        assert (full.net_of("nmos"), full.net_of("pmos")) == ("A", "A")


def test_split_gate_is_cut_in_the_channel(rules, strips):
    cell = split_cell(rules)
    n_top, p_bottom = strips
    x = nm(cell.at("g0"))
    halves = sorted((piece.bbox() for piece in region(cell, "GatPoly").each()), key=lambda piece: piece.bottom)
    assert len(halves) == 2
    lower, upper = halves
    for half in halves:
        assert half.center().x == x
        assert half.width() == nm(rules["Gat_a"])

    # halves end Gat.c past their strips
    assert (lower.bottom, lower.top) == (nm(n_top - NMOS - rules["Gat_c"]), nm(n_top + rules["Gat_c"]))
    assert (upper.bottom, upper.top) == (nm(p_bottom - rules["Gat_c"]), nm(p_bottom + PMOS + rules["Gat_c"]))
    assert upper.bottom - lower.top >= nm(rules["Gat_b"])


def test_full_gate_is_one_poly_box(rules):
    cell = RowCell("je_test_full", [Slot("a", "a"), Gate("A", NMOS, PMOS, "A"), Slot("b", "b")], origin=ORIGIN,
                   rules=rules)
    cell.draw_devices()
    assert len(list(region(cell, "GatPoly").each())) == 1


@pytest.mark.parametrize("nmos, pmos", [(NMOS, None), (None, PMOS)])
def test_split_gate_needs_both_devices(rules, nmos, pmos):
    with pytest.raises(LayoutError, match="lacks a device"):
        split_cell(rules, nmos, pmos)


def test_routed_split_column_keeps_its_cut(rules, strips):
    pins = {"d": "input", "cn": "input", "cp": "input", "m": "output"}
    effort = Effort(orders=("listed",), listed=("cn/cp",), split=True)
    cell = device_cell("je_test_pass", stage_devices(LATCH[:1]), pins, rules=rules, effort=effort)
    assert gates(cell.columns) == [("cn", "cp")]
    n_top, p_bottom = strips
    x = cell.at("g0")
    half = rules["Gat_a"] / 2

    # cut still open after routing
    cut = db.Box(nm(x - half), nm(n_top + rules["Gat_c"]), nm(x + half), nm(p_bottom - rules["Gat_c"]))
    poly = region(cell, "GatPoly")
    assert (poly & db.Region(cut)).is_empty()
    lower = poly.interacting(db.Region(db.Box(nm(x) - 1, nm(n_top) - 1, nm(x) + 1, nm(n_top))))
    upper = poly.interacting(db.Region(db.Box(nm(x) - 1, nm(p_bottom), nm(x) + 1, nm(p_bottom) + 1)))
    assert lower.count() == upper.count() == 1
    assert lower.separation_check(upper, nm(rules["Gat_b"])).is_empty()
    assert not (lower & upper).count()
    assert stray_poly(cell) == []


# -----------------------------------------------------------------------------
# Folding single-strip columns
# -----------------------------------------------------------------------------

def nmos_device(gate, drain, source):
    return Device("nmos", gate, drain, source, NMOS)


def pmos_device(gate, drain, source):
    return Device("pmos", gate, drain, source, PMOS)


def column(n_device=None, p_device=None):
    gate = (n_device or p_device).gate
    n_nets = (n_device.drain, n_device.source) if n_device else None
    p_nets = (p_device.drain, p_device.source) if p_device else None
    return Column(gate, n_device, p_device, n_nets, p_nets)


def order_of(columns):
    return Order(tuple(columns), strip_breaks([c.n_nets for c in columns]), strip_breaks([c.p_nets for c in columns]),
                 False, 0, 0)


def strip_devices(order, strip):
    return [getattr(c, strip) for c in order.columns if getattr(c, strip)]


# Full G, a single column of each strip, full H. The pMOS single starts on x, so that strip has one break.
FULL_G = column(nmos_device("G", "a", "b"), pmos_device("G", "c", "d"))
N_ONLY = column(nmos_device("A", "b", "e"))
P_ONLY = column(p_device=pmos_device("B", "x", "f"))
FULL_H = column(nmos_device("H", "e", "g"), pmos_device("H", "f", "h"))


@pytest.mark.parametrize("middle", [(N_ONLY, P_ONLY), (P_ONLY, N_ONLY)], ids=["n then p", "p then n"])
def test_single_columns_of_both_strips_fold(middle):
    order = order_of([FULL_G, *middle, FULL_H])
    result = folded(order)
    assert len(result.columns) == 3
    merged = result.columns[1]
    assert (merged.nmos, merged.pmos) == (N_ONLY.nmos, P_ONLY.pmos)
    assert (merged.n_nets, merged.p_nets) == (N_ONLY.n_nets, P_ONLY.p_nets)
    assert merged.gate == "A"

    # strip order and breaks kept
    for strip in ("nmos", "pmos"):
        assert strip_devices(result, strip) == strip_devices(order, strip)
    assert (order.n_breaks, order.p_breaks) == (0, 1)
    assert strip_breaks([c.n_nets for c in result.columns]) == order.n_breaks
    assert strip_breaks([c.p_nets for c in result.columns]) == order.p_breaks
    assert (result.n_breaks, result.p_breaks) == (order.n_breaks, order.p_breaks)


def test_single_columns_of_one_strip_never_fold():
    second = column(nmos_device("C", "e", "k"))
    order = order_of([N_ONLY, second])
    assert folded(order).columns == order.columns

    # pMOS single after two nMOS singles
    result = folded(order_of([N_ONLY, second, P_ONLY]))
    assert [(c.gate, bool(c.nmos), bool(c.pmos)) for c in result.columns] == [("A", True, False), ("C", True, True)]


def test_folded_split_column_is_drawn_split():
    devices = stage_devices(LATCH[:1])[0]
    items = joined_columns([devices], split=True)
    assert gates(items) == [("cn", "cp")]
    assert not [item for item in items if isinstance(item, Break)]


# -----------------------------------------------------------------------------
# Listed columns
# -----------------------------------------------------------------------------

def fewest_breaks(devices, listed):
    """Fewest breaks of one strip over every device and orientation that fits the listed gates."""
    best = math.inf
    for chosen in itertools.permutations(devices):
        if [device.gate for device in chosen] != listed:
            continue
        for flips in itertools.product((False, True), repeat=len(chosen)):
            nets = [(d.source, d.drain) if flip else (d.drain, d.source) for d, flip in zip(chosen, flips)]
            best = min(best, strip_breaks(nets))
    return best


def drawn_breaks(items):
    """Breaks of each strip: a Break whose two slots hold different nets in that strip."""
    counts = {"nmos": 0, "pmos": 0}
    for at, item in enumerate(items):
        if isinstance(item, Break):
            for strip in counts:
                ends = (getattr(items[at - 1], strip), getattr(items[at + 1], strip))
                counts[strip] += None not in ends and ends[0] != ends[1]
    return counts


@pytest.fixture(scope="module")
def latch():
    return [device for group in stage_devices(LATCH) for device in group]


@pytest.mark.parametrize("names, expected_gates, expected_slots", [
    (("cn/cp", "cp/cn", "mn"),
     [("cn", "cp"), ("cp", "cn"), ("mn", None)],
     [("d", "d"), ("m", "m"), ("m_pd_0", "m_pu_0"), ("VSS", "VDD")]),
    (("mn", "cn/cp", "cp/cn"),
     [("mn", None), ("cn", "cp"), ("cp", "cn")],
     [("m_pd_0", "m_pu_0"), ("VSS", "VDD"), ("d", "d"), ("m", "m"), ("m_pd_0", "m_pu_0")]),
    (("cn/", "/cp", "cp/cn", "mn"),
     [("cn", None), ("cp", None), ("cp", "cn"), ("mn", None)],
     None),
])
def test_listed_columns_take_the_fewest_breaks(latch, names, expected_gates, expected_slots):
    items = listed_columns(latch, names)
    assert gates(items) == expected_gates
    if expected_slots:
        assert slots(items) == expected_slots
    pairs = [name.split("/") if "/" in name else (name, name) for name in names]
    for strip, side in (("nmos", 0), ("pmos", 1)):
        pool = [device for device in latch if device.kind == strip]
        listed = [pair[side] for pair in pairs if pair[side]]
        assert drawn_breaks(items)[strip] == fewest_breaks(pool, listed), strip


def test_listed_tie_goes_to_the_uncrossed_column():
    devices = [nmos_device("cn", "d", "m"), pmos_device("cp", "m", "d")]
    assert slots(listed_columns(devices, ("cn/cp",))) == [("d", "d"), ("m", "m")]


@pytest.mark.parametrize("name", ["a//b", "", "/", 3, None])
def test_garbled_listed_name_refused(latch, name):
    with pytest.raises(LayoutError, match="listed column 1"):
        listed_columns(latch, ("cn/cp", name, "cp/cn", "mn"))


@pytest.mark.parametrize("names, strip", [
    (("cn/cp", "cp/cn"),                 "nmos"),
    (("cn/cp", "cp/cn", "mn/"),          "pmos"),
    (("cn/cp", "cp/cn", "mn", "d"),      "nmos"),
    ((),                                 "nmos"),
])
def test_listed_gates_must_be_the_devices_gates(latch, names, strip):
    with pytest.raises(LayoutError, match=f"listed {strip} gates"):
        listed_columns(latch, names)


# -----------------------------------------------------------------------------
# Grid ownership and Metal2 columns
# -----------------------------------------------------------------------------

XS     = [0.0, 0.48, 0.7, 0.96, 1.2, 1.44]
YS     = [0.55, 0.8, 0.97, 1.2, 1.39]
TRACKS = [0, 2, 4]          # rows of YS that carry Metal2


@pytest.fixture(scope="module")
def problem(rules):
    cell = RowCell("je_test_grid", [Slot("VSS", "VDD"), Gate("A", NMOS, PMOS), Slot("Y", "Y")], origin=ORIGIN,
                   rules=rules)
    cell.draw_devices()
    return _Problem(cell, stage_devices([Stage("Y", "A", "FAC", NMOS, PMOS)])[0], {"A": "input", "Y": "output"},
                    metal2=True)


def spanned(problem, rules, span):
    count = len(YS)
    return Grid(XS, YS, rules["M1_a"] / 2, {0: "VSS", count + 2: "A"}, problem.upper(TRACKS, XS),
                {count + 2: span})


@pytest.mark.parametrize("span", [(0, 2), (2, 5), (1, 3)], ids=["from the left", "from the right", "inside"])
def test_owner_over_a_span(problem, rules, span):
    grid = spanned(problem, rules, span)
    row = len(YS) + 2
    first, last = span
    for column in range(len(XS)):
        assert grid.owner((column, row)) == ("A" if first <= column <= last else None), column
        assert grid.owner((column, 0)) == "VSS"
        assert grid.owner((column, 1)) is None

    # just inside and just outside each end
    for inside, outside in ((first, first - 1), (last, last + 1)):
        assert grid.owner((inside, row)) == "A"
        assert grid.owner((outside, row)) is None


def test_owned_row_is_not_routed_along(problem, rules):
    grid = spanned(problem, rules, (1, 3))
    row = len(YS) + 2
    steps = lambda column: {other for other in grid.neighbours((column, row)) if other[1] == row}
    assert steps(2) == set()
    assert steps(3) == {(4, row)}
    assert steps(4) == {(3, row), (5, row)}
    assert steps(0) == {(1, row)}


def test_metal2_runs_up_and_down_site_columns_only(problem, rules):
    grid = spanned(problem, rules, (1, 3))
    count = len(YS)
    assert problem.upper(TRACKS, XS).columns == {0, 1, 3, 5}
    vertical = lambda node: {other for other in grid.neighbours(node) if other[0] == node[0] and other[1] >= count}
    assert vertical((1, count + 2)) == {(1, count), (1, count + 4)}
    assert vertical((1, count)) == {(1, count + 2)}
    assert vertical((1, count + 4)) == {(1, count + 2)}
    for column in (2, 4):
        assert vertical((column, count + 2)) == set()

    # Metal1 to Metal2 by Via1 only
    assert {other for other in grid.neighbours((1, 2)) if other[1] >= count} == {(1, count + 2)}


@pytest.mark.parametrize("widths", [
    (0.74, 1.12),
    (NMOS, PMOS),
], ids=["drive 1", "narrow"])
def test_vertical_metal2_of_a_real_grid(problem, rules, widths):
    ys = problem.rows(*widths)
    tracks = [ys.index(track) for track in problem.tracks()]
    xs = problem.columns(2.88)
    grid = Grid(xs, ys, rules["M1_a"] / 2, {}, problem.upper(tracks, xs))
    count, pitch = len(ys), problem.template.site_width
    for node in grid.nodes():
        if node[1] < count:
            continue
        for other in grid.neighbours(node):
            if other[1] < count or other[1] == node[1]:
                continue
            assert abs(xs[node[0]] / pitch - round(xs[node[0]] / pitch)) < 1e-6, (xs[node[0]], ys[node[1] - count])
            assert abs(tracks.index(node[1] - count) - tracks.index(other[1] - count)) == 1


# -----------------------------------------------------------------------------
# Partial trunks
# -----------------------------------------------------------------------------

def reach_of(items, net, side):
    found = [item.x for item in items if isinstance(item, Gate) and net in (item.net_of("nmos"), item.net_of("pmos"))]
    found += [item.x for item in items if isinstance(item, Slot) and net in (item.nmos, item.pmos)]
    return max(found) + MARGIN if side == "left" else min(found) - MARGIN


@pytest.fixture(scope="module")
def chain(rules):
    return device_cell("je_test_chain", stage_devices(CHAIN), {"Z": "output"}, rules=rules,
                       effort=Effort(orders=("stages",)), metal2=True, trunks={"A": (TRACK, "left")})


def test_partial_trunk_ends_before_its_reach(chain, problem, rules):
    reach = reach_of(chain.columns, "A", "left")
    y = problem.tracks()[TRACK]
    trunk = chain.routed.trunks["A"]
    assert trunk[1] == pytest.approx(y - rules["Mn_a"] / 2)
    assert trunk[2] <= reach + 1e-6

    # owned part clear of other nets
    owned = (-1.0, y - rules["Mn_a"] / 2, reach, y + rules["Mn_a"] / 2)
    others = [shape for net, group in chain.routed.shapes.items() if net != "A" for shape in group
              if shape.layer == "Metal2"]
    assert all(distance(shape.box, owned) >= rules["Mn_b"] - 1e-6 for shape in others)


def test_other_net_uses_the_track_past_the_reach(chain, problem, rules):
    reach = reach_of(chain.columns, "A", "left")
    y = problem.tracks()[TRACK]
    free = (reach, y - rules["Mn_a"] / 2, chain.cell_width, y + rules["Mn_a"] / 2)
    users = {net for net, group in chain.routed.shapes.items() if net != "A" for shape in group
             if shape.layer == "Metal2" and distance(shape.box, free) == 0 and shape.box[0] > reach}
    assert users


@pytest.mark.parametrize("net, side", [("A", "left"), ("Z", "right")])
def test_trunk_owns_its_track_up_to_the_reach(rules, net, side):
    groups = stage_devices(CHAIN)
    devices = [device for group in groups for device in group]
    pins = {"Z": "output"}
    items = joined_columns(groups)
    _mark_contacts(items, devices, pins)
    cell = RowCell("je_test_reach", items, origin=ORIGIN, rules=rules)
    cell.draw_devices()
    right = cell.template.sites(max(cell.x.values()) + 0.5) * cell.template.site_width
    problem = _Problem(cell, devices, pins, metal2=True, trunks={net: (TRACK, side)})
    grid, _, _ = problem.build(items, right)
    reach = reach_of(items, net, side)
    row = problem.trunk_rows[net] + len(grid.ys)

    # The span ends on the column nearest the reach, which may lie just past it.
    toward = (lambda x: x <= reach) if side == "left" else (lambda x: x >= reach)
    owned = [x for column, x in enumerate(grid.xs) if grid.owner((column, row)) == net]
    assert [x for x in grid.xs if toward(x)] == [x for x in owned if toward(x)]
    past = [x for x in owned if not toward(x)]
    nearest = min(grid.xs, key=lambda x: abs(x - reach))
    assert past in ([], [nearest])
    assert [x for x in grid.xs if not toward(x) and x not in past]
    assert problem.trunk_reach[net] == ((-1.0, pytest.approx(reach)) if side == "left"
                                        else (pytest.approx(reach), right + 1.0))


# -----------------------------------------------------------------------------
# Combinational cells against the baseline build
# -----------------------------------------------------------------------------

def layer_figures(layout):
    """Merged area, polygon count and first moment of each layer of the top cell, in database units.
    The moment (area times twice the centre, summed over the boxes of the merged layer) moves with
    any shape that moves, which area and count alone miss."""
    top = layout.top_cell()
    figures = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        merged = db.Region(top.begin_shapes_rec(index)).merged()
        moment = [0, 0]
        for piece in merged.decompose_trapezoids_to_region().each():
            box = piece.bbox()
            moment[0] += piece.area() * (box.left + box.right)
            moment[1] += piece.area() * (box.bottom + box.top)
        name = LAYER_NAMES.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        figures[name] = {"area": merged.area(), "polygons": merged.count(), "moment": moment}
    return figures


def drawn_figures(name, directory):
    cell = load_recipe(ROOT / "cells" / name / "layout.py").build()
    assert cell.name == name
    path = directory / f"{name}.gds"
    cell.write(path)
    return layer_figures(gds.read(path, LayoutError))


@pytest.mark.parametrize("name", [
    "je_maji3_fac_1",
    "je_maji3_facpd_1",
    "je_maji3_bdd_1",
    "je_maj3_1",
    pytest.param("je_voterr_1", marks=pytest.mark.slow),
])
def test_combinational_cell_drawn_as_before(name, tmp_path):
    baseline = json.loads(BASELINE.read_text())
    assert "eb829d9" in baseline["source"]
    assert drawn_figures(name, tmp_path) == baseline["cells"][name]


# -----------------------------------------------------------------------------
# Limits and garbled inputs
# -----------------------------------------------------------------------------

def changed(rules, **values):
    return DesignRules(dict(rules.values, **values), "changed rules")


def test_channel_cut_at_and_past_gat_b(rules, strips):
    n_top, p_bottom = strips
    limit = (p_bottom - n_top - rules["Gat_b"]) / 2

    # cut of exactly Gat.b
    cell = split_cell(changed(rules, Gat_c=limit))
    lower, upper = sorted((piece.bbox() for piece in region(cell, "GatPoly").each()), key=lambda piece: piece.bottom)
    assert upper.bottom - lower.top == nm(rules["Gat_b"])

    # one grid step more
    with pytest.raises(LayoutError, match="too narrow to cut the gate of A"):
        split_cell(changed(rules, Gat_c=limit + 0.005))


def test_narrow_nwell_gap_refuses_the_cut(rules):
    with pytest.raises(LayoutError, match="too narrow"):
        split_cell(changed(rules, NW_c=rules["NW_c"] - 0.05, NW_d=rules["NW_d"] - 0.05))


def test_contact_beyond_strip_clear_of_wider_neighbour(rules):
    stages = [Stage("X", "A", "FAC", NMOS, PMOS), Stage("Y", "X*B", "FAC", 1.0, PMOS)]
    cell = device_cell("je_test_mixed", stage_devices(stages), {"A": "input", "B": "input", "Y": "output"},
                       rules=rules, effort=Effort(orders=("combined",), split=True))
    assert stray_poly(cell) == []


def test_drawn_trunk_stays_off_other_nets(rules):
    y, half, cut = 0.97, rules["Mn_a"] / 2, rules["V1_a"] / 2
    via = lambda x: Shape("Via1", (x - cut, y - cut, x + cut, y + cut), "A")
    other = Shape("Metal2", (1.8, y - half, 2.4, y + half), "B")
    routed = Routed(shapes={"A": [via(0.48), via(2.88)], "B": [other]})
    problem = SimpleNamespace(rules=rules, cell=SimpleNamespace(name="je_test_reach"), ys=[0.0, y, 3.78],
                              trunk_rows={"A": 1}, trunk_reach={"A": (-1.0, 1.5)})
    _trunks(problem, routed)
    assert distance(routed.trunks["A"], other.box) >= rules["Mn_b"]


def nand2_cell(rules, trunks=None, effort=Effort(orders=("combined",), spreads=(0.0,))):
    return device_cell("je_test_nand2", stage_devices([NAND2]), {"A": "input", "B": "input", "Y": "output"},
                       rules=rules, effort=effort, metal2=True, trunks=trunks)


@pytest.mark.parametrize("trunks, reason", [
    ({"A": (TRACK, "up")},      "enters from 'up'"),
    ({"A": (1.5, "left")},      "track 1.5"),
    ({"A": (9, "right")},       "track 9"),
    ({"Q": (TRACK, "left")},    "no device on it"),
])
def test_bad_partial_trunks_refused(rules, trunks, reason):
    with pytest.raises(LayoutError, match=reason):
        nand2_cell(rules, trunks)


@pytest.mark.parametrize("trunk", [(TRACK,), (TRACK, "left", 0)])
def test_trunk_of_wrong_length_refused(rules, trunk):
    with pytest.raises(LayoutError, match="trunk of A"):
        nand2_cell(rules, {"A": trunk})


@pytest.mark.parametrize("effort, reason", [
    (Effort(orders=("listed",)),                       "listed nmos gates"),
    (Effort(orders=("lsted",), listed=("A", "B")),     "unknown column order 'lsted'"),
    (Effort(orders=("listed",), listed=("A", "C")),    "listed nmos gates"),
])
def test_bad_listed_effort_refused(rules, effort, reason):
    with pytest.raises(LayoutError, match=reason):
        nand2_cell(rules, effort=effort)


def test_bare_string_listed_refused():
    devices = [device for group in stage_devices([NAND2]) for device in group]
    with pytest.raises(LayoutError):
        listed_columns(devices, "AB")


def test_inverters_at_ends_fold_under_split(rules):
    stages = [Gated("Y", "!A", "FAC", NMOS, PMOS, enable="E", enable_bar="EB")]
    pins = {"A": "input", "E": "input", "EB": "input", "Y": "output"}
    cell = device_cell("je_test_gated", stage_devices(stages), pins, rules=rules,
                       effort=Effort(orders=("inverters at ends",), split=True))
    strips = [(bool(item.nmos), bool(item.pmos)) for item in cell.columns if isinstance(item, Gate)]
    assert not [pair for pair in zip(strips, strips[1:]) if set(pair) == {(True, False), (False, True)}]
