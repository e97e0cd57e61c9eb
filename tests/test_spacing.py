# -----------------------------------------------------------------------------
# test_spacing.py    Storage diffusion spacing on hand-drawn test layouts
# -----------------------------------------------------------------------------

import csv
import json
import logging
import subprocess
import sys
from math import hypot

import klayout.db as db
import pytest

from jerkfree.rules import LAYERS
from jerkfree.study.spacing import main

NAME    = "storage_case"
CONTACT = 160       # nm, Cont edge
PAD     = 260       # nm, Metal1 over each Cont
VIA     = 190       # nm, Via1 edge

# Activ of each storage net (nm), contacted at its centre
THREE_COPIES = {
    "m1":  (0,    0,    400,  300),
    "m1n": (600,  0,    1000, 300),
    "q1":  (0,    1000, 400,  1300),
    "q1n": (0,    1600, 400,  1900),
    "m2":  (1400, 0,    1800, 300),
    "m2n": (2000, 0,    2400, 300),
    "q2":  (530,  1000, 930,  1300),
    "q2n": (1500, 1600, 1900, 1900),
    "m3":  (3000, 0,    3400, 300),
    "m3n": (3600, 0,    4000, 300),
    "q3":  (700,  2300, 1100, 2600),
    "q3n": (2200, 1600, 2600, 1900),
}

# q1 and q2 on one strip, split by a gate
STRIP = [("Activ", (400, 1000, 530, 1300)), ("GatPoly", (400, 900, 530, 1400))]

