# -----------------------------------------------------------------------------
# test_flop_probes.py    Probe waveforms, pass rules and committed values
# -----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from jerkfree.charz.constraints import CONSTRAINT_INDEX, committed
from jerkfree.charz.corners import CharzError
from jerkfree.charz import flopdecks
from jerkfree.charz.flop import make_flop
from jerkfree.charz.flopdecks import arc_start, flop_arc_deck, flop_arcs
from jerkfree.charz.probes import (LEVEL, PUSH_OUT, Table, initial_line, judge, probe_deck, pulse_points, ramp,
                                   scenario, settle_waves, settled_state, start_levels, tables)
from jerkfree.kit import kit_liberty
from jerkfree.views import liberty_read

CASES = Path(__file__).parent / "cases" / "charz"
VDD = 1.2
NAMES = ["q", "q1", "q2", "q3"]


def recipe(**changes):
    fields = dict(FLOP={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
                  HOLDING_ONE={"m{k}": 0, "m{k}n": 1, "q{k}": 1, "q{k}n": 0}, READ="q{k}",
                  STORAGE={"master": ("m{k}", "m{k}n"), "slave": ("q{k}", "q{k}n")}, COPIES=(1, 2, 3))
    fields.update(changes)
    return SimpleNamespace(**fields)


NETLIST = CASES / "flop_nodes.spice"

# nets of the netlist case that no source drives, counted here apart from the characteriser
UNDRIVEN = {"Q", "m1", "m2", "m3", "m1n", "m2n", "m3n", "q1", "q2", "q3", "q1n", "q2n", "q3n", "c1n", "c2n",
            "c3n", "d1n", "d2n", "d3n", "m2_pu_1", "q_pd_1"}


@pytest.fixture
def flop():
    return make_flop("je_dfrtmr_1", recipe(), NETLIST, {"je_dfrtmr_1": 100.0})


def crossing(points, level):
    """Time of the first crossing of level (V) along PWL points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level} V")


# -----------------------------------------------------------------------------
# Flop description
# -----------------------------------------------------------------------------

def test_flop_from_layout_source(flop):
    assert flop.inputs == ("CLK", "D", "RESET_B")
    assert flop.output == "Q"
    assert flop.copies == ("q1", "q2", "q3")
    assert "v(xcell.m1)" not in flop.initial(1, VDD, clock_high=False)
    assert "v(xcell.m1)=0" in flop.initial(1, VDD, clock_high=True)
    assert "v(xcell.q3n)=1.2" in flop.initial(0, VDD, clock_high=False)


@pytest.mark.parametrize("changes, message", [
    ({"FLOP": {"clocked_on": "CLK", "next_state": "D"}}, "FLOP needs"),
    ({"FLOP": {"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"}}, "not of the form !PIN"),
    ({"READ": "q{k}n"}, "not a storage node at Q's polarity"),
    ({"HOLDING_ONE": {"m{k}": 0, "m{k}n": 2, "q{k}": 1, "q{k}n": 0}}, "level 2"),
    ({"HOLDING_ONE": {"q{k}": 1, "q{k}n": 0}}, "have no level"),
])
def test_garbled_flop_description_fails(changes, message):
    with pytest.raises(CharzError, match=message):
        make_flop("je_dfrtmr_1", recipe(**changes), NETLIST, {"je_dfrtmr_1": 100.0})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharzError, match="does not exist"):
        make_flop("je_dfrtmr_1", recipe(), tmp_path / "none.spice", {"je_dfrtmr_1": 100.0})


def test_every_undriven_net_is_a_node(flop):
    assert set(flop.nodes) == UNDRIVEN
    assert len(flop.nodes) == len(UNDRIVEN)
    assert flop.probe("Q") == "q" and flop.probe("m2_pu_1") == "xcell.m2_pu_1"


@pytest.mark.parametrize("change, message", [
    (("C8 q3n RESET_B 1f", "L8 q3n RESET_B 1n"), "unknown element letter 'L'"),
    (("X4 Q q1n q_pd_1 VSS", "X4 Q q1n q_pd_1"), "too few fields for a transistor"),
    ((".ends je_dfrtmr_1", ""), "has no .ends"),
    (("C5 q3 VSS 1f", "C5 q3x VSS 1f"), "storage nodes q3 are not nets"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "je_dfrtmr_1.spice"
    netlist.write_text(NETLIST.read_text().replace(*change))
    with pytest.raises(CharzError, match=message):
        make_flop("je_dfrtmr_1", recipe(), netlist, {"je_dfrtmr_1": 100.0})


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, edge, sign", [("setup_rising", "rise", -1), ("setup_rising", "fall", -1),
                                              ("hold_rising", "rise", 1), ("hold_rising", "fall", 1)])
@pytest.mark.parametrize("value", [0.25, -0.1, 0.0])
@pytest.mark.parametrize("constrained, related", [(0.0186, 2.5074), (2.5074, 0.0186)])
def test_data_edge_sits_the_value_from_the_clock(flop, kind, edge, sign, value, constrained, related):
    sample = scenario(flop, Table("D", "CLK", kind, edge), value, constrained, related, VDD)
    clock = crossing(sample.waves["CLK"][1], VDD / 2)
    data = crossing(sample.waves["D"][1], VDD / 2)
    assert data - clock == pytest.approx(sign * value, abs=1e-9)
    assert min(time for pin in ("CLK", "D") for time, _ in sample.waves[pin][1]) >= 0.05 - 1e-9


def test_setup_and_hold_expect_the_captured_level(flop):
    expected = {("setup_rising", "rise"): (0, 1), ("setup_rising", "fall"): (1, 0),
                ("hold_rising", "rise"): (1, 0), ("hold_rising", "fall"): (0, 1)}
    for (kind, edge), (start, expect) in expected.items():
        sample = scenario(flop, Table("D", "CLK", kind, edge), 0.1, 0.0186, 0.0186, VDD)
        assert (sample.start, sample.expect, sample.judge) == (start, expect, "push-out")


def test_removal_watches_q_stay_low_with_d_high(flop):
    sample = scenario(flop, Table("RESET_B", "CLK", "removal_rising", "rise"), 0.05, 0.0186, 0.0186, VDD)
    assert sample.judge == "stays-low"
    assert sample.waves["D"][0] == 1 and sample.waves["RESET_B"][0] == 0
    assert (sample.start, sample.expect) == (0, 0)


@pytest.mark.parametrize("width, length", [(0.3, 0.031), (0.02, 0.031), (4.0, 4.179), (4.2, 4.179)])
def test_pulse_keeps_its_half_swing_width(width, length):
    points = pulse_points(0, 1.0, width, length, VDD)
    rise = crossing(points, VDD / 2)
    fall = crossing([(time, VDD - volts) for time, volts in points[1:]] if len(points) == 3
                    else points[2:], VDD / 2)
    assert rise == pytest.approx(1.0)
    if len(points) == 3:
        assert fall == pytest.approx(1.0 + width)
        assert max(volts for _, volts in points) < VDD
    else:
        assert crossing(points[2:], VDD / 2) == pytest.approx(1.0 + width)


def test_ramp_is_the_transition_over_the_slew_share():
    assert ramp(0.6) == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Pass rules
# -----------------------------------------------------------------------------

def values(start=0.0, end=VDD, high=VDD, **changes):
    found = {f"{kind}_{name}": level for kind, level in (("start", start), ("end", end), ("high", high))
             for name in NAMES}
    found.update(changes)
    return found


def setup_scenario(flop):
    return scenario(flop, Table("D", "CLK", "setup_rising", "rise"), 0.2, 0.0186, 0.0186, VDD)


def test_push_out_just_inside_passes_and_just_past_fails(flop):
    sample = setup_scenario(flop)
    inside = judge(sample, values(), (PUSH_OUT - 1e-6) * 0.3e-9, 0.3, VDD, NAMES, "case")
    past = judge(sample, values(), (PUSH_OUT + 1e-6) * 0.3e-9, 0.3, VDD, NAMES, "case")
    assert inside.passed and not past.passed and past.metric > 0


def test_missing_delay_is_a_fail(flop):
    result = judge(setup_scenario(flop), values(end=0.0), None, 0.3, VDD, NAMES, "case")
    assert not result.passed and result.metric is None


@pytest.mark.parametrize("stale", ["q1", "q3"])
def test_q_switched_but_one_copy_did_not_is_a_fail(flop, stale):
    result = judge(setup_scenario(flop), values(**{f"end_{stale}": 0.0}), 0.31e-9, 0.3, VDD, NAMES, "case")
    assert not result.passed


def test_copy_just_inside_its_level_passes_and_just_outside_fails(flop):
    sample = setup_scenario(flop)
    inside = judge(sample, values(end_q2=VDD * (1 - LEVEL) + 1e-6), 0.31e-9, 0.3, VDD, NAMES, "case")
    outside = judge(sample, values(end_q2=VDD * (1 - LEVEL) - 1e-6), 0.31e-9, 0.3, VDD, NAMES, "case")
    assert inside.passed and not outside.passed


def test_wrong_start_state_is_an_error(flop):
    with pytest.raises(CharzError, match="starts at"):
        judge(setup_scenario(flop), values(start_q3=VDD), 0.31e-9, 0.3, VDD, NAMES, "case")


def test_q_before_its_trigger_is_an_error(flop):
    with pytest.raises(CharzError, match="before its trigger"):
        judge(setup_scenario(flop), values(), -1e-12, 0.3, VDD, NAMES, "case")


@pytest.mark.parametrize("node", ["q", "q2"])
def test_removal_fails_once_any_node_reaches_a_tenth_of_vdd(flop, node):
    sample = scenario(flop, Table("RESET_B", "CLK", "removal_rising", "rise"), 0.05, 0.0186, 0.0186, VDD)
    low = values(end=0.0, high=0.01)
    below = judge(sample, {**low, f"high_{node}": LEVEL * VDD - 1e-6}, None, 0.3, VDD, NAMES, "case")
    above = judge(sample, {**low, f"high_{node}": LEVEL * VDD + 1e-6}, None, 0.3, VDD, NAMES, "case")
    assert below.passed and not above.passed


def test_every_flop_table_is_planned(flop):
    names = [table.name for table in tables(flop)]
    assert names == ["D_setup_rising_rise", "D_setup_rising_fall", "D_hold_rising_rise", "D_hold_rising_fall",
                     "RESET_B_recovery_rising_rise", "RESET_B_removal_rising_rise", "CLK_min_pulse_width_rise",
                     "CLK_min_pulse_width_fall", "RESET_B_min_pulse_width_fall"]


# -----------------------------------------------------------------------------
# Start state
# -----------------------------------------------------------------------------

def state(flop, q=1, **changes):
    found = {node: 0.3 for node in flop.nodes}
    found.update({"Q": q * VDD, "q1": q * VDD, "q2": q * VDD, "q3": q * VDD})
    found.update(changes)
    return found


def level_at(wave, time):
    level, points = wave
    value = level * VDD
    for at, volts in points:
        if at <= time:
            value = volts
    return value / VDD


@pytest.mark.parametrize("kind, edge", [("setup_rising", "fall"), ("hold_rising", "rise"),
                                        ("min_pulse_width", "fall"), ("recovery_rising", "rise")])
def test_settling_run_resets_clocks_the_start_in_and_ends_at_the_probe_levels(flop, kind, edge):
    pin = "CLK" if kind == "min_pulse_width" else "D" if kind.startswith(("setup", "hold")) else "RESET_B"
    sample = scenario(flop, Table(pin, "CLK", kind, edge), 0.2, 0.0186, 0.0186, VDD)
    waves = settle_waves(flop, sample.start, start_levels(sample), VDD)

    # reset first, then D at the start value through one rising CLK edge
    assert level_at(waves["RESET_B"], 0.1) == 0 and level_at(waves["RESET_B"], 1.0) == 1
    rising = [at for (at, volts), (_, before) in zip(waves["CLK"][1][1::2], waves["CLK"][1][0::2])
              if volts > before]
    assert rising and level_at(waves["D"], rising[0]) == sample.start

    # the probe's levels at the end, and CLK moved before D
    for name, level in start_levels(sample):
        assert level_at(waves[name], 10.0) == level
    last_clock = max([at for at, _ in waves["CLK"][1]], default=0.0)
    assert all(at > last_clock for at, _ in waves["D"][1][-2:]) or not waves["D"][1]


def test_probe_deck_sets_every_node_of_the_netlist(flop, tmp_path):
    sample = setup_scenario(flop)
    path = probe_deck(tmp_path / "probe.sp", flop, SimpleNamespace(vdd=VDD, section="mos_tt", temp=25),
                      [(sample, 0.5)], "case", state(flop, q=0))
    line = next(text for text in path.read_text().splitlines() if text.startswith(".ic"))
    nodes = {item.split("=")[0][2:-1] for item in line.split()[1:]}
    assert len(nodes) == len(UNDRIVEN)
    assert nodes == {"q"} | {f"xcell.{node}" for node in UNDRIVEN - {"Q"}}


# Q before the edge and the input levels of each arc's settling run, side state by side state
ARC_STARTS = {
    "CLK_Q_rise": [(0, {"CLK": 0, "D": 1, "RESET_B": 1})],
    "CLK_Q_fall": [(1, {"CLK": 0, "D": 0, "RESET_B": 1})],
    "RESET_B_Q_fall": [(1, {"CLK": 0, "D": 0, "RESET_B": 1}), (1, {"CLK": 0, "D": 1, "RESET_B": 1}),
                       (1, {"CLK": 1, "D": 0, "RESET_B": 1}), (1, {"CLK": 1, "D": 1, "RESET_B": 1})],
}


def test_arc_decks_start_from_the_settled_state_of_each_side_state(flop, tmp_path, monkeypatch):
    settled = []

    def fake_settle(path, flop, corner, start, levels, ngspice="ngspice"):
        settled.append((start, dict(levels)))
        return state(flop, q=start)

    monkeypatch.setattr(flopdecks, "settle", fake_settle)
    corner = SimpleNamespace(name="typ_1p20V_25C", vdd=VDD, section="mos_tt", temp=25)
    for arc in flop_arcs(flop):
        settled.clear()
        for side in range(len(arc.states)):
            start = arc_start(tmp_path, flop, corner, arc, side)
            deck = flop_arc_deck(tmp_path, flop, corner, arc, side, start)
            line = next(text for text in deck.path.read_text().splitlines() if text.startswith(".ic"))
            assert {item.split("=")[0][2:-1] for item in line.split()[1:]} == \
                {"q"} | {f"xcell.{node}" for node in UNDRIVEN - {"Q"}}
        assert settled == ARC_STARTS[arc.name]


def test_start_state_with_a_node_left_out_fails(flop):
    fewer = state(flop)
    del fewer["m2_pu_1"]
    with pytest.raises(CharzError, match=f"sets {len(UNDRIVEN) - 1} of the netlist's {len(UNDRIVEN)} nodes"):
        initial_line(flop, fewer)
    with pytest.raises(CharzError, match="xq unknown"):
        initial_line(flop, {**state(flop), "xq": 0.0})


def printed(flop, values):
    lines = ["charz point settled"]
    lines += [f"charz value node{number} {values[node]}" for number, node in enumerate(flop.nodes) if node in values]
    return "\n".join(lines)


def test_settled_state_is_read_back(flop):
    found = settled_state(flop, printed(flop, state(flop, m2_pu_1=0.53)), "case", 1, VDD)
    assert found["m2_pu_1"] == pytest.approx(0.53) and len(found) == len(UNDRIVEN)


@pytest.mark.parametrize("node, volts", [("q2", VDD * (1 - LEVEL) - 1e-3), ("Q", 0.0)])
def test_settling_run_that_misses_the_start_value_fails(flop, node, volts):
    with pytest.raises(CharzError, match=f"{node} settles at"):
        settled_state(flop, printed(flop, state(flop, **{node: volts})), "case", 1, VDD)


def test_settling_run_with_a_node_missing_or_garbled_fails(flop):
    fewer = state(flop)
    del fewer["m1n"]
    with pytest.raises(CharzError, match="no voltage printed for node m1n"):
        settled_state(flop, printed(flop, fewer), "case", 1, VDD)
    with pytest.raises(CharzError, match="is not a number"):
        settled_state(flop, printed(flop, state(flop)).replace("node3 0.3", "node3 x"), "case", 1, VDD)
    with pytest.raises(CharzError, match="printed no state"):
        settled_state(flop, "", "case", 1, VDD)


# -----------------------------------------------------------------------------
# Committed values
# -----------------------------------------------------------------------------

def test_committed_values_are_read(tmp_path):
    found = committed(CASES / "flop_committed.lib", "je_dfrtmr_1")
    rows, columns, values = found[("D", "CLK", "setup_rising", "rise")]
    assert rows == columns == (0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074)
    assert values[1][5] == pytest.approx(0.2)
    assert found[("D", "CLK", "hold_rising", "fall")][2][0][0] == pytest.approx(-0.0027)
    assert found[("CLK", "CLK", "min_pulse_width", "fall")][2] == [[0.15, 0.26, 0.35, 0.6, 1.4, 2.9]]

    # a table whose index leaves out a point of the kit's gives no warm start
    assert ("RESET_B", "CLK", "removal_rising", "rise") not in found


def test_no_committed_file_or_cell_gives_no_values(tmp_path):
    assert committed(tmp_path / "none.lib", "je_dfrtmr_1") == {}
    assert committed(CASES / "flop_committed.lib", "je_other_1") == {}


ROW = '"0.1, 0.12, 0.13, 0.15, 0.18, 0.2"'         # second row of the setup table of the case


def test_garbled_committed_file_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text((CASES / "flop_committed.lib").read_text().replace(ROW, '"0.1, 0.12, x, 0.15, 0.18, 0.2"'))
    with pytest.raises(CharzError, match="'x' is not a number"):
        committed(broken, "je_dfrtmr_1")


def test_committed_table_of_the_wrong_shape_fails(tmp_path):
    broken = tmp_path / "short.lib"
    broken.write_text((CASES / "flop_committed.lib").read_text().replace(ROW, '"0.1, 0.12, 0.13, 0.15, 0.18"'))
    with pytest.raises(CharzError, match="expected 6 rows of 6"):
        committed(broken, "je_dfrtmr_1")


def test_constraint_index_is_the_kits():
    library = liberty_read.read(kit_liberty("typ_1p20V_25C"), CharzError)
    template = next(group for group in library.children("lu_table_template") if group.args == ("CONSTRAINT_4x4",))
    assert CONSTRAINT_INDEX == tuple(float(value) for value in template.attribute("index_1").value[0].split(","))
