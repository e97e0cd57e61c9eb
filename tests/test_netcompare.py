# -----------------------------------------------------------------------------
# test_netcompare.py    Device-graph comparison of netlists
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from jerkfree import switchlevel
from jerkfree.netcompare import differences

CASES = Path(__file__).resolve().parent / "cases" / "netcompare"


def read(name):
    return switchlevel.read_netlist(CASES / f"{name}.spice")


def test_renamed_and_reordered_is_equal():
    assert differences(read("nand2"), read("nand2_renamed")) == []
    assert differences(read("nand2_renamed"), read("nand2")) == []


@pytest.mark.parametrize("other, reason", [
    ("nand2_swapped_stack", "no mapping of inner nets"),
    ("nand2_narrow", "sizes differ"),
    ("nand2_other_pins", "pins differ"),
])
def test_different_in_both_orders(other, reason):
    assert reason in differences(read("nand2"), read(other))[0]
    assert reason in differences(read(other), read("nand2"))[0]


def test_missing_netlist():
    with pytest.raises(switchlevel.SwitchLevelError):
        read("none")


def test_garbled_width_fails(tmp_path):
    path = tmp_path / "nand2.spice"
    path.write_text((CASES / "nand2.spice").read_text().replace("w=740.00n", "w=wide", 1))
    with pytest.raises(switchlevel.NetlistError, match="'wide' is not a number"):
        differences(switchlevel.read_netlist(path), read("nand2"))
