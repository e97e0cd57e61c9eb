# -----------------------------------------------------------------------------
# test_metal2.py    Metal2 tracks, trunks, pin keepouts and assemblies
# -----------------------------------------------------------------------------

import json
from math import hypot
from types import SimpleNamespace

import klayout.db as db
import pytest

from jerkfree.layout import Effort, Gate, LayoutError, RouteError, RowCell, Slot, Stage, device_cell
from jerkfree.layout.assembly import Assembly
from jerkfree.layout.network_cell import _Problem
from jerkfree.layout.router import KEEPOUT, Candidate, Grid, Net, Router, Shape, Spacing, Terminal
from jerkfree.layout.stages import cell_devices, stage_devices
from jerkfree.networks import ExpressionError, NetworkError, generate, parse
from jerkfree.rules import LAYERS, LITERAL_RULES, TEMPLATE, DesignRules, RuleError, Template, load

DBU   = 0.001       # um
TRACK = 3           # Metal2 track of the trunk

INVERTER      = Stage("Y", "A",   "FAC", 0.5, 0.75)
NAND2         = Stage("Y", "A*B", "FAC", 0.5, 0.75)
BUFFER        = [Stage("X", "A", "FAC", 0.5, 0.75), Stage("Y", "X", "FAC", 0.5, 0.75)]
TWO_INVERTERS = [Stage("X", "A", "FAC", 0.5, 0.75), Stage("Y", "A", "FAC", 0.5, 0.75)]


