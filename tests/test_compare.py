# -----------------------------------------------------------------------------
# test_compare.py    Cells beside kit composites: area, delay, energy
# -----------------------------------------------------------------------------

import csv
import math
import re
from pathlib import Path

import pytest

from jerkfree.charz.corners import Corner
from jerkfree.kit import kit_lef
from jerkfree.study import compare
from jerkfree.study.compare import (CELLS, COMPOSITES, CompareError, Design, Gate, area, arcs, cell_functions,
                                    check_composite, check_liberty_corner, design_area, evaluate, kit_cells, kit_liberty, lef_areas,
                                    main, parse_measures, parse_report, ratio, read_liberty, read_report,
                                    run_energy, run_sta, spice_instances, vectors, worst)

CASES  = Path(__file__).resolve().parent / "cases" / "compare"
BUILT  = Path(__file__).resolve().parents[1] / "build"
ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jerkfree.limits.toml"

TYP  = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21oi_1", "sg13g2_xnor2_1")
SITE      = 0.48 * 3.78     # um2

# Tables over A B C, bit k for the vector with A at bit 0, B at bit 1 and C at bit 2
MAJORITY     = 0xe8
MINORITY     = 0x17
DISAGREEMENT = 0x7e

NAND2 = Design("nand2", ("A", "B"), ("Y",), (Gate("dut", "sg13g2_nand2_1", (("A", "A"), ("B", "B"), ("Y", "Y"))),))
INV   = Design("inv", ("A",), ("Y",), (Gate("dut", "sg13g2_inv_1", (("A", "A"), ("Y", "Y"))),))


def table(design, kit, output):
    return sum(evaluate(design, kit, values)[output] << k for k, values in enumerate(vectors(design.inputs)))


@pytest.fixture(scope="module")
def kit_library():
    return read_liberty(kit_liberty(TYP))


@pytest.fixture(scope="module")
def kit():
    return kit_cells(KIT_CELLS, kit_liberty(TYP))


# -----------------------------------------------------------------------------
# Composite functions
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, output, expected", [
    ("kit_maj3",   "Y",   MAJORITY),
    ("kit_maji3",  "Y",   MINORITY),
    ("kit_voterr", "Y",   MAJORITY),
    ("kit_voterr", "ERR", DISAGREEMENT),
])
def test_composite_over_eight_vectors(kit, name, output, expected):
    assert table(COMPOSITES[name], kit, output) == expected


CELL_TABLES = {
    "je_maji3_fac_1":   {"Y": MINORITY},
    "je_maji3_facpd_1": {"Y": MINORITY},
    "je_maji3_bdd_1":   {"Y": MINORITY},
    "je_maj3_1":        {"Y": MAJORITY},
    "je_voterr_1":      {"Y": MAJORITY, "ERR": DISAGREEMENT},
}


@pytest.mark.parametrize("cell", list(CELL_TABLES))
def test_cell_functions_match_their_composites(kit, cell):
    functions, composite = cell_functions(cell), CELLS[cell]
    assert set(functions) == set(CELL_TABLES[cell])
    for output, expected in CELL_TABLES[cell].items():
        found = sum(functions[output](*(values[name] for name in "ABC")) << k
                    for k, values in enumerate(vectors("ABC")))
        assert found == expected
        assert table(COMPOSITES[composite], kit, output) == expected
    check_composite(cell, kit)


def test_wrong_composite_is_caught(kit, monkeypatch):
    gates = list(COMPOSITES["kit_maj3"].gates)
    gates[1] = Gate("n2_gate", "sg13g2_o21ai_1", (("A1", "A"), ("A2", "B"), ("B1", "A"), ("Y", "n2")))
    monkeypatch.setitem(COMPOSITES, "kit_maj3", Design("kit_maj3", ("A", "B", "C"), ("Y",), tuple(gates)))
    with pytest.raises(CompareError, match="kit_maj3: Y is 1 at A=1 B=0 C=0, je_maj3_1 gives 0"):
        check_composite("je_maj3_1", kit)


