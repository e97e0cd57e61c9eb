# -----------------------------------------------------------------------------
# test_voterr_flag.py    Eight-row table of je_voterr_1 against its views
# -----------------------------------------------------------------------------

import ast
import shutil
import subprocess
from pathlib import Path

import pytest

from jerkfree.views.functions import truth_table
from jerkfree.views.liberty_read import read

ROOT = Path(__file__).resolve().parents[1]
ROWS = ROOT / "tests" / "cases" / "voterr_flag" / "rows.csv"
LAYOUT = ROOT / "cells" / "je_voterr_1" / "layout.py"
LIBERTIES = sorted((ROOT / "lib").glob("jerkfree_*.lib"))
VERILOG = ROOT / "verilog" / "jerkfree.v"

INPUTS = ("A", "B", "C")
OUTPUTS = ("Y", "ERR")
COLUMNS = INPUTS + OUTPUTS


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def label(vector):
    return "".join(str((vector >> index) & 1) for index in range(len(INPUTS)))


def read_rows(path):
    """{vector: {column: 0 or 1}}, where bit i of the vector is input i."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()

    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number >= len(lines) or lines[number] != ",".join(COLUMNS):
        raise TableError(f"{path}:{number + 1}: the header is not {','.join(COLUMNS)}")

    rows = {}
    for number, line in enumerate(lines[number + 1:], start=number + 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or any(field not in ("0", "1") for field in fields):
            raise TableError(f"{path}:{number}: '{line}' is not {len(COLUMNS)} fields of 0 or 1")
        values = dict(zip(COLUMNS, map(int, fields)))
        vector = sum(values[name] << index for index, name in enumerate(INPUTS))
        if vector in rows:
            raise TableError(f"{path}:{number}: input row {label(vector)} is repeated")
        rows[vector] = values
    if len(rows) != 1 << len(INPUTS):
        raise TableError(f"{path}: {len(rows)} rows, not {1 << len(INPUTS)}")
    return rows


def declared_function(path):
    """FUNCTION of a layout source, read from its text so that nothing is built or imported."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "FUNCTION" for target in node.targets):
            function = ast.literal_eval(node.value)
            if not isinstance(function, dict) or not all(isinstance(text, str) for text in function.values()):
                raise TableError(f"{path}: FUNCTION is not a dict of function strings")
            return function
    raise TableError(f"{path}: no FUNCTION")


def misses(function, rows):
    """(row, output) pairs where the function and the table differ."""
    tables = {output: truth_table(function[output], INPUTS) for output in OUTPUTS}
    return sorted((label(vector), output) for vector, row in rows.items() for output in OUTPUTS
                  if (tables[output] >> vector) & 1 != row[output])


# -----------------------------------------------------------------------------
# Table and declared function
# -----------------------------------------------------------------------------

def test_table_follows_stated_functions():
    for vector, row in read_rows(ROWS).items():
        a, b, c = (row[name] for name in INPUTS)
        assert row["Y"] == int(a + b + c >= 2), label(vector)
        assert row["ERR"] == int(not a == b == c), label(vector)


def test_flag_rows():
    rows = read_rows(ROWS)
    assert sorted(label(vector) for vector, row in rows.items() if row["ERR"]) == ["001", "010", "011", "100", "101", "110"]


def test_declared_function_matches_table():
    function = declared_function(LAYOUT)
    assert set(function) == set(OUTPUTS)
    assert misses(function, read_rows(ROWS)) == []


def test_parity_reading_disagrees_in_four_rows():
    parity = dict(declared_function(LAYOUT), ERR="!(A^B^C)")
    assert misses(parity, read_rows(ROWS)) == [("000", "ERR"), ("001", "ERR"), ("010", "ERR"), ("100", "ERR")]


def test_one_flipped_bit_is_a_miss(tmp_path):
    copy = tmp_path / "rows.csv"
    copy.write_text(ROWS.read_text().replace("1,1,1,1,0", "1,1,1,1,1"))
    assert misses(declared_function(LAYOUT), read_rows(copy)) == [("111", "ERR")]


# -----------------------------------------------------------------------------
# Committed Liberty and Verilog
# -----------------------------------------------------------------------------

