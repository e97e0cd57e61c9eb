# -----------------------------------------------------------------------------
# test_networks.py    Parser, methods, classes and CDL of the generator
# -----------------------------------------------------------------------------

from itertools import combinations
from pathlib import Path

import pytest

from jerkfree import switchlevel
from jerkfree.netcompare import differences
from jerkfree.networks import ExpressionError, NetworkError, generate, parse, sop_expression
from jerkfree.networks.bdd import ONE, ZERO, build, least_stacks
from jerkfree.networks.classes import non_constant, p_classes
from jerkfree.networks.expression import evaluate, full_mask
from jerkfree.networks.factor import factor, factored, literal_count, minimum_sop, prime_implicants, series_depth
from jerkfree.networks.spice import subckt, width_text

ROOT = Path(__file__).resolve().parents[1]
MAJORITY = "a*b+b*c+a*c"


def check(network, inputs=None):
    """Switch-level check of the emitted CDL against Y = !f."""
    inputs = inputs or network.inputs
    circuit = switchlevel.parse_netlist(subckt(network))
    result = switchlevel.evaluate(circuit, inputs, "Y", full_mask(len(inputs)) & ~network.function)
    assert result.devices == network.transistors
    return result


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

def test_truth_table_bit_order():
    # bit k is f at the vector whose bit i is input i
    assert parse("a").table == 0b10
    assert parse("a*!b", ["a", "b"]).table == 0b0010
    assert parse("b", ["a", "b"]).table == 0b1100
    assert parse(MAJORITY).table == 0b11101000


def test_precedence_and_parentheses():
    assert parse("a+b*c").table == parse("a+(b*c)").table
    assert parse("(a+b)*c").table != parse("a+b*c").table
    assert parse("!(a*b)").table == parse("!a+!b").table
    assert parse(" !!a * b ").table == parse("a*b").table


def test_six_inputs_accepted():
    expression = parse("a*b*c*d*e*f")
    assert expression.inputs == ("a", "b", "c", "d", "e", "f")
    assert expression.table == 1 << 63


def test_seven_inputs_refused():
    with pytest.raises(ExpressionError, match="7 inputs, more than 6") as error:
        parse("a*b*c*d*e*f+g")
    assert error.value.position == 12


def test_seven_declared_inputs_refused():
    with pytest.raises(ExpressionError, match="7 inputs"):
        parse("a", list("abcdefg"))


@pytest.mark.parametrize("text, position, reason", [
    ("a*+b", 2, "unexpected '\\+'"),
    ("a*b)", 3, "unexpected '\\)'"),
    ("(a+b", 0, "unclosed parenthesis"),
    ("a*", 2, "end of expression"),
    ("", 0, "end of expression"),
    ("a & b", 2, "unexpected '&'"),
    ("1+a", 0, "unexpected '1'"),
])
def test_garbled_expression(text, position, reason):
    with pytest.raises(ExpressionError, match=reason) as error:
        parse(text)
    assert error.value.position == position


def test_unknown_name():
    with pytest.raises(ExpressionError, match="unknown name 'e'") as error:
        parse("a*b+e", ["a", "b", "c"])
    assert error.value.position == 4


@pytest.mark.parametrize("text, reason", [
    ("a*y", "'y' is a pin or supply name"),
    ("VDD+a", "'VDD' is a pin or supply name"),
    ("a*A", "differ only in case"),
])
def test_names_that_clash(text, reason):
    with pytest.raises(ExpressionError, match=reason):
        parse(text)


@pytest.mark.parametrize("text, value", [("a*!a", 0), ("a+!a", 1), ("a*b+!a+!b", 1)])
def test_constant_refused(text, value):
    with pytest.raises(ExpressionError, match=f"constant function \\(always {value}\\)"):
        parse(text)


def test_not_a_string():
    with pytest.raises(ExpressionError, match="not a string"):
        parse(None)


# -----------------------------------------------------------------------------
# Minimum sum of products and factoring
# -----------------------------------------------------------------------------

def brute_minimum(table, count):
    primes = prime_implicants(table, count)
    for size in range(1, len(primes) + 1):
        costs = []
        for chosen in combinations(primes, size):
            covered = 0
            for _, minterms in chosen:
                covered |= minterms
            if covered == table:
                costs.append(sum(bin(cube).count("1") for cube, _ in chosen))
        if costs:
            return size, min(costs)
    raise AssertionError("no cover")