def test_gate_read_before_driven(kit):
    design = Design("backwards", ("A", "B"), ("Y",), (
        Gate("y_gate", "sg13g2_inv_1", (("A", "n1"), ("Y", "Y"))),
        Gate("n1_gate", "sg13g2_nand2_1", (("A", "A"), ("B", "B"), ("Y", "n1"))),
    ))
    with pytest.raises(CompareError, match="y_gate reads n1 before a gate drives it"):
        evaluate(design, kit, {"A": 0, "B": 0})


def test_gate_with_a_wrong_pin(kit):
    design = Design("wrong", ("A",), ("Y",), (Gate("y_gate", "sg13g2_inv_1", (("B", "A"), ("Y", "Y"))),))
    with pytest.raises(CompareError, match="y_gate connects B Y, sg13g2_inv_1 has A Y"):
        evaluate(design, kit, {"A": 0})


@pytest.mark.parametrize("name, inputs, values, expected", [
    ("sg13g2_o21ai_1", ("A1", "A2", "B1"), {"A1": 1, "A2": 0, "B1": 1}, 0),
    ("sg13g2_a21oi_1", ("A1", "A2", "B1"), {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("sg13g2_xnor2_1", ("A", "B"),         {"A": 1, "B": 1},            1),
    ("sg13g2_inv_1",   ("A",),             {"A": 1},                    0),
])
def test_kit_functions_read_from_the_liberty(kit, name, inputs, values, expected):
    assert kit[name].inputs == inputs
    assert kit[name].output == "Y"
    assert kit[name].value(values) == expected


def small_liberty(folder, function):
    path = folder / "small.lib"
    path.write_text("library (small) {\n"
                    "  cell (je_small_1) {\n"
                    "    pin (A) { direction : input ; }\n"
                    "    pin (B) { direction : input ; }\n"
                    f'    pin (Y) {{ direction : output ; function : "{function}" ; }}\n'
                    "  }\n"
                    "}\n")
    return path


@pytest.mark.parametrize("function, message", [
    ("!(A*B",  r"small.lib:5: function of je_small_1: unclosed parenthesis"),
    ("A*",     r"small.lib:5: function of je_small_1: end of function"),
    ("A%B",    r"small.lib:5: function of je_small_1: unexpected character"),
    ("A*C",    r"small.lib:5: function of je_small_1: unknown pin name 'C'"),
])
def test_garbled_kit_function(tmp_path, function, message):
    path = small_liberty(tmp_path, function)
    with pytest.raises(CompareError, match=message):
        kit_cells(["je_small_1"], path)


def test_kit_cell_absent_from_the_liberty(tmp_path):
    path = small_liberty(tmp_path, "!(A*B)")
    assert kit_cells(["je_small_1"], path)["je_small_1"].table == 0b0111
    with pytest.raises(CompareError, match=r"small.lib: no cell \(sg13g2_nor4_1\)"):
        kit_cells(["sg13g2_nor4_1"], path)


def test_garbled_liberty(tmp_path):
    path = small_liberty(tmp_path, "!(A*B)")
    path.write_text(path.read_text().replace("  }\n}", "}"))
    with pytest.raises(CompareError, match="small.lib:1: group library .* is never closed"):
        read_liberty(path)


# -----------------------------------------------------------------------------
# Corners and Liberty files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n', r"limits.toml: no \[\[corner\]\]"),
    ('kit = "nokit"\n',      "limits.toml: kit is 'nokit'"),
])
def test_limits_file_stops_the_run(tmp_path, caplog, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    assert main(["--out", str(tmp_path / "compare"), "--limits", str(path)]) == 1
    assert re.search(message, caplog.text)


def test_unknown_corner_stops_the_run(tmp_path, caplog):
    assert main(["--out", str(tmp_path / "compare"), "--limits", str(LIMITS), "--corner", "fast_1p32V_m40C"]) == 1
    assert "no corner fast_1p32V_m40C" in caplog.text


def test_liberty_of_another_corner(kit_library):
    check_liberty_corner(kit_library, TYP, kit_liberty(TYP))
    with pytest.raises(CompareError, match="typ_1p20V_25C.lib: nominal 1.2 V 25 C, corner slow_1p08V_125C is"):
        check_liberty_corner(kit_library, SLOW, kit_liberty(TYP))


def test_wrong_kit_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CompareError, match="nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell does not exist"):
        kit_liberty(TYP)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

