# -----------------------------------------------------------------------------
# test_lef.py    LEF writer on the small test cell
# -----------------------------------------------------------------------------

import random

import klayout.db as db
import pytest

from cases import lef_small
from jerkfree.views.lef import LefError, main, write_lef


def parse(text):
    """Macro fields, pins and obstruction rectangles of a LEF file, by macro name."""
    macros, macro, pin, rects = {}, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = macros.setdefault(words[1], {"pins": {}, "obs": []})
        elif words[0] == "PIN":
            pin = macro["pins"].setdefault(words[1], {"rects": []})
            rects = pin["rects"]
        elif words[0] == "OBS":
            rects = macro["obs"]
        elif words[0] in ("SIZE", "SITE") and macro is not None:
            macro[words[0]] = " ".join(words[1:-1])
        elif words[0] in ("DIRECTION", "USE", "SHAPE"):
            pin[words[0]] = words[1]
        elif words[0] == "RECT":
            rects.append(tuple(float(word) for word in words[1:5]))
    return macros


def metal1(path):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(lef_small.NAME).begin_shapes_rec(layout.layer(8, 0))).merged()


def um_box(rect):
    return db.Box(*(round(value * 1000) for value in rect))


# -----------------------------------------------------------------------------
# Normal operation
# -----------------------------------------------------------------------------

def test_small_cell(tmp_path):
    gds = lef_small.build(tmp_path)
    out = tmp_path / "small.lef"
    write_lef([gds], out)
    text = out.read_text()
    assert text.startswith("#")
    assert 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n' in text
    assert "SITE CoreSite" not in text.split("MACRO")[0]

    macro = parse(text)[lef_small.NAME]
    assert macro["SIZE"] == "1.44 BY 3.78"
    assert macro["SITE"] == "CoreSite"
    assert list(macro["pins"]) == ["A", "VDD", "VSS", "Y"]
    assert {name: pin["DIRECTION"] for name, pin in macro["pins"].items()} == {
        "A": "INPUT", "VDD": "INOUT", "VSS": "INOUT", "Y": "OUTPUT"}
    assert macro["pins"]["VDD"]["USE"] == "POWER"
    assert macro["pins"]["VSS"]["USE"] == "GROUND"
    assert macro["pins"]["VSS"]["SHAPE"] == "ABUTMENT"
    assert macro["obs"] == [lef_small.INNER_WIRE]

    # every port rectangle on Metal1, and together they cover the whole net
    metal = metal1(gds)
    for name, pin in macro["pins"].items():
        port = db.Region([um_box(rect) for rect in pin["rects"]])
        assert (port - metal).is_empty(), name
    y_port = db.Region([um_box(rect) for rect in macro["pins"]["Y"]["rects"]])
    assert y_port.merged().area() == db.Region([um_box(lef_small.Y_BAR), um_box(lef_small.Y_FOOT)]).merged().area()


def test_metal2_obstruction(tmp_path):
    gds = lef_small.build(tmp_path, upper=True)
    out = tmp_path / "small.lef"
    write_lef([gds], out)
    text = out.read_text()
    obstruction = text.split("  OBS")[1].split("  END")[0]
    assert "LAYER Metal1" in obstruction and "LAYER Metal2" in obstruction
    upper = [tuple(float(word) for word in line.split()[1:5])
             for line in obstruction.split("LAYER Metal2")[1].splitlines() if "RECT" in line]

    # the two boxes merge into one L, written as two rectangles that cover it exactly
    drawn = db.Region()
    for box in lef_small.UPPER:
        drawn.insert(um_box(box))
    written = db.Region()
    for rect in upper:
        written.insert(um_box(rect))
    assert (drawn.merged() ^ written.merged()).is_empty()
    assert len(upper) == 2


def test_rebuild_is_identical(tmp_path):
    gds = lef_small.build(tmp_path)
    write_lef([gds], tmp_path / "first.lef")
    write_lef([gds], tmp_path / "second.lef")
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="does not exist"):
        write_lef([tmp_path / "je_none_1.gds"], tmp_path / "out.lef")
    assert main(["--out", str(tmp_path / "out.lef"), str(tmp_path / "je_none_1.gds")]) == 1


def test_garbled_gds(tmp_path):
    gds = tmp_path / f"{lef_small.NAME}.gds"
    gds.write_bytes(random.Random(1).randbytes(512))
    with pytest.raises(LefError, match="not a readable GDS"):
        write_lef([gds], tmp_path / "out.lef")


def test_pin_without_direction(tmp_path):
    gds = lef_small.build(tmp_path, directions={"A": None})
    with pytest.raises(LefError, match=r"\(A\) has no direction property"):
        write_lef([gds], tmp_path / "out.lef")


@pytest.mark.parametrize("width, fits", [(1.44, True), (1.45, False)])
def test_site_grid(tmp_path, width, fits):
    gds = lef_small.build(tmp_path, width=width)
    if fits:
        write_lef([gds], tmp_path / "out.lef")
    else:
        with pytest.raises(LefError, match="not a whole number of 0.48 um sites"):
            write_lef([gds], tmp_path / "out.lef")


def test_shorted_labels(tmp_path):
    gds = lef_small.build(tmp_path, shorted=True)
    with pytest.raises(LefError, match="pins A and Y are shorted"):
        write_lef([gds], tmp_path / "out.lef")