def test_minimum_sop_against_brute_force():
    for table in range(1, 255):
        cover = minimum_sop(table, 3)
        assert (len(cover), sum(bin(cube).count("1") for cube in cover)) == brute_minimum(table, 3), hex(table)


def test_majority_factors_to_five_literals():
    expression = parse(MAJORITY)
    tree = factor(minimum_sop(expression.table, 3), expression.inputs)
    assert str(tree) == "a*(b+c)+b*c"
    assert literal_count(tree) == 5 and series_depth(tree) == 2
    assert evaluate(tree, expression.inputs) == expression.table


def test_kernel_factoring():
    expression = parse("a*c+a*d+b*c+b*d")
    tree = factor(minimum_sop(expression.table, 4), expression.inputs)
    assert literal_count(tree) == 4
    assert evaluate(tree, expression.inputs) == expression.table


# -----------------------------------------------------------------------------
# Methods
# -----------------------------------------------------------------------------

def test_majority_counts():
    expression = parse(MAJORITY)
    assert generate(expression, "FAC", "x").transistors == 10
    assert generate(expression, "FAC-PD", "x").transistors == 12
    for method in ("FAC", "FAC-PD", "BDD"):
        assert check(generate(expression, method, "x")).passed, method


def test_fac_majority_is_the_drawn_schematic():
    path = ROOT / "cells/je_maji3_fac_1/je_maji3_fac_1.spice"
    drawn = switchlevel.read_netlist(path)
    network = generate(parse("A*B+B*C+A*C"), "FAC", "je_maji3_fac_1", widths=(0.72, 1.12))
    generated = switchlevel.parse_netlist(subckt(network))
    assert differences(generated, drawn) == []


def test_fac_majority_at_kit_widths_differs_from_drawn():
    drawn = switchlevel.read_netlist(ROOT / "cells/je_maji3_fac_1/je_maji3_fac_1.spice")
    generated = switchlevel.parse_netlist(subckt(generate(parse("A*B+B*C+A*C"), "FAC", "je_maji3_fac_1")))
    assert "sizes differ" in differences(generated, drawn)[0]


def test_xor_needs_inverters():
    expression = parse("a*!b+!a*b")
    for method in ("FAC", "FAC-PD", "BDD"):
        network = generate(expression, method, "xor")
        assert network.inverted == ("a", "b"), method
        assert network.transistors == network.core_transistors + 4
        assert check(network).passed, method


def test_single_literal_is_an_inverter():
    for method in ("FAC", "FAC-PD", "BDD"):
        network = generate(parse("a"), method, "inv")
        assert (network.transistors, network.pulldown_depth, network.pullup_depth) == (2, 1, 1), method
        assert check(network).passed


def test_complemented_literal_gets_an_inverter():
    network = generate(parse("!a"), "FAC", "buf")
    assert network.inverted == ("a",)
    assert (network.transistors, network.core_transistors) == (4, 2)
    assert check(network).passed


def test_unknown_method():
    with pytest.raises(NetworkError, match="unknown method 'SOP'"):
        generate(parse("a*b"), "SOP", "x")


def test_unparsed_expression_refused():
    with pytest.raises(NetworkError, match="not a parsed expression"):
        generate("a*b", "FAC", "x")


# -----------------------------------------------------------------------------
# BDD with the least stack
# -----------------------------------------------------------------------------

MUX = "a*b+!a*c"        # testing a first gives two-high stacks, a last three


@pytest.mark.parametrize("orders", [[(1, 2, 0), (0, 1, 2)], [(0, 1, 2), (1, 2, 0)]])
def test_least_stack_in_both_orders(orders):
    table = parse(MUX).table
    assert build(table, 3, (0, 1, 2)).depth(ONE) == 2
    assert build(table, 3, (1, 2, 0)).depth(ONE) == 3
    picked = least_stacks(table, 3, orders)
    assert picked[ONE].order == (0, 1, 2) and picked[ZERO].order == (0, 1, 2)


