# -----------------------------------------------------------------------------
# test_stage_rules.py    Switch-level rules of static, gated and pass stages
# -----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

from jerkfree.layout import Gated, LayoutError, Pass, Stage
from jerkfree.layout.stages import stage_devices, stage_subckt
from jerkfree.switchlevel import (MAX_INPUTS, EvaluationError, Miss, NetlistError, evaluate,
                                  evaluate_gated, evaluate_pass, parse_netlist, read_netlist)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stages"
LAYOUTS = sorted(ROOT.glob("cells/*/layout.py"))

INVERTER = 0b01
NAND2    = 0b0111


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Declaration to SPICE to evaluator
# -----------------------------------------------------------------------------

def check(stage):
    """Emit one declared stage as SPICE, read it back and apply the rule of its kind."""
    circuit = parse_netlist(stage_subckt(stage), source=stage.where)
    if isinstance(stage, Pass):
        return evaluate_pass(circuit, stage.first, stage.second, stage.enable, stage.enable_bar)
    if isinstance(stage, Gated):
        return evaluate_gated(circuit, stage.inputs, stage.enable, stage.enable_bar, stage.output,
                              stage.table())
    return evaluate(circuit, stage.inputs, stage.output, stage.table())


def check_gated_against(stage, table):
    circuit = parse_netlist(stage_subckt(stage))
    return evaluate_gated(circuit, stage.inputs, stage.enable, stage.enable_bar, stage.output, table)


def gated_case(name, inputs=("A",), table=INVERTER, enable="EN", enable_bar="ENB"):
    return evaluate_gated(read_netlist(CASES / f"{name}.spice"), inputs, enable, enable_bar, "Y", table)


# -----------------------------------------------------------------------------
# Gated stages
# -----------------------------------------------------------------------------

def test_clocked_inverter_passes():
    result = check(Gated("y", "A", enable="EN", enable_bar="ENB"))
    assert result.passed, str(result)
    assert result.inputs == ("A", "EN", "ENB")
    assert result.vectors == 8
    assert result.devices == 4


def test_clocked_nand_passes():
    result = check(Gated("y", "A*B", enable="EN", enable_bar="ENB"))
    assert result.passed, str(result)
    assert result.table == NAND2
    assert result.devices == 6

    # vector k holds A, B, EN and ENB in bits 0 to 3
    assert result.pulldown == 1 << 0b0111 | 1 << 0b1111
    assert result.pullup == sum(1 << vector for vector in range(16) if vector & 3 != 3 and not vector & 8)


def test_clocked_stage_with_input_inverter_passes():
    result = check(Gated("y", "!A*B + C", enable="EN", enable_bar="ENB"))
    assert result.passed, str(result)
    assert result.vectors == 32


def test_guard_gate_drives_where_its_inputs_agree():
    stage = Gated("g", "A", enable="Ad", enable_bar="Ad")
    result = check(stage)
    assert result.passed, str(result)
    assert result.inputs == ("A", "Ad")

    # vector k holds A in bit 0 and Ad in bit 1
    assert result.pulldown == 1 << 0b11
    assert result.pullup == 1 << 0b00

    # the plain evaluator sees the same stage float where A and Ad differ
    plain = evaluate(parse_netlist(stage_subckt(stage)), ["A", "Ad"], "g", 0b0001)
    assert plain.misses == (Miss("A=1 Ad=0", "g", "floating"), Miss("A=0 Ad=1", "g", "floating"))
    assert plain.driven == 0b1001


def test_enable_on_the_rail_side_passes():
    result = gated_case("gated_enable_at_rail")
    assert result.passed, str(result)
    assert result.pulldown == 1 << 0b011 | 1 << 0b111
    assert result.pullup == 1 << 0b000 | 1 << 0b010


def test_swapped_enables_fail():
    result = gated_case("gated_enables_swapped")
    assert not result.passed
    assert Miss("A=1 EN=0 ENB=1", "Y", "pull-down conducts while disabled") in result.misses
    assert Miss("A=0 EN=0 ENB=1", "Y", "pull-up conducts while disabled") in result.misses
    assert Miss("A=1 EN=1 ENB=0", "Y", "pull-down missing") in result.misses
    assert Miss("A=0 EN=1 ENB=0", "Y", "pull-up missing") in result.misses


def test_wrong_table_is_caught():
    result = check_gated_against(Gated("y", "A*B", enable="EN", enable_bar="ENB"), 0b1000)
    faults = {miss.fault for miss in result.misses}
    assert faults == {"pull-down conducts against the table", "pull-down missing",
                      "pull-up conducts against the table", "pull-up missing"}


# -----------------------------------------------------------------------------
# Pass stages
# -----------------------------------------------------------------------------

def test_pass_stage_passes():
    result = check(Pass("a", "b", enable="c", enable_bar="cb"))
    assert result.passed, str(result)
    assert result.joined == 0b10
    assert result.devices == 2


def test_exchanged_clock_pair_joins_at_the_other_level():
    stage = Pass("a", "b", enable="cb", enable_bar="c")
    assert check(stage).passed

    # against the pair of the correct stage, it joins while c is low
    result = evaluate_pass(parse_netlist(stage_subckt(stage)), "a", "b", "c", "cb")
    assert result.passed, str(result)
    assert result.joined == 0b01