def test_lef_areas():
    areas = lef_areas(CASES / "small.lef")
    assert areas == {"je_small_1": pytest.approx(5.4432), "je_wide_1": pytest.approx(16.3296)}
    assert area(areas, "je_wide_1", "small.lef") == pytest.approx(16.3296)


def test_lef_without_the_cell():
    with pytest.raises(CompareError, match="small.lef: no MACRO je_maj3_1"):
        area(lef_areas(CASES / "small.lef"), "je_maj3_1", CASES / "small.lef")


def test_garbled_lef(tmp_path):
    # the reader's own cases are in test_charz.py; this one shows its error reaching compare
    path = tmp_path / "garbled.lef"
    path.write_text("MACRO a\n  SIZE 1.44 BY 3.78 ;\n")
    with pytest.raises(CompareError, match="garbled.lef: MACRO a is never ended"):
        area(lef_areas(path), "a", path)


def test_missing_lef(tmp_path):
    with pytest.raises(CompareError, match="absent.lef: LEF does not exist"):
        lef_areas(tmp_path / "absent.lef")


def test_composite_areas_in_sites():
    areas = lef_areas(kit_lef())
    assert design_area(COMPOSITES["kit_maj3"], areas, "kit") == pytest.approx(13 * SITE)
    assert design_area(COMPOSITES["kit_maji3"], areas, "kit") == pytest.approx(13 * SITE)
    assert design_area(COMPOSITES["kit_voterr"], areas, "kit") == pytest.approx(33 * SITE)


# -----------------------------------------------------------------------------
# OpenSTA report
# -----------------------------------------------------------------------------

def test_captured_report():
    delays = read_report(CASES / "nand2_typ.rpt", ("A", "B"), ("Y",))
    assert delays == {("A", "Y", "rise"): 0.079053, ("A", "Y", "fall"): 0.099165,
                      ("B", "Y", "rise"): 0.085847, ("B", "Y", "fall"): 0.102956}


def test_captured_composite_report():
    delays = read_report(CASES / "kit_voterr_typ.rpt", ("A", "B", "C"), ("Y", "ERR"))
    assert len(delays) == 12
    assert worst(delays) == (("A", "Y", "fall"), 0.210292)


def test_garbled_report():
    with pytest.raises(CompareError, match=r"nand2_garbled.rpt: A to Y \(fall\): data arrival time '0.0991x5"):
        read_report(CASES / "nand2_garbled.rpt", ("A", "B"), ("Y",))


def test_report_with_a_missing_path():
    with pytest.raises(CompareError, match=r"nand2_missing.rpt: no report of B to Y \(fall\)"):
        read_report(CASES / "nand2_missing.rpt", ("A", "B"), ("Y",))


def test_missing_report(tmp_path):
    with pytest.raises(CompareError, match="absent.log: OpenSTA report does not exist"):
        read_report(tmp_path / "absent.log", ("A", "B"), ("Y",))


def test_empty_report():
    with pytest.raises(CompareError, match="log: report is empty"):
        parse_report("\n", ("A", "B"), ("Y",), "log")


CAPTURED = (CASES / "nand2_typ.rpt").read_text()


@pytest.mark.parametrize("text, message", [
    (CAPTURED.replace("compare-end\n", ""),                    "report ends before compare-end"),
    (CAPTURED.replace(" time 1ns", " time 1ps"),               "units are not reported as 1ns and 1pF"),
    (CAPTURED.replace("0.000000    0.079053 ^ Y (out)", "0.000000    0.079053 v Y (out)"),
     r"A to Y \(rise\): path ends on a falling edge"),
    (CAPTURED.replace("0.000000    0.079053 ^ Y (out)", "0.000000    0.079054 ^ Y (out)"),
     "output port time 0.079054 differs from the arrival time"),
    (CAPTURED.replace("Endpoint: Y (output port)", "Endpoint: Z (output port)", 1),
     r"A to Y \(rise\): report does not end exactly once at output port Y"),
    (CAPTURED.replace("compare-path B Y fall\n", "compare-path B Y fall\nNo paths found.\n"),
     r"B to Y \(fall\): no path found"),
    (CAPTURED.replace("compare-path B Y rise", "compare-path A Y rise"), "path A Y rise reported twice"),
    (CAPTURED + "Warning: late text\n",                        "text after compare-end"),
])
def test_report_faults(text, message):
    with pytest.raises(CompareError, match=message):
        parse_report(text, ("A", "B"), ("Y",), "log")