def test_least_stack_needs_an_order():
    with pytest.raises(ValueError, match="no variable order"):
        least_stacks(parse(MUX).table, 3, [])


def test_bdd_mux_network():
    network = generate(parse(MUX), "BDD", "mux")
    assert (network.pulldown_depth, network.pullup_depth) == (2, 2)
    assert (len(network.pulldown), len(network.pullup), network.inverted) == (4, 4, ("a",))
    assert check(network).passed


# -----------------------------------------------------------------------------
# P-classes
# -----------------------------------------------------------------------------

def test_class_counts():
    assert [len(p_classes(count)) for count in (1, 2, 3)] == [4, 12, 80]
    classes = p_classes(4)
    assert len(classes) == 3984
    assert len(non_constant(classes, 4)) == 3982


def test_class_count_limit():
    with pytest.raises(ValueError, match="1 to 4 inputs"):
        p_classes(5)


def test_every_three_input_class_checks():
    for table in non_constant(p_classes(3), 3):
        expression = sop_expression(table, ("a", "b", "c"))
        for method in ("FAC", "FAC-PD", "BDD"):
            assert check(generate(expression, method, "x")).passed, (hex(table), method)


# -----------------------------------------------------------------------------
# CDL
# -----------------------------------------------------------------------------

def test_kit_width_text():
    assert width_text(0.74) == "740.00n"
    assert width_text(1.12) == "1.12u"


def test_cdl_shape():
    text = subckt(generate(parse("a*!b"), "FAC", "je_test"))
    lines = text.splitlines()
    assert ".SUBCKT je_test a b Y VDD VSS" in lines
    assert "*.PININFO a:I b:I Y:O VDD:B VSS:B" in lines
    assert "MN0 b_n b VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1" in lines
    assert lines[-1] == ".ENDS"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line_gate(capsys):
    from jerkfree.networks.__main__ import main

    assert main(["gate", MAJORITY, "--method", "FAC", "--name", "je_test"]) == 0
    text = capsys.readouterr().out
    assert ".SUBCKT je_test a b c Y VDD VSS" in text
    assert "* FAC: 10 transistors, 10 without inverters, stacks 2 up and 2 down, 5 columns, 0 breaks" in text


@pytest.mark.parametrize("argv", [["gate", "a*+b"], ["gate", "a*!a"], ["gate", "a*b", "--inputs", "a,c"],
                                  ["classes", "--study", "none.csv", "--out", "unused"]])
def test_command_line_refusals(argv, caplog, tmp_path, monkeypatch):
    from jerkfree.networks.__main__ import main

    monkeypatch.chdir(tmp_path)
    assert main(argv) == 1
    assert "error:" in caplog.text


# -----------------------------------------------------------------------------
# Count limits
# -----------------------------------------------------------------------------

PARITY6 = sum(1 << row for row in range(64) if bin(row).count("1") % 2)


def test_factoring_just_inside_and_past_its_limit():
    expression = parse(MAJORITY)
    cubes = minimum_sop(expression.table, 3)
    finished = [factored(cubes, expression.inputs, limit)[1] for limit in range(1, 20)]
    first = finished.index(True)
    assert first > 0 and all(finished[first:])
    tree, _ = factored(cubes, expression.inputs, first)
    assert str(tree) == "a*(b+c)+b*c"
    quick, exact = factored(cubes, expression.inputs, first - 1)
    assert not exact
    assert evaluate(quick, expression.inputs) == expression.table


def test_six_input_parity_is_cut_and_still_correct():
    network = generate(sop_expression(PARITY6, tuple("abcdef")), "FAC", "parity6")
    assert not network.exact
    assert check(network).passed


def test_cover_search_past_its_limit(monkeypatch):
    from jerkfree.networks import factor as factoring

    # four-input parity: every minterm is its own prime, so the search is a chain of 1 + 8 nodes
    monkeypatch.setattr(factoring, "COVER_LIMIT", 9)
    assert len(factoring.minimum_sop.__wrapped__(0x6996, 4)) == 8
    monkeypatch.setattr(factoring, "COVER_LIMIT", 8)
    with pytest.raises(NetworkError, match="not found within 8 search nodes"):
        factoring.minimum_sop.__wrapped__(0x6996, 4)