# Second Activ of m3, reached only through Via1 and Metal2
REMOTE = (1960, -700, 2360, -400)
REMOTE_ROUTE = [
    ("Metal2", (2030, -680, 3330, -420)),
    ("Metal2", (3070, -680, 3330, 280)),
    ("Via1",   (2160 - VIA // 2, -550 - VIA // 2, 2160 + VIA // 2, -550 + VIA // 2)),
    ("Via1",   (3200 - VIA // 2, 150 - VIA // 2, 3200 + VIA // 2, 150 + VIA // 2)),
]

# copies, scope: distance (nm), net of the first copy, net of the second
# Both master figures of copy 3 end on the remote Activ of m3. The Activ of m3 itself lies 600 nm
# from m2n, against 400 nm for the remote one.
EXPECTED = {
    ("1-2", "all"):    (530 - 400,                          "q1",  "q2"),
    ("1-2", "master"): (1400 - 1000,                        "m1n", "m2"),
    ("1-2", "slave"):  (530 - 400,                          "q1",  "q2"),
    ("1-3", "all"):    (hypot(700 - 400, 2300 - 1900),      "q1n", "q3"),
    ("1-3", "master"): (hypot(1960 - 1000, 0 - REMOTE[3]),  "m1n", "m3"),
    ("1-3", "slave"):  (hypot(700 - 400, 2300 - 1900),      "q1n", "q3"),
    ("2-3", "all"):    (2200 - 1900,                        "q2n", "q3n"),
    ("2-3", "master"): (0 - REMOTE[3],                      "m2n", "m3"),
    ("2-3", "slave"):  (2200 - 1900,                        "q2n", "q3n"),
}


# -----------------------------------------------------------------------------
# Test layouts
# -----------------------------------------------------------------------------

def centred(x, y, size):
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def contacted(activ):
    x, y = (activ[0] + activ[2]) // 2, (activ[1] + activ[3]) // 2
    return [("Activ", activ), ("Cont", centred(x, y, CONTACT)), ("Metal1", centred(x, y, PAD))], (x, y)


def three_copies():
    shapes, probes = list(STRIP) + list(REMOTE_ROUTE), {}
    for net, activ in THREE_COPIES.items():
        drawn, probes[net] = contacted(activ)
        shapes += drawn
    shapes += contacted(REMOTE)[0]
    return shapes, probes


def two_copies(master_gap, slave_gap):
    shapes, probes = [], {}
    for net, activ in {
        "m1": (0, 0, 400, 300),
        "m2": (400 + master_gap, 0, 800 + master_gap, 300),
        "q1": (0, 1000, 400, 1300),
        "q2": (400 + slave_gap, 1000, 800 + slave_gap, 1300),
    }.items():
        drawn, probes[net] = contacted(activ)
        shapes += drawn
    return shapes, probes


def write_case(tmp_path, shapes, probes, name=NAME):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))

    nets = tmp_path / f"{name}.nets.json"
    points = {net: [x / 1000, y / 1000] for net, (x, y) in probes.items()}
    nets.write_text(json.dumps({"cell": name, "unit": "um", "layer": "Metal1", "nets": points}))
    return gds, nets


def spacing(tmp_path, gds, nets=None, cell=NAME):
    out = tmp_path / "study" / "storage_spacing.csv"
    argv = ["--gds", str(gds), "--cell", cell, "--cells-dir", str(tmp_path / "cells"), "--out", str(out)]
    if nets is not None:
        argv += ["--nets", str(nets)]
    if main(argv) != 0:
        return None
    with out.open() as stream:
        return {(row["copies"], row["scope"]): (float(row["distance_um"]), row["net_a"], row["net_b"])
                for row in csv.DictReader(stream)}


def in_um(expected):
    return {key: (round(distance / 1000, 3), *nets) for key, (distance, *nets) in expected.items()}


# -----------------------------------------------------------------------------
# Hand-worked distances
# -----------------------------------------------------------------------------

def test_three_copies_match_the_hand_figures(tmp_path):
    gds, nets = write_case(tmp_path, *three_copies())
    assert spacing(tmp_path, gds, nets) == in_um(EXPECTED)


def test_nets_file_is_found_beside_the_gds(tmp_path):
    gds, _ = write_case(tmp_path, *three_copies())
    assert spacing(tmp_path, gds) == in_um(EXPECTED)


@pytest.mark.parametrize("master_gap, slave_gap", [(300, 500), (500, 300)])
def test_nearer_pair_is_taken_in_either_order(tmp_path, master_gap, slave_gap):
    # COPIES and STORAGE come from the layout source, which must be read and never run.
    source = tmp_path / "cells" / NAME / "layout.py"
    source.parent.mkdir(parents=True)
    source.write_text('COPIES = (1, 2)\nSTORAGE = {"master": ("m{k}",), "slave": ("q{k}",)}\n'
                      'raise RuntimeError("the layout source was run")\n')
    gds, nets = write_case(tmp_path, *two_copies(master_gap, slave_gap))

    nearer = ("m1", "m2") if master_gap < slave_gap else ("q1", "q2")
    assert spacing(tmp_path, gds, nets) == in_um({
        ("1-2", "all"):    (min(master_gap, slave_gap), *nearer),
        ("1-2", "master"): (master_gap, "m1", "m2"),
        ("1-2", "slave"):  (slave_gap, "q1", "q2"),
    })


# -----------------------------------------------------------------------------
# Limits of connection and probing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [0, 1])
def test_contact_beside_its_metal1(tmp_path, caplog, gap):
    # The Metal1 of m1 is moved off its Cont, abutting at gap 0 and one database unit clear at gap 1.
    shapes, probes = three_copies()
    shapes = [shape for shape in shapes if shape[1] != centred(200, 150, PAD)]
    shapes.append(("Metal1", (280 + gap, 20, 540 + gap, 280)))
    probes["m1"] = (410 + gap, 150)
    gds, nets = write_case(tmp_path, shapes, probes)

    result = spacing(tmp_path, gds, nets)
    if gap == 0:
        assert result == in_um(EXPECTED)
    else:
        assert result is None
        assert "storage net m1 reaches no source/drain diffusion" in caplog.text


@pytest.mark.parametrize("offset", [0, 1])
def test_probe_on_the_edge_of_its_metal1(tmp_path, caplog, offset):
    # The pad of m1 spans x 70 to 330 nm, and offset 0 lies on its edge.
    shapes, probes = three_copies()
    probes["m1"] = (330 + offset, 150)
    gds, nets = write_case(tmp_path, shapes, probes)

    result = spacing(tmp_path, gds, nets)
    if offset == 0:
        assert result == in_um(EXPECTED)
    else:
        assert result is None
        assert "probe of net m1 at (0.331, 0.15) lands on no Metal1" in caplog.text


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_gds(tmp_path, caplog):
    stale = tmp_path / "study" / "storage_spacing.csv"
    stale.parent.mkdir()
    stale.write_text("copies,scope,distance_um,net_a,net_b\n")
    assert spacing(tmp_path, tmp_path / "absent.gds", tmp_path / "absent.nets.json") is None
    assert "absent.gds: GDS file does not exist" in caplog.text
    assert not stale.exists()


def test_garbled_gds(tmp_path, caplog):
    gds, nets = write_case(tmp_path, *three_copies())
    gds.write_bytes(gds.read_bytes()[:200])
    assert spacing(tmp_path, gds, nets) is None
    assert f"{NAME}.gds: not a readable GDS file" in caplog.text


def test_missing_top_cell(tmp_path, caplog):
    gds, nets = write_case(tmp_path, *three_copies())
    assert spacing(tmp_path, gds, nets, cell="je_absent_1") is None
    assert f"{NAME}.gds: no cell je_absent_1" in caplog.text


def test_missing_nets_file(tmp_path, caplog):
    gds, nets = write_case(tmp_path, *three_copies())
    nets.unlink()
    assert spacing(tmp_path, gds, nets) is None
    assert f"{NAME}.nets.json: nets file does not exist" in caplog.text


def test_garbled_nets_file(tmp_path, caplog):
    gds, nets = write_case(tmp_path, *three_copies())
    nets.write_text(nets.read_text()[:-20])
    assert spacing(tmp_path, gds, nets) is None
    assert f"{NAME}.nets.json: not a JSON nets file" in caplog.text


def test_nets_file_of_another_cell(tmp_path, caplog):
    gds, nets = write_case(tmp_path, *three_copies())
    nets.write_text(nets.read_text().replace(NAME, "je_maj3_1"))
    assert spacing(tmp_path, gds, nets) is None
    assert f"{NAME}.nets.json: probes of cell je_maj3_1, not {NAME}" in caplog.text


def test_nets_file_without_a_storage_net(tmp_path, caplog):
    shapes, probes = three_copies()
    del probes["q2n"]
    gds, nets = write_case(tmp_path, shapes, probes)
    assert spacing(tmp_path, gds, nets) is None
    assert f"no probe for storage net q2n of {NAME}" in caplog.text


def test_storage_nets_shorted(tmp_path, caplog):
    shapes, probes = three_copies()
    shapes.append(("Metal1", (200, 100, 800, 200)))
    gds, nets = write_case(tmp_path, shapes, probes)
    assert spacing(tmp_path, gds, nets) is None
    assert f"{NAME}: nets m1 and m1n trace to one net (short)" in caplog.text


def test_layout_source_without_literal_tables(tmp_path, caplog):
    source = tmp_path / "cells" / NAME / "layout.py"
    source.parent.mkdir(parents=True)
    source.write_text('COPIES = (1, 2, 3)\nSTORAGE = dict(master=("m{k}", "m{k}n"))\n')
    gds, nets = write_case(tmp_path, *three_copies())
    assert spacing(tmp_path, gds, nets) is None
    assert "layout.py: STORAGE is not a literal (line 2)" in caplog.text


def test_command_line_exit_status(tmp_path):
    run = subprocess.run([sys.executable, "-m", "jerkfree.study.spacing", "--gds", str(tmp_path / "absent.gds"),
                          "--out", str(tmp_path / "out.csv")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "absent.gds: GDS file does not exist" in run.stderr
    assert not (tmp_path / "out.csv").exists()
