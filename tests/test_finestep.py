# -----------------------------------------------------------------------------
# test_finestep.py    Liberty tables against fine-step tables
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree.charz.corners import CharzError, Index
from jerkfree.charz.decks import Deck
from jerkfree.charz.finestep import compare, fine_tables, largest, liberty_tables, within
from jerkfree.charz.run import Outcome
from jerkfree.charz.tables import Sample

CASES = Path(__file__).parent / "cases" / "charz"
LIBERTY = CASES / "timing_2x2.lib"
INDEX = Index((0.0186, 0.6408), (0.001, 0.0085))
KEY = ("typ_1p20V_25C", "je_test_inv", "A", "Y", "combinational")


def grid(delays, transitions):
    return [[Sample(delay, transition, 0.0, 0) for delay, transition in zip(row_delays, row_transitions)]
            for row_delays, row_transitions in zip(delays, transitions)]


def fine_case(rise_transition=((0.030, 0.060), (0.035, 0.065))):
    return {KEY + ("rise",): grid(((0.020, 0.040), (0.080, 0.100)), rise_transition),
            KEY + ("fall",): grid(((0.015, 0.030), (0.060, 0.090)), ((0.025, 0.050), (0.030, 0.055)))}


def row(error, fine):
    return {"error_ps": error, "fine_ps": fine}


# -----------------------------------------------------------------------------
# Bound and pick
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("written, fine, inside", [
    (0.10499, 0.1, True), (0.10501, 0.1, False), (0.09501, 0.1, True), (0.09499, 0.1, False),
    (0.02199, 0.02, True), (0.02201, 0.02, False), (0.01801, 0.02, True), (0.01799, 0.02, False),
])
def test_within_5_percent_or_2ps(written, fine, inside):
    assert within(written, fine) is inside


def test_largest_relative_error_in_either_order():
    small, big = row(3.0, 100.0), row(-1.0, 10.0)
    assert largest([small, big]) is big
    assert largest([big, small]) is big


def test_largest_of_equal_errors_is_the_first():
    first, second = row(1.0, 10.0), row(-2.0, 20.0)
    assert largest([first, second]) is first


def test_largest_of_nothing_fails():
    with pytest.raises(CharzError, match="no point"):
        largest([])


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

def test_liberty_tables_are_read_by_index():
    tables = liberty_tables(LIBERTY)
    assert tables[("je_test_inv", "A", "Y", "combinational", "rise_transition")][(0.6408, 0.0085)] == 0.065
    assert tables[("je_test_inv", "A", "Y", "combinational", "cell_fall")][(0.0186, 0.0085)] == 0.030


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharzError, match="does not exist"):
        liberty_tables(tmp_path / "none.lib")


@pytest.mark.parametrize("change, message", [
    (('        related_pin : "A";\n', ""), "has no related_pin"),
    (('values ("0.030, 0.060", "0.035, 0.065")', 'values ("0.030, 0.060")'), "rows of"),
    (('values ("0.025, 0.050"', 'values ("0.025, x"'), "is not a number"),
    (("  cell (je_test_inv) {", "  cell (je_test_inv) "), "expected '{' or ';'"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    path = tmp_path / "garbled.lib"
    text = LIBERTY.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(CharzError, match=message):
        liberty_tables(path)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_every_point_of_both_quantities_and_edges_is_compared():
    rows = compare(fine_case(), liberty_tables(LIBERTY), "typ_1p20V_25C", INDEX)
    assert len(rows) == 2 * 2 * 4
    assert all(row["within"] and row["error_ps"] == 0 for row in rows)


def test_liberty_above_the_fine_run_is_a_positive_error_and_a_miss_past_the_bound():
    # written 60 ps at 0.0186 ns and 0.0085 pF, so a 1 ps run of 56.9 ps is 5.4 % below it
    rows = compare(fine_case(((0.030, 0.0569), (0.035, 0.065))), liberty_tables(LIBERTY), "typ_1p20V_25C", INDEX)
    found = [row for row in rows if row["quantity"] == "transition" and row["edge"] == "rise"
             and row["load_pF"] == 0.0085 and row["transition_ns"] == 0.0186]
    assert len(found) == 1 and found[0]["error_ps"] == pytest.approx(3.1) and not found[0]["within"]
    assert sum(not row["within"] for row in rows) == 1


def test_other_corners_are_left_to_their_own_liberty():
    assert compare(fine_case(), liberty_tables(LIBERTY), "slow_1p08V_125C", INDEX) == []


def test_table_missing_from_the_liberty_fails():
    tables = liberty_tables(LIBERTY)
    del tables[("je_test_inv", "A", "Y", "combinational", "fall_transition")]
    with pytest.raises(CharzError, match="no fall_transition of je_test_inv A to Y"):
        compare(fine_case(), tables, "typ_1p20V_25C", INDEX)


def test_point_missing_from_the_liberty_fails():
    with pytest.raises(CharzError, match="has no point 0.0186 ns, 0.0234 pF"):
        compare(fine_case(), liberty_tables(LIBERTY), "typ_1p20V_25C", Index((0.0186, 0.6408), (0.001, 0.0234)))


# -----------------------------------------------------------------------------
# Fine tables from the decks
# -----------------------------------------------------------------------------

def test_failed_deck_fails():
    deck = Deck(Path("arc.sp"), "arc", "je_test_inv", "typ_1p20V_25C")
    outcome = Outcome(deck, error="arc.sp: ngspice exit code 1")
    with pytest.raises(CharzError, match="ngspice exit code 1"):
        fine_tables([outcome], {})


def test_deck_without_timing_tables_fails():
    outcome = Outcome(Deck(Path("pins.sp"), "pins", "je_test_inv", "typ_1p20V_25C"))
    corners = {"typ_1p20V_25C": type("Corner", (), {"vdd": 1.2})()}
    with pytest.raises(CharzError, match="a pins deck has no timing table"):
        fine_tables([outcome], corners)