def test_pass_gates_on_one_net_fail():
    result = check(Pass("a", "b", enable="c", enable_bar="c"))
    assert not result.passed
    assert result.joined == 0b11
    assert result.misses == (Miss("c=0", "b", "joined at both levels"),
                             Miss("c=1", "b", "joined at both levels"))


def test_pass_with_floating_gate_never_passes():
    result = evaluate_pass(read_netlist(CASES / "pass_floating_gate.spice"), "a", "b", "c", "cb")
    assert not result.passed
    assert Miss("c=0 cb=1", "b", "undefined gate") in result.misses
    assert Miss("c=0 cb=1", "x", "floating") in result.misses


# -----------------------------------------------------------------------------
# Cell layout sources
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("path", LAYOUTS, ids=lambda path: path.parent.name)
def test_cell_stages_follow_their_rules(path):
    module = load(path, f"stage_rules_{path.parent.name}")
    if not hasattr(module, "STAGES"):
        pytest.skip(f"{path.parent.name} declares no STAGES")
    assert module.STAGES, f"{path.parent.name} declares an empty STAGES"
    for stage in module.STAGES:
        result = check(stage)
        assert result.passed, f"{stage.where}\n{result}"


def test_cell_stages_include_every_kind():
    kinds = set()
    for path in LAYOUTS:
        module = load(path, f"stage_kinds_{path.parent.name}")
        kinds |= {type(stage) for stage in getattr(module, "STAGES", [])}
    assert kinds == {Stage, Gated, Pass}


# -----------------------------------------------------------------------------
# Declaration errors
# -----------------------------------------------------------------------------

def test_garbled_declaration_names_its_line():
    path = CASES / "garbled_layout.py"
    module = load(path, "stage_rules_garbled_layout")
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1) if "Gated(" in text)

    with pytest.raises(LayoutError) as error:
        stage_devices(module.STAGES)
    where = re.match(r"(\S+) line (\d+): ", str(error.value))
    assert where, str(error.value)
    assert (Path.cwd() / where.group(1)).resolve() == path.resolve()
    assert int(where.group(2)) == line


# -----------------------------------------------------------------------------
# Limits and errors
# -----------------------------------------------------------------------------

def test_input_limit_counts_the_enable_nets():
    names = "ABCDEFG"
    assert check(Gated("y", "*".join(names[:MAX_INPUTS - 2]), enable="EN", enable_bar="ENB")).passed
    assert check(Gated("y", "*".join(names[:MAX_INPUTS - 1]), enable="EN", enable_bar="EN")).passed
    with pytest.raises(EvaluationError, match=f"{MAX_INPUTS + 1} inputs given with the enable nets counted"):
        check(Gated("y", "*".join(names[:MAX_INPUTS - 1]), enable="EN", enable_bar="ENB"))


def test_table_must_fit_the_stage_inputs():
    stage = Gated("y", "A*B", enable="EN", enable_bar="ENB")
    with pytest.raises(EvaluationError, match="does not fit 4 vectors"):
        check_gated_against(stage, 0b10000)
    with pytest.raises(EvaluationError, match="must be an int"):
        check_gated_against(stage, None)


def test_roles_must_be_pins():
    circuit = read_netlist(CASES / "gated_enable_at_rail.spice")
    with pytest.raises(EvaluationError, match="enable CLK is not a pin"):
        evaluate_gated(circuit, ["A"], "CLK", "ENB", "Y", INVERTER)
    with pytest.raises(EvaluationError, match="enable bar CLKB is not a pin"):
        evaluate_gated(circuit, ["A"], "EN", "CLKB", "Y", INVERTER)
    with pytest.raises(EvaluationError, match="pin A is named as input and as enable"):
        evaluate_gated(circuit, ["A"], "A", "ENB", "Y", INVERTER)
    with pytest.raises(EvaluationError, match="high supply VPWR is not a pin"):
        evaluate_gated(circuit, ["A"], "EN", "ENB", "Y", INVERTER, supplies=("VPWR", "VGND"))

    circuit = parse_netlist(stage_subckt(Pass("a", "b", enable="c", enable_bar="cb")))
    with pytest.raises(EvaluationError, match="enable clk is not a pin"):
        evaluate_pass(circuit, "a", "b", "clk", "cb")
    with pytest.raises(EvaluationError, match="pin a is named as first and as second"):
        evaluate_pass(circuit, "a", "a", "c", "cb")
    with pytest.raises(EvaluationError, match="supplies must be a pair"):
        evaluate_pass(circuit, "a", "b", "c", "cb", supplies="VDD")


def test_missing_netlist_file():
    with pytest.raises(NetlistError, match="does not exist"):
        gated_case("absent")


def test_garbled_spice_line():
    path = CASES / "gated_garbled_line.spice"
    lines = path.read_text().splitlines()
    line = next(number for number, text in enumerate(lines, 1) if text.startswith("MN1"))
    with pytest.raises(NetlistError, match=f"line {line}: too few fields for a transistor"):
        gated_case("gated_garbled_line")