@pytest.mark.parametrize("delays, expected", [
    ({("A", "Y", "rise"): 0.081, ("A", "Y", "fall"): 0.095}, (("A", "Y", "fall"), 0.095)),
    ({("A", "Y", "fall"): 0.095, ("A", "Y", "rise"): 0.081}, (("A", "Y", "fall"), 0.095)),
    ({("B", "Y", "rise"): 0.120, ("A", "Y", "fall"): 0.095}, (("B", "Y", "rise"), 0.120)),
    ({("A", "Y", "fall"): 0.095, ("B", "Y", "rise"): 0.120}, (("B", "Y", "rise"), 0.120)),
])
def test_worst_delay(delays, expected):
    assert worst(delays) == expected


def test_worst_of_nothing():
    with pytest.raises(CompareError, match="no delays"):
        worst({})


# -----------------------------------------------------------------------------
# Ratios
# -----------------------------------------------------------------------------

def test_ratio():
    assert ratio(14.515, 23.5872) == pytest.approx(0.61538, abs=1e-5)
    assert ratio(30.0, 15.0) == 2.0


@pytest.mark.parametrize("cell, composite, message", [
    (1.0, 0.0,       "composite delay 0.0 is not a positive number"),
    (1.0, -2.0,      "composite delay -2.0 is not a positive number"),
    (math.nan, 1.0,  "cell delay nan is not a positive number"),
    (0.0, 1.0,       "cell delay 0.0 is not a positive number"),
    (1.0, math.inf,  "composite delay inf is not a positive number"),
])
def test_ratio_of_no_figure(cell, composite, message):
    with pytest.raises(CompareError, match=message):
        ratio(cell, composite, "delay")


# -----------------------------------------------------------------------------
# OpenSTA on the kit Liberty
# -----------------------------------------------------------------------------

# Kit typ cell_rise and cell_fall of sg13g2_nand2_1: rows at 0.0966 and 0.174 ns, columns at 0.001 and
# 0.0234 pF, so (row 0.0966: col 0.001, col 0.0234), (row 0.174: col 0.001, col 0.0234) in ns.
NAND2_TABLES = {
    ("A", "Y", "rise"): ((0.0437056, 0.129513), (0.0541793, 0.163308)),
    ("A", "Y", "fall"): ((0.0529312, 0.165599), (0.0657727, 0.201198)),
    ("B", "Y", "rise"): ((0.0522366, 0.133473), (0.0659379, 0.168100)),
    ("B", "Y", "fall"): ((0.0596944, 0.165060), (0.0739712, 0.196359)),
}


def bilinear(rows, transition=0.1, load=0.01):
    across = (load - 0.001) / (0.0234 - 0.001)
    down = (transition - 0.0966) / (0.174 - 0.0966)
    first, second = (row[0] + across * (row[1] - row[0]) for row in rows)
    return first + down * (second - first)


def test_kit_nand2_delay_by_opensta(tmp_path):
    delays = run_sta(NAND2, kit_liberty(TYP), tmp_path)
    for key, rows in NAND2_TABLES.items():
        assert delays[key] == pytest.approx(bilinear(rows), abs=0.002), key
    assert worst(delays)[0] == ("B", "Y", "fall")
    assert (tmp_path / "run.tcl").is_file() and (tmp_path / "sta.log").is_file()