def liberty_function(path):
    cell = next(group for group in read(path).children("cell") if group.args[0] == "je_voterr_1")
    return {pin.args[0]: pin.attribute("function").value.strip('"') for pin in cell.children("pin")
            if pin.attribute("function")}


def test_committed_liberty_matches_table():
    assert [path.name for path in LIBERTIES] == ["jerkfree_slow_1p08V_125C.lib", "jerkfree_typ_1p20V_25C.lib"]
    for path in LIBERTIES:
        function = liberty_function(path)
        assert set(function) == set(OUTPUTS), path
        assert misses(function, read_rows(ROWS)) == [], path


BENCH = """\
module bench;
  reg A, B, C;
  wire Y, ERR;
  integer vector;
  je_voterr_1 dut (.Y(Y), .ERR(ERR), .A(A), .B(B), .C(C));
  initial begin
    for (vector = 0; vector < 8; vector = vector + 1) begin
      {C, B, A} = vector;
      #10 $display("row %0d %b %b", vector, Y, ERR);
    end
  end
endmodule
"""


def test_committed_verilog_matches_table(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run([iverilog, "-o", str(tmp_path / "bench.vvp"), str(VERILOG), str(tmp_path / "bench.v")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run([vvp, str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        if line.startswith("row "):
            _, vector, y, err = line.split()
            printed[int(vector)] = {"Y": int(y), "ERR": int(err)}
    rows = read_rows(ROWS)
    assert set(printed) == set(rows)
    for vector, row in rows.items():
        assert printed[vector] == {"Y": row["Y"], "ERR": row["ERR"]}, label(vector)


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def garble(text, kind):
    lines = text.split("\n")
    body = [line for line in lines if line and not line.startswith("#")]
    if kind == "missing row":
        return "\n".join(lines[:-2]) + "\n"
    if kind == "repeated row":
        return text.replace("1,1,1,1,0", "1,1,0,1,1")
    if kind == "ninth row":
        return text + "1,1,1,1,0\n"
    if kind == "value 2":
        return text.replace("0,1,1,1,1", "0,1,1,1,2")
    if kind == "empty field":
        return text.replace("0,0,0,0,0", "0,0,0,0,")
    if kind == "extra column":
        return text.replace("1,0,0,0,1", "1,0,0,0,1,0")
    if kind == "renamed column":
        return text.replace("A,B,C,Y,ERR", "A,B,C,Y,FLAG")
    if kind == "no header":
        return "\n".join(body[1:]) + "\n"
    if kind == "trailing space":
        return text.replace("1,0,1,1,1", "1,0,1,1,1 ")
    if kind == "comment inside":
        return text.replace("1,1,0,1,1\n", "1,1,0,1,1\n# 111\n")
    if kind == "empty":
        return ""
    raise ValueError(kind)


@pytest.mark.parametrize("kind, reason", [
    ("missing row",    "7 rows, not 8"),
    ("repeated row",   "input row 110 is repeated"),
    ("ninth row",      "input row 111 is repeated"),
    ("value 2",        "'0,1,1,1,2' is not 5 fields"),
    ("empty field",    "'0,0,0,0,' is not 5 fields"),
    ("extra column",   "'1,0,0,0,1,0' is not 5 fields"),
    ("renamed column", "the header is not"),
    ("no header",      "the header is not"),
    ("trailing space", "'1,0,1,1,1 ' is not 5 fields"),
    ("comment inside", "'# 111' is not 5 fields"),
    ("empty",          "the header is not"),
])
def test_garbled_table_refused(tmp_path, kind, reason):
    copy = tmp_path / "rows.csv"
    copy.write_text(garble(ROWS.read_text(), kind))
    with pytest.raises(TableError, match=reason):
        read_rows(copy)


def test_missing_table_refused(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_rows(tmp_path / "rows.csv")


def test_layout_source_without_function_refused(tmp_path):
    source = tmp_path / "layout.py"
    source.write_text(LAYOUT.read_text().replace("FUNCTION", "TRUTH"))
    with pytest.raises(TableError, match="no FUNCTION"):
        declared_function(source)