def nm(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def gap(a, b):
    """Euclidean distance between two db.Box, in database units."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return hypot(dx, dy)


def shapes(cell, layer):
    return [shape.bbox() for shape in cell.cell.shapes(cell.layout.layer(*LAYERS[layer])).each()]


def region(cell, layer):
    return db.Region(cell.cell.shapes(cell.layout.layer(*LAYERS[layer]))).merged()


def enclosed(inner, outer, side, end):
    """inner lies in outer by side all round, and by end on two opposite sides."""
    fits = lambda dx, dy: (db.Region(inner.enlarged(dx, dy)) - outer).is_empty()
    return fits(side, side) and (fits(end, side) or fits(side, end))


def via_centres(cell, y):
    return sorted(via.center().x for via in shapes(cell, "Via1") if via.center().y == nm(y))


def build(name, stages, pins, trunks=None):
    return device_cell(name, stage_devices(stages), pins, rules=load(), metal2=True, trunks=trunks)


@pytest.fixture(scope="module")
def rules():
    return load()


@pytest.fixture(scope="module")
def spacing(rules):
    return Spacing(rules)


@pytest.fixture(scope="module")
def problem(rules):
    cell = RowCell("via_case", [Slot("VSS", "VDD"), Gate("A", 0.5, 0.75), Slot("Y", "Y")], origin=0.26, rules=rules)
    cell.draw_devices()
    return _Problem(cell, cell_devices([INVERTER]), {"A": "input", "Y": "output"}, metal2=True)


@pytest.fixture(scope="module")
def buffer():
    return build("je_test_buf", BUFFER, {"A": "input", "Y": "output"})


@pytest.fixture(scope="module")
def trunked():
    return build("je_test_inv_a", [INVERTER], {"A": "input", "Y": "output"}, {"A": TRACK})


@pytest.fixture(scope="module")
def trunked_pair():
    return build("je_test_inv2_a", TWO_INVERTERS, {"A": "input", "X": "output", "Y": "output"}, {"A": TRACK})


@pytest.fixture(scope="module")
def lacking():
    stage = Stage("Y", "C", "FAC", 0.5, 0.75)
    return build("je_test_inv_c", [stage], {"C": "input", "Y": "output"}, {"A": TRACK})


# -----------------------------------------------------------------------------
# Spacing
# -----------------------------------------------------------------------------

def test_metal2_space(spacing, rules):
    space = rules["Mn_b"]
    left = Shape("Metal2", (0.0, 0.0, 0.2, 0.5), "A")
    for offset, clear in ((space, True), (space - DBU, False)):
        right = Shape("Metal2", (0.2 + offset, 0.0, 0.4 + offset, 0.5), "B")
        assert spacing.clear(left, right) is clear
        assert spacing.clear(right, left) is clear


def test_wide_metal2_space(spacing, rules):
    wide = Shape("Metal2", (0.0, 0.0, rules["Mn_e_w"] + 0.01, 1.5), "A")
    for offset, clear in ((rules["Mn_e"], True), (rules["Mn_e"] - DBU, False)):
        x = wide.box[2] + offset
        narrow = Shape("Metal2", (x, 0.0, x + 0.2, 1.5), "B")
        assert spacing.clear(wide, narrow) is clear
        assert spacing.clear(narrow, wide) is clear

    # a short run keeps the plain space
    x = wide.box[2] + rules["Mn_b"]
    short = Shape("Metal2", (x, 0.0, x + 0.2, rules["Mn_e_cr"]), "B")
    assert spacing.clear(wide, short)


def test_via1_space(spacing, rules):
    first = Shape("Via1", (0.0, 0.0, 0.19, 0.19), "A")
    for offset, clear in ((rules["V1_b"], True), (rules["V1_b"] - DBU, False)):
        second = Shape("Via1", (0.19 + offset, 0.0, 0.38 + offset, 0.19), "B")
        assert spacing.clear(first, second) is clear
        assert spacing.clear(second, first) is clear


def test_keepout_refuses_metal2_of_any_net(spacing, rules):
    keepout = Shape(KEEPOUT, (0.0, 0.0, 0.29, 3.0), "A")
    for offset, clear in ((rules["Mn_b"], True), (rules["Mn_b"] - DBU, False)):
        metal2 = Shape("Metal2", (0.29 + offset, 1.0, 0.6 + offset, 1.2), "A")
        assert spacing.clear(metal2, keepout) is clear
        assert spacing.clear(keepout, metal2) is clear

    # Metal1 may run under the keepout
    metal1 = Shape("Metal1", (0.0, 1.0, 0.29, 1.16), "B")
    assert spacing.clear(metal1, keepout)
    assert spacing.clear(keepout, metal1)


# -----------------------------------------------------------------------------
# Grid with Metal2 rows
# -----------------------------------------------------------------------------

def test_via_step_meets_enclosures(problem, rules):
    ys = [0.55, 0.97, 1.39]
    grid = Grid([0.48, 0.96], ys, rules["M1_a"] / 2, upper=problem.upper([0, 2]))
    for a, b in (((1, 2), (1, 5)), ((1, 5), (1, 2))):
        drawn = {shape.layer: box(*shape.box) for shape in grid.shapes(a, b)}
        assert set(drawn) == {"Via1", "Metal1", "Metal2"}
        via = drawn["Via1"]
        assert via.center() == db.Point(nm(0.96), nm(1.39))
        assert via.width() == via.height() == nm(rules["V1_a"])
        assert enclosed(via, db.Region(drawn["Metal1"]), nm(rules["V1_c"]), nm(rules["V1_c1"]))
        assert enclosed(via, db.Region(drawn["Metal2"]), nm(rules["Mn_c"]), nm(rules["M2_c1"]))


def test_metal2_only_on_upper_rows(problem, rules):
    ys = [0.55, 0.97, 1.39]
    grid = Grid([0.48, 0.96], ys, rules["M1_a"] / 2, upper=problem.upper([0, 2]))
    count = len(ys)
    assert {node for node in grid.nodes() if node[1] >= count} == {(0, 3), (1, 3), (0, 5), (1, 5)}
    assert grid.layer((0, 3)) == "Metal2" and grid.layer((0, 2)) == "Metal1"
    assert (0, 1 + count) not in set(grid.neighbours((0, 1)))
    assert set(grid.neighbours((0, 3))) == {(1, 3), (0, 0)}
    assert set(grid.neighbours((0, 5))) == {(1, 5), (0, 2)}

    plain = Grid([0.48, 0.96], ys, rules["M1_a"] / 2)
    assert len(list(plain.nodes())) == 6
    assert all(node[1] < count for node in plain.neighbours((0, 1)))


def test_tracks_keep_wide_space_to_rails(problem, rules):
    tracks = problem.tracks()
    template = Template()
    pad = problem.upper(range(len(tracks))).metal1[1]
    pitch = tracks[1] - tracks[0]
    assert pitch >= rules["Mn_a"] + rules["Mn_b"] - 1e-6
    assert all(abs(high - low - pitch) < 1e-6 for low, high in zip(tracks, tracks[1:]))

    # lowest and highest Via1 pads
    below = tracks[0] - pad - template.vss_rail[1]
    above = template.vdd_rail[0] - tracks[-1] - pad
    assert rules["M1_e"] - 1e-6 <= below < rules["M1_e"] + 0.005
    assert rules["M1_e"] - 1e-6 <= above < rules["M1_e"] + pitch

    plain = _Problem(problem.cell, [], {}, metal2=False)
    assert plain.tracks() == [] and plain.upper([0]) is None


# -----------------------------------------------------------------------------
# Router
# -----------------------------------------------------------------------------

def test_router_keeps_own_metal2_out_of_pin_keepout(problem, spacing):
    grid = Grid([0.0, 0.5, 1.0], [0.5, 1.0, 1.5], 0.08, upper=problem.upper([0, 1, 2]))
    metal1 = lambda x, y: Shape("Metal1", (x - 0.08, y - 0.08, x + 0.08, y + 0.08), "A")
    pin = (Shape("Metal1", (0.89, 0.39, 1.11, 0.61), "A"), Shape(KEEPOUT, (0.855, 0.355, 1.145, 4.0), "A"))
    net = Net("A", [Terminal("left", [Candidate((0, 1), (metal1(0.0, 1.0),), "contact")]),
                    Terminal("right", [Candidate((2, 1), (metal1(1.0, 1.0),), "contact")]),
                    Terminal("pin", [Candidate((2, 0), pin, "pin")])])

    # a Metal1 wall of B in column 1 sends every route over the pin on Metal2
    wall = Shape("Metal1", (0.42, -1.0, 0.58, 3.0), "B")
    with pytest.raises(RouteError):
        Router("keepout_case", grid, [net], [wall], spacing).run(["A"])


# -----------------------------------------------------------------------------
# Cells with Metal2
# -----------------------------------------------------------------------------

def test_vias_are_enclosed(buffer, rules):
    vias = shapes(buffer, "Via1")
    assert vias
    metal1, metal2 = region(buffer, "Metal1"), region(buffer, "Metal2")
    for via in vias:
        assert enclosed(via, metal1, nm(rules["V1_c"]), nm(rules["V1_c1"])), via
        assert enclosed(via, metal2, nm(rules["Mn_c"]), nm(rules["M2_c1"])), via


def test_metal2_pieces_meet_least_area(buffer, trunked, lacking, rules):
    assert any(list(region(cell, "Metal2").each()) for cell in (buffer, trunked, lacking))
    for cell in (buffer, trunked, lacking):
        pieces = list(region(cell, "Metal2").each())
        assert all(piece.area() * DBU * DBU >= rules["Mn_d"] - 1e-9 for piece in pieces), cell.name


@pytest.mark.parametrize("name", ["buffer", "trunked"])
def test_pins_reach_an_edge_clear_of_metal2(name, rules, request):
    cell = request.getfixturevalue(name)
    room = rules["V1_a"] / 2 + rules["M2_c1"]
    metal2 = shapes(cell, "Metal2")
    height = cell.template.height
    for net, rects in cell.pins.items():
        if net in ("VDD", "VSS"):
            continue
        x, y = (rects[0][0] + rects[0][2]) / 2, (rects[0][1] + rects[0][3]) / 2
        strips = [box(x - room, y - room, x + room, height + room), box(x - room, -room, x + room, y + room)]
        assert any(all(gap(strip, piece) >= nm(rules["Mn_b"]) for piece in metal2) for strip in strips), net


# -----------------------------------------------------------------------------
# Trunks
# -----------------------------------------------------------------------------

def test_trunk_runs_between_its_vias(trunked, problem, rules):
    y = problem.tracks()[TRACK]
    centres = via_centres(trunked, y)
    assert centres
    pad = nm(rules["V1_a"] / 2 + rules["M2_c1"])
    expected = db.Box(centres[0] - pad, nm(y - rules["Mn_a"] / 2), centres[-1] + pad, nm(y + rules["Mn_a"] / 2))
    assert box(*trunked.routed.trunks["A"]) == expected
    assert (db.Region(expected) - region(trunked, "Metal2")).is_empty()


def test_track_stays_free_without_its_net(lacking, problem, rules):
    assert lacking.routed.trunks == {}
    y = problem.tracks()[TRACK]
    band = box(-1.0, y - rules["Mn_a"] / 2, lacking.cell_width + 1.0, y + rules["Mn_a"] / 2)
    assert all(gap(band, piece) >= nm(rules["Mn_b"]) for piece in shapes(lacking, "Metal2"))


def test_last_track_is_accepted(problem):
    last = len(problem.tracks()) - 1
    cell = build("je_test_last", [Stage("Y", "C", "FAC", 0.5, 0.75)], {"C": "input", "Y": "output"}, {"A": last})
    assert cell.routed.trunks == {}


@pytest.mark.parametrize("metal2, trunks, reason", [
    (False, {"A": TRACK},       "need Metal2"),
    (True,  {"A": 7},           "track 7"),
    (True,  {"A": -1},          "track -1"),
    (True,  {"A": 2, "B": 2},   "share track 2"),
])
def test_bad_trunks_refused(metal2, trunks, reason, problem):
    assert len(problem.tracks()) == 7
    with pytest.raises(LayoutError, match=reason):
        device_cell("je_test_bad", stage_devices([NAND2]), {"A": "input", "B": "input", "Y": "output"},
                    rules=load(), effort=Effort(orders=("combined",), spreads=(0.0,)), metal2=metal2, trunks=trunks)


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_assembly_joins_trunk(trunked, trunked_pair, problem, rules, flip, tmp_path):
    parts = [trunked_pair, trunked] if flip else [trunked, trunked_pair]
    assembly = Assembly("je_test_pair", parts)
    joint = parts[0].cell_width
    assert assembly.cell_width == pytest.approx(joint + parts[1].cell_width)
    assert assembly.sites == parts[0].sites + parts[1].sites

    # one boundary around both parts
    path = tmp_path / "pair.gds"
    assembly.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boundaries = [shape.bbox() for shape in top.shapes(layout.layer(*LAYERS["prBoundary"])).each()]
    assert boundaries == [box(0.0, 0.0, assembly.cell_width, Template().height)]

    # trunk from the first Via1 of the left part to the last of the right part
    y = problem.tracks()[TRACK]
    first = via_centres(parts[0], y)[0]
    last = via_centres(parts[1], y)[-1] + nm(joint)
    pad = nm(rules["V1_a"] / 2 + rules["M2_c1"])
    trunk = db.Box(first - pad, nm(y - rules["Mn_a"] / 2), last + pad, nm(y + rules["Mn_a"] / 2))
    assert trunk.left < nm(joint) < trunk.right
    assert trunk in shapes(assembly, "Metal2")


def test_assembly_refuses_bad_parts(trunked):
    with pytest.raises(LayoutError, match="at least one part"):
        Assembly("je_test_empty", [])
    tall = SimpleNamespace(name="tall", sites=3, template=Template(dict(TEMPLATE, tracks=10)))
    with pytest.raises(LayoutError, match="not one row high"):
        Assembly("je_test_tall", [trunked, tall])


# -----------------------------------------------------------------------------
# Rules and names
# -----------------------------------------------------------------------------

def test_literal_rule_fallback(rules, tmp_path):
    assert "M2_c1" not in rules.values
    assert rules["M2_c1"] == LITERAL_RULES["M2_c1"] == pytest.approx(0.05)
    assert DesignRules({"M2_c1": 0.07}, "values")["M2_c1"] == pytest.approx(0.07)
    with pytest.raises(RuleError, match="M2_zz"):
        rules["M2_zz"]

    path = tmp_path / "values.json"
    path.write_text(json.dumps({"drc_rules": {"M2_c1": "wide"}}))
    with pytest.raises(RuleError, match="not a number"):
        DesignRules.read(path)["M2_c1"]


def test_names_with_underscores():
    assert parse("RESET_B*D").inputs == ("D", "RESET_B")
    assert parse("a*b_2", ["a", "b_2"]).inputs == ("a", "b_2")
    for text, position, char in (("_R*a", 0, "_"), ("a*2b", 2, "2"), ("a*b+_", 4, "_")):
        with pytest.raises(ExpressionError, match=f"unexpected '{char}'") as error:
            parse(text)
        assert error.value.position == position
    for name in ("_b", "2b"):
        with pytest.raises(ExpressionError, match="not a usable pin name"):
            parse("a", ["a", name])


@pytest.mark.parametrize("text", ["!a*a_n", "pd_1*b"])
def test_names_that_shadow_generated_nets(text):
    with pytest.raises(NetworkError):
        generate(parse(text), "FAC", "Y", (0.5, 0.75))