def test_kit_composite_by_opensta(tmp_path):
    delays = run_sta(COMPOSITES["kit_voterr"], kit_liberty(TYP), tmp_path)
    assert delays == read_report(CASES / "kit_voterr_typ.rpt", ("A", "B", "C"), ("Y", "ERR"))
    assert "wire   n1, n2, x1, x2;" in (tmp_path / "design.v").read_text()


def test_cell_absent_from_the_liberty(tmp_path):
    design = Design("je_maj3_1", ("A", "B", "C"), ("Y",),
                    (Gate("dut", "je_maj3_1", (("A", "A"), ("B", "B"), ("C", "C"), ("Y", "Y"))),))
    with pytest.raises(CompareError, match="typ_1p20V_25C.lib: OpenSTA failed .*je_maj3_1 not found"):
        run_sta(design, kit_liberty(TYP), tmp_path)


def test_missing_liberty_for_opensta(tmp_path):
    with pytest.raises(CompareError, match="jerkfree_typ_1p20V_25C.lib: Liberty file does not exist"):
        run_sta(NAND2, tmp_path / "jerkfree_typ_1p20V_25C.lib", tmp_path)


def test_missing_opensta(tmp_path):
    with pytest.raises(CompareError, match="OpenSTA cannot be started"):
        run_sta(NAND2, kit_liberty(TYP), tmp_path, sta=str(tmp_path / "none"))


# -----------------------------------------------------------------------------
# Arcs and decks
# -----------------------------------------------------------------------------

def test_arcs_of_the_cells():
    majority_arcs = arcs(cell_functions("je_maj3_1"))
    assert len(majority_arcs) == 6
    assert [(arc.input, arc.label) for arc in majority_arcs[:2]] == [("A", "B=1 C=0"), ("A", "B=0 C=1")]
    assert len(arcs(cell_functions("je_maji3_fac_1"))) == 6
    assert len(arcs(cell_functions("je_voterr_1"))) == 12


def stub(folder, name, pins):
    path = folder / f"{name}.spice"
    path.write_text(f".subckt {name} {pins}\n.ends {name}\n")
    return path


def test_pins_connected_by_name(tmp_path):
    netlists = {"sg13g2_nand2_1": stub(tmp_path, "sg13g2_nand2_1", "Y A B VDD VSS")}
    assert spice_instances(NAND2, netlists) == ["xdut y a b vdd vss sg13g2_nand2_1"]


def test_unconnected_pin(tmp_path):
    design = Design("inv", ("A",), ("Y",), (Gate("dut", "sg13g2_nand2_1", (("A", "A"), ("Y", "Y"))),))
    netlists = {"sg13g2_nand2_1": stub(tmp_path, "sg13g2_nand2_1", "Y A B VDD VSS")}
    with pytest.raises(CompareError, match="pin B of sg13g2_nand2_1 is left unconnected"):
        spice_instances(design, netlists)


def test_netlist_without_the_subckt(tmp_path):
    netlists = {"sg13g2_nand2_1": stub(tmp_path, "sg13g2_inv_1", "Y A VDD VSS")}
    with pytest.raises(CompareError, match="sg13g2_inv_1.spice: no .subckt sg13g2_nand2_1"):
        spice_instances(NAND2, netlists)


def test_missing_measure():
    with pytest.raises(CompareError, match="log: no measure q0f"):
        parse_measures("q0r = 1e-15 from= 2e-09 to= 4e-09\n", ["q0r", "q0f"], "log")


def test_measure_that_is_no_number():
    with pytest.raises(CompareError, match="log line 1: measure q0r 'nan' is not a number"):
        parse_measures("q0r = nan\n", ["q0r"], "log")


# -----------------------------------------------------------------------------
# ngspice on the kit inverter
# -----------------------------------------------------------------------------

INVERTER = BUILT / "kitref" / "netlists" / "sg13g2_inv_1.spice"


@pytest.fixture
def kit_netlists_built():
    if not INVERTER.is_file():
        pytest.fail(f"{INVERTER} is not extracted; run make kitref first")


