# -----------------------------------------------------------------------------
# test_charz.py    Characteriser decks, measures, picks and Liberty
# -----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from jerkfree.charz import CharzError, read_corners
from jerkfree.charz.corners import INDEX, Index
from jerkfree.charz.__main__ import arc_points, characterise
from jerkfree.charz.cells import kit_cell, make_cell, read_areas, read_ports
from jerkfree.charz.decks import EDGE_STEPS, POINT_MEASURES, STEP, Deck, arc_deck
from jerkfree.charz.run import check_points, parse_points, run_deck
from jerkfree.charz.tables import Sample, arc_tables, internal_energy, slowest

CASES  = Path(__file__).parent / "cases" / "charz"
LIMITS = Path(__file__).parents[1] / "signoff" / "jerkfree.limits.toml"

NAND = """\
* two-input NAND
.subckt je_test_nand2 Y A B VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def nand(tmp_path):
    netlist = tmp_path / "je_test_nand2.spice"
    netlist.write_text(NAND)
    return make_cell("je_test_nand2", {"Y": "!(A&B)"}, netlist, {"je_test_nand2": 7.2576})


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_corners_come_from_the_limits():
    corners = read_corners(LIMITS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [
        ("typ_1p20V_25C", "tt", 1.2, 25), ("slow_1p08V_125C", "ss", 1.08, 125)]
    assert [c.section for c in corners] == ["mos_tt", "mos_ss"]


def test_corner_missing_from_the_limits_fails():
    with pytest.raises(CharzError, match="no corner fast_1p32V_m40C"):
        read_corners(LIMITS, ["fast_1p32V_m40C"])


def test_wrong_kit_fails():
    with pytest.raises(CharzError, match="kit is 'nokit'"):
        read_corners(CASES / "limits_nokit.toml")


def test_corner_without_vdd_fails():
    with pytest.raises(CharzError, match="has no vdd"):
        read_corners(CASES / "limits_no_vdd.toml")


def test_missing_limits_fails(tmp_path):
    with pytest.raises(CharzError, match="does not exist"):
        read_corners(tmp_path / "absent.toml")


# -----------------------------------------------------------------------------
# Cells and arcs
# -----------------------------------------------------------------------------

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CharzError, match="extracted netlist of je_maj3_1 does not exist"):
        read_ports(tmp_path / "je_maj3_1.spice", "je_maj3_1")


def test_netlist_without_the_subckt_fails(tmp_path):
    netlist = tmp_path / "je_maj3_1.spice"
    netlist.write_text(NAND)
    with pytest.raises(CharzError, match="no .subckt je_maj3_1"):
        read_ports(netlist, "je_maj3_1")


def test_function_naming_an_absent_pin_fails(tmp_path):
    netlist = tmp_path / "je_test_nand2.spice"
    netlist.write_text(NAND)
    with pytest.raises(CharzError, match="function of Y"):
        make_cell("je_test_nand2", {"Y": "!(A&C)"}, netlist, {"je_test_nand2": 1.0})


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(CharzError, match=r"no cell \(je_absent_1\)"):
        kit_cell("je_absent_1", tmp_path, {})


def test_kit_cell_functions_come_from_the_kit_liberty(tmp_path):
    netlist = tmp_path / "sg13g2_o21ai_1.spice"
    netlist.write_text(".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\n.ends\n")
    cell = kit_cell("sg13g2_o21ai_1", tmp_path, {"sg13g2_o21ai_1": 9.072})
    assert cell.functions == {"Y": "!((A1+A2)*B1)"}


def test_arcs_of_a_nand(tmp_path):
    arcs = nand(tmp_path).arcs()
    assert [(arc.pin, arc.output, arc.sense) for arc in arcs] == [("A", "Y", "negative_unate"),
                                                                  ("B", "Y", "negative_unate")]
    assert arcs[0].states == ((("B", 1),),)


def test_arcs_of_a_non_unate_output(tmp_path):
    netlist = tmp_path / "je_test_x.spice"
    netlist.write_text(".subckt je_test_x A B C ERR VDD VSS\n.ends\n")
    cell = make_cell("je_test_x", {"ERR": "(A^B)|(B^C)"}, netlist, {"je_test_x": 1.0})
    arc = cell.arcs()[0]
    assert (arc.pin, arc.sense) == ("A", "non_unate")
    assert dict(zip(arc.states, arc.edges)) == {(("B", 0), ("C", 0)): "rise", (("B", 1), ("C", 1)): "fall"}


def test_lef_areas(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"
                   "MACRO je_a\n  SIZE 1.92 BY 3.78 ;\nEND je_a\n")
    assert read_areas(lef) == {"je_a": 7.2576}


def test_lef_size_outside_a_macro_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("SIZE 1.92 BY 3.78 ;\n")
    with pytest.raises(CharzError, match="line 1: SIZE outside"):
        read_areas(lef)


# -----------------------------------------------------------------------------
# Worst side state
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_either_order(order):
    samples = [Sample(0.120, 0.05, 0.002, 0), Sample(0.135, 0.04, 0.001, 1)]
    picked = slowest([samples[index] for index in order])
    assert picked.state == 1 and picked.transition == 0.04


def test_slowest_of_nothing_fails():
    with pytest.raises(CharzError):
        slowest([])


def test_internal_energy_by_hand():
    # 1.2 V, 10 fF charged: 14.4 fJ from the supply goes to the load, 2 fJ more is internal
    charge = -(14.4e-15 + 2e-15) / 1.2
    assert internal_energy(1.2, charge, 0, 0, 1e-9, 10e-15, True) == pytest.approx(2e-15)
    assert internal_energy(1.2, charge, 0, 0, 1e-9, 10e-15, False) == pytest.approx(16.4e-15)
    leak = internal_energy(1.2, charge, -1e-6, -1e-6, 1e-9, 10e-15, True)
    assert leak == pytest.approx(2e-15 - 1.2e-15)


def _values(final1, final2, step1=5e-12):
    return {"t1": 1e-9, "delay1": 1e-10, "transition1": 5e-11, "charge1": -1e-14, "final1": final1,
            "start1": 0.0, "end1": 0.0, "step1": step1, "t2": 1e-9, "delay2": 2e-10, "transition2": 6e-11,
            "charge2": -1e-15, "final2": final2, "start2": 0.0, "end2": 0.0, "step2": 5e-12}


@pytest.mark.parametrize("final, settled", [(0.0239, True), (0.0241, False)])
def test_settled_bound_is_two_percent_of_vdd(tmp_path, final, settled):
    arc = nand(tmp_path).arcs()[0]
    points = {("point", "0", str(row), str(col)): _values(final, 1.2) for row in range(7) for col in range(8)}
    if settled:
        arc_tables(arc, points, 1.2, "deck")
    else:
        with pytest.raises(CharzError, match="not settled"):
            arc_tables(arc, points, 1.2, "deck")


def test_slow_output_stops_the_deck_after_the_last_doubling(tmp_path):
    # an inverter behind 10 Mohm and 1 pF needs microseconds, far past 2^5 times the first window
    netlist = tmp_path / "je_test_slow.spice"
    netlist.write_text(".subckt je_test_slow A Y VDD VSS\n"
                       "X0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       "X1 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
                       "R0 n Y 10meg\nC0 Y VSS 1p\n.ends\n")
    cell = make_cell("je_test_slow", {"Y": "!A"}, netlist, {"je_test_slow": 1.0})
    corners = read_corners(LIMITS, ["typ_1p20V_25C"])
    with pytest.raises(CharzError, match="not settled at edge 1 of side state 0, row 0, column 0"):
        characterise([cell], corners, "jerkfree", tmp_path / "lib", tmp_path / "runs", workers=3)
    assert not (tmp_path / "lib").exists()


def test_unsettled_output_fails(tmp_path):
    arc = nand(tmp_path).arcs()[0]
    points = {("point", "0", str(row), str(col)): _values(0.0, 1.2) for row in range(7) for col in range(8)}
    arc_tables(arc, points, 1.2, "deck")
    points[("point", "0", "3", "5")] = _values(0.03, 1.2)
    with pytest.raises(CharzError, match="not settled at the end of edge 1 of side state 0, row 3, column 5"):
        arc_tables(arc, points, 1.2, "deck")


# a 50 ps transition spans five steps of 10 ps, and not of 10.01 ps
@pytest.mark.parametrize("step, resolved", [(10e-12, True), (10.01e-12, False)])
def test_transition_must_span_five_steps(tmp_path, step, resolved):
    arc = nand(tmp_path).arcs()[0]
    points = {("point", "0", str(row), str(col)): _values(0.0, 1.2) for row in range(7) for col in range(8)}
    points[("point", "0", "2", "4")] = _values(0.0, 1.2, step)
    if resolved:
        arc_tables(arc, points, 1.2, "deck")
    else:
        with pytest.raises(CharzError, match="50 ps spans fewer than 5 steps of 10 ps at edge 1 of side state 0, "
                                             "row 2, column 4"):
            arc_tables(arc, points, 1.2, "deck")


def test_light_load_edge_is_run_again_at_a_finer_step(tmp_path):
    # a NAND into 1 fF switches in a few tens of ps, into 0.3 pF in over 1 ns
    cell = nand(tmp_path)
    arc = cell.arcs()[0]
    corner = read_corners(LIMITS, ["typ_1p20V_25C"])[0]
    index = Index((0.0186, 0.0966), (0.001, 0.3))
    deck = arc_deck(tmp_path / "run", cell, corner, arc, STEP, index)
    outcome = run_deck(deck, arc_points(arc, index), POINT_MEASURES)
    assert not outcome.error, outcome.error
    for number in ("1", "2"):
        light, heavy = outcome.points[("point", "0", "0", "0")], outcome.points[("point", "0", "0", "1")]
        assert light["transition" + number] < EDGE_STEPS * STEP
        assert light["step" + number] < STEP
        assert light["transition" + number] >= EDGE_STEPS * light["step" + number]
        assert heavy["step" + number] == pytest.approx(STEP)
    arc_tables(arc, outcome.points, corner.vdd, deck.path, index)


def test_edge_still_too_fast_after_the_last_rerun_fails():
    with pytest.raises(CharzError, match="spans fewer than 5 steps at edge 2 of side state 1, row 3, column 5, "
                                         "after 3 finer runs"):
        parse_points("charz point 1 3 5\ncharz unresolved 1 3 5 2\n", "log")


# -----------------------------------------------------------------------------
# Printed measures
# -----------------------------------------------------------------------------

def test_values_are_read_under_their_markers():
    points = parse_points("noise\ncharz point 0 1 2\ncharz value delay1 1.5E-10\n", "log")
    assert points == {("point", "0", "1", "2"): {"delay1": 1.5e-10}}


@pytest.mark.parametrize("text, message", [
    ("charz point 0 0 0\ncharz value delay1 \n", "measure delay1 failed at point 0 0 0"),
    ("charz point 0 0 0\ncharz value delay1 1.5Q\n", "'1.5Q' is not a number"),
    ("charz value delay1 1\n", "value before the first marker"),
    ("charz point 0 0 0\ncharz point 0 0 0\n", "printed twice"),
    ("charz point 0 0 0\ncharz value delay1 nan\n", "delay1 is nan"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(CharzError, match=message):
        parse_points(text, "log")


def test_missing_point_or_measure_fails():
    expected = [("point", "0", "0", "0"), ("point", "0", "0", "1")]
    with pytest.raises(CharzError, match="nothing printed at point 0 0 1"):
        check_points({expected[0]: {"delay1": 1.0}}, expected, ("delay1",), "log")
    with pytest.raises(CharzError, match="measure delay2 missing at point 0 0 0"):
        check_points({key: {"delay1": 1.0} for key in expected}, expected, ("delay1", "delay2"), "log")


def test_deck_with_a_failed_measure_names_the_deck(tmp_path):
    shutil.copy(CASES / "failed_measure.sp", tmp_path / "arc.sp")
    deck = Deck(tmp_path / "arc.sp", "arc", "je_test", "typ_1p20V_25C")
    outcome = run_deck(deck, [("point", "0", "0", "0")], ("delay1", "delay2"))
    assert "measure delay2 failed" in outcome.error
    assert str(tmp_path / "arc.sp") in outcome.error


def test_no_liberty_when_a_deck_fails(tmp_path):
    cell = nand(tmp_path)
    corners = read_corners(LIMITS, ["typ_1p20V_25C"])
    with pytest.raises(CharzError, match="decks failed"):
        characterise([cell], corners, "jerkfree", tmp_path / "lib", tmp_path / "runs", workers=2,
                      ngspice=str(CASES / "fake_ngspice.sh"))
    assert not (tmp_path / "lib").exists()
    assert (tmp_path / "runs" / "times.csv").is_file()


# -----------------------------------------------------------------------------
# Table index
# -----------------------------------------------------------------------------

def test_library_index_is_the_kit_grid_with_one_load_added():
    assert INDEX.size == "7x8"
    assert INDEX.transitions == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert INDEX.loads == (0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def test_added_points_are_sorted_in():
    index = INDEX.adding(loads=[0.003])
    assert index.loads[:3] == (0.001, 0.003, 0.0085) and index.size == "7x9"


@pytest.mark.parametrize("transitions, loads, message", [
    ((), (0.0085,), "0.0085 is there already"),
    ((0.0186,), (), "0.0186 is there already"),
    ((), (0.0,), "not positive"),
])
def test_bad_added_points_fail(transitions, loads, message):
    with pytest.raises(CharzError, match=message):
        INDEX.adding(transitions, loads)


@pytest.mark.parametrize("text, message", [
    ("MACRO a\n  SIZE 1.44 BY 3.78 ;\n", "MACRO a is never ended"),
    ("MACRO a\n  SIZE 1 BY 1 ;\nEND a\nMACRO a\n", "line 4: MACRO a is defined twice"),
    ("MACRO a\n  SIZE 1.4x BY 3.78 ;\nEND a\n", "line 2: 'SIZE 1.4x BY 3.78 ;' is not SIZE"),
    ("MACRO a\n  SIZE 1..44 BY 3.78 ;\nEND a\n", "line 2: 'SIZE 1..44 BY 3.78 ;' is not SIZE"),
    ("MACRO a\n  SIZE 0 BY 3.78 ;\nEND a\n", "line 2: MACRO a has no area"),
    ("MACRO a\n  CLASS CORE ;\nEND a\n", "MACRO a has no SIZE"),
    ("MACRO a\n  SIZE 1 BY 1 ;\n  SIZE 2 BY 1 ;\nEND a\n", "line 3: MACRO a has a second SIZE"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    lef = tmp_path / "cells.lef"
    lef.write_text(text)
    with pytest.raises(CharzError, match=message):
        read_areas(lef)
