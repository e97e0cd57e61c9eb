# -----------------------------------------------------------------------------
# test_survey.py    Class survey: study figures, misses and the report
# -----------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from jerkfree.networks import NetworkError
from jerkfree.networks.survey import (evaluate_all, generate_all, means, read_study, report, write_netlists,
                                      write_summary)

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "tests/fixtures/study_figures.csv"
MAJORITY = 0xE8E8      # a*b+b*c+a*c over a, b, c, d
NAND2 = 0x8888         # a*b


def test_study_figures_read():
    figures = read_study(STUDY)
    assert figures[("4.3", "transistors per gate")] == {"FAC": 25.636, "FAC-PD": 31.122, "BDD": 25.739}
    assert figures[("1.1", "pull-down stack")]["FAC-PD"] == 1.073


def test_study_figures_missing(tmp_path):
    with pytest.raises(NetworkError, match="missing"):
        read_study(tmp_path / "none.csv")


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("25.636", "25,636"), "fields"),
    (lambda text: text.replace("31.122", "n/a"), "not a number"),
    (lambda text: text.replace("table,figure,FAC,FAC-PD,BDD", "table,figure,FAC,BDD,FAC-PD"), "header"),
    (lambda text: text.replace("1.1,pull-up stack,", "1.1,pull-up stacks,"), "no row for table 1.1, pull-up"),
])
def test_study_figures_garbled(tmp_path, edit, reason):
    path = tmp_path / "study.csv"
    path.write_text(edit(STUDY.read_text()))
    with pytest.raises(NetworkError, match=reason):
        read_study(path)


def test_clean_classes_have_no_misses(tmp_path):
    rows = generate_all([MAJORITY, NAND2], ("FAC", "BDD"))
    evaluate_all(rows, write_netlists(rows, tmp_path))
    assert [row.misses for row in rows] == [[], [], [], []]
    table = means(rows)
    # FAC gives 10 and 4. BDD gives 12 plus the inverters of a and b, and for a*b two nMOS in series
    # beside three pMOS (a low to VDD, a high through a_n then b low) plus the inverter of a.
    assert table["FAC"]["transistors"] == (10 + 4) / 2
    assert table["BDD"]["transistors"] == (16 + 7) / 2
    assert table["BDD"]["without inverters"] == (12 + 5) / 2


def test_planted_fault_is_a_listed_miss(tmp_path):
    rows = generate_all([MAJORITY], ("FAC",))
    row = rows[0]
    # deliberately faulty copy: the first pull-up device line is dropped before the netlist is written
    lines = row.text.splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.startswith("MP"))
    row.text = "\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n"
    evaluate_all(rows, write_netlists(rows, tmp_path))
    assert any("Y floating" in miss for miss in row.misses)
    assert any("the netlist has 9 transistors, the generator counts 10" in miss for miss in row.misses)

    write_summary(rows, tmp_path / "summary.csv")
    with (tmp_path / "summary.csv").open() as handle:
        (record,) = list(csv.DictReader(handle))
    assert record["evaluator"] != "pass"
    text = report(rows, read_study(STUDY), 3984, 2)
    assert "Evaluator misses: 1" in text
    assert "miss p4_e8e8_fac" in text


def test_netlist_lost_is_a_miss(tmp_path):
    rows = generate_all([MAJORITY], ("FAC",))
    paths = write_netlists(rows, tmp_path)
    paths["FAC"].write_text("* emptied\n")
    evaluate_all(rows, paths)
    assert "is not in" in rows[0].misses[0]


def test_garbled_netlist_fails(tmp_path):
    rows = generate_all([MAJORITY], ("FAC",))
    paths = write_netlists(rows, tmp_path)
    paths["FAC"].write_text(paths["FAC"].read_text().replace("MN0 ", "QN0 "))
    with pytest.raises(Exception, match="unknown element"):
        evaluate_all(rows, paths)