def output_capacitance(path, net="Y"):
    """Extracted wire capacitance (F) on a net of a kit netlist."""
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and net in fields[1:3]:
            total += float(fields[3])
    return total


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda corner: corner.name)
def test_inverter_energy(tmp_path, corner, kit_netlists_built):
    transitions = run_energy(INV, {"Y": lambda a: 1 - a}, {"sg13g2_inv_1": INVERTER}, corner, tmp_path)
    assert [item.edge for item in transitions] == ["rise", "fall"]
    energy = compare.mean_energy(transitions, tmp_path)

    # A falling input draws C VDD^2 from the supply to charge the output and a rising input draws almost
    # nothing, so the mean over both edges is near C VDD^2 / 2. C is the 10 fF load plus the cell's
    # extracted output wiring. The cell's drain junctions and short-circuit current add less than half
    # of that, so the figure must lie within 0.75 and 1.5 times, which a factor of 2 or a lost edge
    # leaves.
    capacitance = 10e-15 + output_capacitance(INVERTER)
    expected = capacitance * corner.vdd ** 2 / 2 * 1e15
    assert 0.75 * expected < energy < 1.5 * expected

    deck = (tmp_path / "energy.sp").read_text()
    assert f"cornerMOSlv.lib {corner.section}" in deck
    assert f".temp {corner.temp:g}" in deck
    assert f"vsupply vdd 0 {corner.vdd:g}" in deck
    assert "xdut y a vdd vss sg13g2_inv_1" in deck


def test_output_must_settle_in_the_window(tmp_path, monkeypatch, kit_netlists_built):
    monkeypatch.setattr(compare, "WINDOW", 0.2)
    with pytest.raises(CompareError, match=r"ngspice.log: Y is .* V at the end of the rising window of A \(\), "
                                           "not within 2% of 0 V"):
        run_energy(INV, {"Y": lambda a: 1 - a}, {"sg13g2_inv_1": INVERTER}, TYP, tmp_path)


def test_window_shorter_than_the_ramp(tmp_path, monkeypatch, kit_netlists_built):
    monkeypatch.setattr(compare, "WINDOW", 0.1)
    with pytest.raises(CompareError, match="window 0.1 ns must exceed the 0.1667 ns ramp"):
        run_energy(INV, {"Y": lambda a: 1 - a}, {"sg13g2_inv_1": INVERTER}, TYP, tmp_path)


def test_missing_ngspice(tmp_path, kit_netlists_built):
    with pytest.raises(CompareError, match="energy.sp: ngspice cannot be started"):
        run_energy(INV, {"Y": lambda a: 1 - a}, {"sg13g2_inv_1": INVERTER}, TYP, tmp_path,
                   ngspice=str(tmp_path / "none"))


