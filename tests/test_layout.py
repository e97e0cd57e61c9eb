# -----------------------------------------------------------------------------
# test_layout.py    Row template, columns and pin grid
# -----------------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from jerkfree.layout import Break, Gate, LayoutError, RowCell, Slot
from jerkfree.layout.__main__ import build
from jerkfree.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["je_maji3_fac_1", "je_maji3_facpd_1", "je_maji3_bdd_1", "je_maj3_1", "je_voterr_1", "je_dfrtmr_1"]


def boxes(cell, name):
    layout = cell.layout
    region = db.Region(cell.cell.shapes(layout.layer(*LAYERS[name])))
    return sorted((round(b.left * 0.001, 3), round(b.bottom * 0.001, 3), round(b.right * 0.001, 3), round(b.top * 0.001, 3))
                  for b in (p.bbox() for p in region.merged().each()))


def inverter(width=0.74):
    return [Slot("Y", "Y", ("n_low",), ("p_low",)), Gate("A", width, 1.12), Slot("VSS", "VDD", ("n_low",), ("p_low",))]


# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

def test_empty_cell_template():
    cell = RowCell("je_empty_3", [], origin=0)
    assert cell.finish(sites=3) == pytest.approx(1.44)
    assert boxes(cell, "prBoundary") == [(0, 0, 1.44, 3.78)]
    assert boxes(cell, "Metal1") == [(0, -0.22, 1.44, 0.22), (0, 3.56, 1.44, 4.0)]
    assert boxes(cell, "Metal1.pin") == [(0, -0.22, 1.44, 0.22), (0, 3.56, 1.44, 4.0)]
    assert boxes(cell, "Activ") == [(0, -0.15, 1.44, 0.15), (0, 3.63, 1.44, 3.93)]
    assert boxes(cell, "NWell") == [(-0.24, 1.75, 1.68, 4.17)]
    assert boxes(cell, "pSD") == [(-0.07, -0.18, 1.51, 0.18), (-0.07, 1.76, 1.51, 3.6)]
    contacts = boxes(cell, "Cont")
    assert [c[0] for c in contacts if c[1] < 0] == [0.16, 0.64, 1.12]
    assert len(contacts) == 6
    labels = sorted(shape.text_string for shape in cell.cell.shapes(cell.layout.layer(*LAYERS["Metal1.text"])).each())
    assert labels == ["VDD", "VSS"]


def test_width_is_smallest_site_count():
    cell = RowCell("je_inv", inverter(), origin=0.48)
    cell.draw_devices()
    cell.wire(("s0", "n_low"), ("s0", "p_low"))
    # Activ ends at s1 + 0.15 = 1.14, plus half of Act.b: 1.245, so 3 sites
    assert cell.finish() == pytest.approx(1.44)


# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------

def test_column_pitch():
    cell = RowCell("je_test", [Slot("a", "a", ("n_low",), ()), Gate("A", 0.5, 0.5), Slot(), Gate("B", 0.5, 0.5),
                               Slot("b", "b", ("n_low",), ()), Break(), Slot("c", "c", ("n_low",), ()),
                               Gate("C", 0.5, 0.5), Slot("d", "d", ("n_low",), ())], origin=0.5)
    expected = {"s0": 0.5, "g0": 0.755, "g1": 1.065, "s2": 1.32, "s3": 1.83, "g2": 2.085, "s4": 2.34}
    for name, x in expected.items():
        assert cell.at(name) == pytest.approx(x), name
    assert cell.at("s0+0.2") == pytest.approx(0.7)
    assert cell.at("g0-0.255") == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(0.5, 0.72), (0.72, 0.5)])
def test_strip_height_is_widest_gate(first, second):
    columns = [Slot("a", "a", ("n_low",), ()), Gate("A", first, 1.0), Slot(), Gate("B", second, 0.6),
               Slot("b", "b", ("n_low",), ())]
    cell = RowCell("je_test", columns, origin=0.5)
    n_bottom, n_top, p_bottom, p_top = cell.gate_range(cell.segments[0])
    assert n_top - n_bottom == pytest.approx(0.72)
    assert p_top - p_bottom == pytest.approx(1.0)


@pytest.mark.parametrize("columns, message", [
    ([Gate("A", 0.5, 0.5), Slot("a", "a", ("n_low",), ())], "start and end"),
    ([Slot("a", "a", ("n_low",), ()), Slot("b", "b", ("n_low",), ())], "two slots"),
    ([Slot("a", "a", ("n_low",), ()), Gate("A", 0.5, 0.5), Slot(), Break(), Slot("b", "b", ("n_low",), ())], "break"),
    ([Slot("a", "a", ("n_low",), ()), "A", Slot("b", "b", ("n_low",), ())], "unknown"),
])
def test_garbled_columns(columns, message):
    with pytest.raises(LayoutError, match=message):
        RowCell("je_test", columns, origin=0.5)


def test_unknown_names():
    cell = RowCell("je_inv", inverter(), origin=0.48)
    with pytest.raises(LayoutError, match="s9"):
        cell.at("s9")
    with pytest.raises(LayoutError, match="middle"):
        cell.row("middle", 0.48)
    with pytest.raises(LayoutError, match="direction"):
        cell.pin("A", 0.3, 1.55, 0.7, 1.95, "sideways")


# -----------------------------------------------------------------------------
# Pin grid
# -----------------------------------------------------------------------------

def pinned(x1, x2, y1=1.55, y2=1.95):
    cell = RowCell("je_inv", inverter(), origin=0.48)
    cell.pin("A", x1, y1, x2, y2, "input")
    return cell


def test_pin_on_track():
    # Via1 of 0.19 with 0.01 enclosure needs 0.105 either side of x = 0.48
    pinned(0.375, 0.585).check_pin_grid()


@pytest.mark.parametrize("x1, x2", [(0.38, 0.59), (0.37, 0.58)])
def test_pin_one_grid_step_off(x1, x2):
    with pytest.raises(LayoutError, match="Metal2 track"):
        pinned(x1, x2).check_pin_grid()


def test_pin_too_low():
    with pytest.raises(LayoutError, match="Metal2 track"):
        pinned(0.3, 0.7, 1.6, 1.805).check_pin_grid()
    pinned(0.3, 0.7, 1.6, 1.81).check_pin_grid()


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def test_cells_build_without_schematics(tmp_path):
    for name in CELLS:
        (tmp_path / "cells" / name).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / name / "layout.py", tmp_path / "cells" / name / "layout.py")
    assert not list(tmp_path.rglob("*.spice"))
    build(CELLS, tmp_path / "cells", tmp_path / "gds")
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert layout.top_cell().name == name


def test_missing_recipe(tmp_path):
    with pytest.raises(LayoutError, match="no layout source"):
        build(["je_none_1"], tmp_path, tmp_path / "gds")


def test_contact_off_its_diffusion():
    # s2 lies between two 0.36 um gates, but n_low follows the 0.72 um gate of the segment
    columns = [Slot("a", "a", ("n_low",), ()), Gate("A", 0.72, 0.5), Slot("b", "b", ("n_high",), ()),
               Gate("B", 0.36, 0.5), Slot("c", "c", ("n_low",), ()), Gate("C", 0.36, 0.5),
               Slot("d", "d", ("n_high",), ())]
    with pytest.raises(LayoutError, match="x = 1.52. on row n_low"):
        RowCell("je_test", columns, origin=0.5).draw_devices()
    columns[4] = Slot("c", "c", ("n_high",), ())
    RowCell("je_test", columns, origin=0.5).draw_devices()