def test_missing_netlist_for_ngspice(tmp_path):
    with pytest.raises(CompareError, match="absent.spice: extracted netlist does not exist"):
        run_energy(INV, {"Y": lambda a: 1 - a}, {"sg13g2_inv_1": tmp_path / "absent.spice"}, TYP, tmp_path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def netlist_folders(tmp_path):
    cells, kit = tmp_path / "cells", tmp_path / "kit"
    cells.mkdir()
    kit.mkdir()
    for cell in CELLS:
        (cells / f"{cell}.spice").write_text(f".subckt {cell} A B C Y VDD VSS\n.ends\n")
    for name in KIT_CELLS:
        (kit / f"{name}.spice").write_text(f".subckt {name} Y A VDD VSS\n.ends\n")
    return cells, kit


def test_missing_liberty_stops_the_run(tmp_path, caplog):
    cells, kit = netlist_folders(tmp_path)
    liberty = tmp_path / "lib" / "jerkfree_{corner}.lib"
    code = main(["--out", str(tmp_path / "compare"), "--liberty", str(liberty), "--netlists", str(cells),
                 "--kit-netlists", str(kit), "--limits", str(LIMITS)])
    assert code == 1
    assert f"{tmp_path / 'lib' / 'jerkfree_typ_1p20V_25C.lib'}: Liberty file does not exist" in caplog.text
    assert not (tmp_path / "compare" / "compare.csv").exists()


def test_missing_netlist_stops_the_run(tmp_path, caplog):
    cells, kit = netlist_folders(tmp_path)
    (kit / "sg13g2_xnor2_1.spice").unlink()
    code = main(["--out", str(tmp_path / "compare"), "--netlists", str(cells), "--kit-netlists", str(kit),
                 "--limits", str(LIMITS), "je_voterr_1"])
    assert code == 1
    assert f"{kit / 'sg13g2_xnor2_1.spice'}: extracted netlist does not exist" in caplog.text


def test_unknown_cell_stops_the_run(tmp_path, caplog):
    assert main(["--out", str(tmp_path), "je_dfrtmr_1"]) == 1
    assert "no composite is known for je_dfrtmr_1" in caplog.text


def test_table_files(tmp_path):
    rows = [compare.row("je_maj3_1", "typ_1p20V_25C", (14.515, 23.5872), (150.0, 200.0), (13.9, 15.2))]
    compare.write_outputs(tmp_path, rows, ["je_maj3_1"], [TYP])
    with (tmp_path / "compare.csv").open() as handle:
        written, = list(csv.DictReader(handle))
    assert written["delay_ratio"] == "0.75"
    assert written["area_ratio"] == "0.615376"
    text = (tmp_path / "compare.md").read_text()
    assert "| je_maj3_1 | typ_1p20V_25C | 14.515 | 23.587 | 0.615 | 150.0 | 200.0 | 0.750 | 13.90 | 15.20 | 0.914 |" \
        in text
    assert "ideal sources" in text
    assert "n1 = sg13g2_nand2_1(A=A, B=B)" in text


def stand_in_liberty(folder, kit_library):
    """The kit typ Liberty with sg13g2_nand3_1 copied as je_maj3_1, for a run before the library's exists."""
    text = kit_liberty(TYP).read_text()
    cell = next(group for group in kit_library.children("cell") if group.args == ("sg13g2_nand3_1",))
    lines = text.splitlines(keepends=True)
    copy = "".join(lines[cell.line - 1:cell.end]).replace("cell (sg13g2_nand3_1)", "cell (je_maj3_1)", 1)
    path = folder / "jerkfree_typ_1p20V_25C.lib"
    path.write_text(text[:text.rindex("}")] + copy + "}\n")
    return folder / "jerkfree_{corner}.lib"


def test_whole_run_with_a_stand_in_liberty(tmp_path, capsys, kit_library, kit_netlists_built):
    lef = tmp_path / "jerkfree.lef"
    lef.write_text("MACRO je_maj3_1\n  SIZE 3.84 BY 3.78 ;\nEND je_maj3_1\n")
    out = tmp_path / "compare"
    code = main(["--out", str(out), "--liberty", str(stand_in_liberty(tmp_path, kit_library)), "--lef", str(lef),
                 "--netlists", str(BUILT / "extracted"), "--kit-netlists", str(INVERTER.parent),
                 "--corner", "typ_1p20V_25C",
                 "--limits", str(LIMITS), "je_maj3_1"])
    assert code == 0
    printed = capsys.readouterr().out
    assert "| je_maj3_1 | typ_1p20V_25C | 14.515 | 23.587 | 0.615 |" in printed
    assert compare.INPUT_NOTE in printed

    with (out / "compare.csv").open() as handle:
        written, = list(csv.DictReader(handle))
    composite_delay = worst(read_report(out / "typ_1p20V_25C" / "kit_maj3" / "sta.log", ("A", "B", "C"), ("Y",)))
    assert float(written["composite_delay_ps"]) == pytest.approx(composite_delay[1] * 1e3, abs=1e-3)
    assert float(written["delay_ratio"]) == pytest.approx(
        float(written["delay_ps"]) / float(written["composite_delay_ps"]), rel=1e-5)
    with (out / "energies.csv").open() as handle:
        energies = list(csv.DictReader(handle))
    assert len(energies) == 2 * 12
    cell_energies = [float(row["energy_fj"]) for row in energies if row["design"] == "je_maj3_1"]
    assert float(written["energy_fj"]) == pytest.approx(sum(cell_energies) / 12, rel=1e-4)
    assert (out / "compare.md").is_file()
