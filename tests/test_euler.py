# -----------------------------------------------------------------------------
# test_euler.py    Gate column order, diffusion breaks and slots
# -----------------------------------------------------------------------------

import itertools
import os
import random
import subprocess
import sys
from collections import Counter

import pytest

from jerkfree.networks.euler import Column, Diffusion, Order, OrderError, order_columns, strip_breaks
from jerkfree.networks.network import Device

WIDTHS = {"nmos": 0.74, "pmos": 1.12}


def devices(kind, text):
    """Devices from words gate:drain-source, e.g. "A:Y-n1 B:n1-VSS"."""
    found = []
    for word in text.split():
        gate, nets = word.split(":")
        drain, source = nets.split("-")
        found.append(Device(kind, gate, drain, source, WIDTHS[kind]))
    return found


def least_breaks(strip):
    """Fewest breaks of one strip alone: one trail per component, or one per two odd nets."""
    degree = Counter()
    neighbours = {}
    for device in strip:
        degree[device.drain] += 1
        degree[device.source] += 1
        neighbours.setdefault(device.drain, set()).add(device.source)
        neighbours.setdefault(device.source, set()).add(device.drain)
    trails, seen = 0, set()
    for net in sorted(neighbours):
        if net in seen:
            continue
        component, stack = set(), [net]
        while stack:
            here = stack.pop()
            if here not in component:
                component.add(here)
                stack.extend(neighbours[here])
        seen |= component
        odd = sum(1 for member in component if degree[member] % 2)
        trails += max(1, odd // 2)
    return trails - 1


def series_parallel(rng, leaves, inputs, inverted):
    """A pull-down tree between Y and VSS, its dual between Y and VDD, and an inverter per complement."""

    def tree(count):
        if count == 1:
            name = rng.choice(inputs)
            return name + "_n" if rng.random() < inverted else name
        cuts = sorted(rng.sample(range(1, count), rng.randint(2, min(3, count)) - 1))
        sizes = [b - a for a, b in zip([0] + cuts, cuts + [count])]
        return (rng.choice("sp"), [tree(size) for size in sizes])

    def build(node, kind, top, bottom, dual, found, names):
        if isinstance(node, str):
            found.append(Device(kind, node, top, bottom, WIDTHS[kind]))
            return
        series = (node[0] == "s") != dual
        for position, item in enumerate(node[1]):
            if not series:
                build(item, kind, top, bottom, dual, found, names)
                continue
            below = bottom if position == len(node[1]) - 1 else f"{kind[0]}{len(names) + 1}"
            names.append(below)
            build(item, kind, top, below, dual, found, names)
            top = below

    root = tree(leaves)
    nmos, pmos = [], []
    build(root, "nmos", "Y", "VSS", False, nmos, [])
    build(root, "pmos", "Y", "VDD", True, pmos, [])
    for name in sorted({d.gate[:-2] for d in nmos if d.gate.endswith("_n")}):
        nmos.append(Device("nmos", name, name + "_n", "VSS", WIDTHS["nmos"]))
        pmos.append(Device("pmos", name, name + "_n", "VDD", WIDTHS["pmos"]))
    return nmos, pmos


def check_order(order, nmos, pmos):
    """Every device placed once, in a column of its gate, with its own nets and the counts recounted."""
    assert Counter(c.nmos for c in order.columns if c.nmos) == Counter(nmos)
    assert Counter(c.pmos for c in order.columns if c.pmos) == Counter(pmos)
    for column in order.columns:
        assert column.nmos or column.pmos
        for device, nets in ((column.nmos, column.n_nets), (column.pmos, column.p_nets)):
            assert (device is None) == (nets is None)
            if device:
                assert device.gate == column.gate
                assert sorted(nets) == sorted(device.nets)
    for gate in {d.gate for d in nmos} | {d.gate for d in pmos}:
        n_count = sum(1 for d in nmos if d.gate == gate)
        p_count = sum(1 for d in pmos if d.gate == gate)
        assert sum(1 for c in order.columns if c.gate == gate) == max(n_count, p_count)
    assert order.n_breaks == strip_breaks([c.n_nets for c in order.columns])
    assert order.p_breaks == strip_breaks([c.p_nets for c in order.columns])
    assert order.breaks == order.n_breaks + order.p_breaks >= order.bound
    check_sequence(order)


def check_sequence(order):
    items = order.sequence()
    assert len(items) == 2 * len(order.columns) + 1
    assert all(isinstance(item, Diffusion) for item in items[0::2])
    assert list(items[1::2]) == list(order.columns)
    for strip in ("nmos", "pmos"):
        placed = [c.n_nets if strip == "nmos" else c.p_nets for c in order.columns]
        slots = [getattr(item, strip) for item in items[0::2]]
        positions = [index for index, nets in enumerate(placed) if nets]
        assert all(slots[index] == () for index in range(positions[0]))
        assert all(slots[index] == () for index in range(positions[-1] + 2, len(slots)))
        assert slots[positions[0]] == (placed[positions[0]][0],)
        assert slots[positions[-1] + 1] == (placed[positions[-1]][1],)
        for here, there in zip(positions, positions[1:]):
            right, left = placed[here][1], placed[there][0]
            if right == left:
                assert slots[here + 1:there + 1] == [(right,)] * (there - here)
            else:
                assert slots[here + 1] == (right, left)
                assert slots[here + 2:there + 1] == [(left,)] * (there - here - 1)


# -----------------------------------------------------------------------------
# Worked by hand
# -----------------------------------------------------------------------------

def test_nand2_is_one_diffusion_run():
    nmos = devices("nmos", "A:Y-n1 B:n1-VSS")
    pmos = devices("pmos", "A:Y-VDD B:Y-VDD")
    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert (order.breaks, order.bound, order.optimal) == (0, 0, True)

    # A then B (Y A n1 B VSS over VDD A Y B VDD), or the same read from the right
    slots = [(item.nmos, item.pmos) for item in order.sequence()[0::2]]
    assert slots in ([(("Y",), ("VDD",)), (("n1",), ("Y",)), (("VSS",), ("VDD",))],
                     [(("VSS",), ("VDD",)), (("n1",), ("Y",)), (("Y",), ("VDD",))])


def test_majority_inverting_gate_has_a_common_path():
    nmos = devices("nmos", "A:Y-n1 B:n1-VSS C:n1-VSS B:Y-n2 C:n2-VSS")
    pmos = devices("pmos", "A:Y-p1 B:p1-VDD C:p1-VDD B:Y-p2 C:p2-VDD")

    # n1 A Y B n2 C VSS C n1 B VSS, and the same path through p1, p2 and VDD
    path_n = [("n1", "Y"), ("Y", "n2"), ("n2", "VSS"), ("VSS", "n1"), ("n1", "VSS")]
    path_p = [("p1", "Y"), ("Y", "p2"), ("p2", "VDD"), ("VDD", "p1"), ("p1", "VDD")]
    assert strip_breaks(path_n) == strip_breaks(path_p) == 0

    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert (order.breaks, order.bound, order.optimal) == (0, 0, True)
    assert len(order.columns) == 5


def test_separate_rails_need_one_break():
    # the two inverters share VSS, but each has its own VDD rail
    nmos = devices("nmos", "a:ya-VSS b:yb-VSS")
    pmos = devices("pmos", "a:ya-VDDa b:yb-VDDb")
    expected = least_breaks(nmos) + least_breaks(pmos)
    assert (least_breaks(nmos), least_breaks(pmos)) == (0, 1)

    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert (order.n_breaks, order.p_breaks, order.breaks) == (0, 1, expected)
    assert order.optimal


def test_four_odd_nets_need_a_second_trail():
    # x, y, z and VSS are odd in the pull-down, only Y and VDD in the pull-up
    nmos = devices("nmos", "a:x-VSS b:y-VSS c:z-VSS")
    pmos = devices("pmos", "a:Y-VDD b:Y-VDD c:Y-VDD")
    assert (least_breaks(nmos), least_breaks(pmos)) == (1, 0)

    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert (order.n_breaks, order.p_breaks, order.bound, order.optimal) == (1, 0, 1, True)


# -----------------------------------------------------------------------------
# Greedy start and search limit
# -----------------------------------------------------------------------------

GREEDY_MISS = (devices("nmos", "a:Y-n1 d:Y-n1 a:n1-n2 b:n1-n2 b:n2-n4 c:n4-n3 c:n3-VSS"),
               devices("pmos", "a:Y-p1 d:p1-VDD a:Y-p2 b:p2-VDD b:Y-VDD c:Y-VDD c:Y-VDD"))

ABOVE_BOUND = (devices("nmos", "a:Y-n2 b_n:n2-n3 c:n3-n1 d:n1-VSS b:b_n-VSS"),
               devices("pmos", "b:Y-p1 d:p1-p2 b_n:p2-VDD c:Y-VDD b:b_n-VDD"))


def test_search_improves_on_the_greedy_start():
    # n2 and VSS are the odd nets below, Y and VDD above, so one trail each
    nmos, pmos = GREEDY_MISS
    assert (least_breaks(nmos), least_breaks(pmos)) == (0, 0)

    start = order_columns(nmos, pmos, limit=0)
    check_order(start, nmos, pmos)
    assert (start.breaks, start.bound, start.optimal, start.expanded) == (1, 0, False, 0)

    order = order_columns(nmos, pmos, limit=1000)
    check_order(order, nmos, pmos)
    assert (order.breaks, order.optimal) == (0, True)
    assert order.expanded > 0


def test_search_proves_a_break_above_the_bound():
    # each strip has a path of its own (Y to b_n below, VDD to b_n above), but no common one
    nmos, pmos = ABOVE_BOUND
    assert (least_breaks(nmos), least_breaks(pmos)) == (0, 0)

    start = order_columns(nmos, pmos, limit=0)
    assert (start.breaks, start.optimal) == (2, False)

    order = order_columns(nmos, pmos, limit=1000)
    check_order(order, nmos, pmos)
    assert (order.breaks, order.bound, order.optimal) == (1, 0, True)


def test_limit_one_node_short_cuts_the_search():
    nmos, pmos = ABOVE_BOUND
    full = order_columns(nmos, pmos, limit=1000)
    assert full.optimal and 0 < full.expanded < 1000

    exact = order_columns(nmos, pmos, limit=full.expanded)
    assert exact == full

    short = order_columns(nmos, pmos, limit=full.expanded - 1)
    check_order(short, nmos, pmos)
    assert (short.optimal, short.expanded, short.breaks) == (False, full.expanded - 1, 2)


def test_second_greedy_start_finds_the_path():
    # Y and n2 are odd below, Y and VDD above
    nmos = devices("nmos", "c:Y-n1 a:n1-n2 b:n2-VSS c:n2-VSS")
    pmos = devices("pmos", "c:Y-VDD a:Y-VDD b:Y-p1 c:p1-VDD")
    assert (least_breaks(nmos), least_breaks(pmos)) == (0, 0)

    one = order_columns(nmos, pmos, limit=0, starts=1)
    check_order(one, nmos, pmos)
    assert (one.breaks, one.optimal) == (1, False)

    two = order_columns(nmos, pmos, limit=0, starts=2)
    check_order(two, nmos, pmos)
    assert (two.breaks, two.optimal, two.expanded) == (0, True, 0)


def test_limit_bounds_a_large_network():
    rng = random.Random(5)
    nmos, pmos = series_parallel(rng, leaves=18, inputs="abcd", inverted=0.4)
    assert len(nmos) + len(pmos) >= 40
    order = order_columns(nmos, pmos, limit=50)
    check_order(order, nmos, pmos)
    assert order.expanded <= 50


# -----------------------------------------------------------------------------
# Single-strip columns
# -----------------------------------------------------------------------------

def test_gate_with_more_pulldown_devices():
    # A*B + A*C as written below, A*(B + C) above, so A has two columns and one is nMOS only
    nmos = devices("nmos", "A:Y-n1 B:n1-VSS A:Y-n2 C:n2-VSS")
    pmos = devices("pmos", "A:Y-VDD B:Y-p1 C:p1-VDD")
    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert (order.breaks, order.optimal) == (0, True)
    singles = [c for c in order.columns if c.pmos is None]
    assert [c.gate for c in singles] == ["A"]
    assert all(c.nmos and c.pmos for c in order.columns if c not in singles)


def test_gate_with_more_pullup_devices():
    nmos = devices("nmos", "A:Y-VSS B:Y-VSS")
    pmos = devices("pmos", "A:Y-p1 B:p1-p2 A:p2-VDD")
    order = order_columns(nmos, pmos)
    check_order(order, nmos, pmos)
    assert [c.gate for c in order.columns if c.nmos is None] == ["A"]
    assert order.breaks == order.bound == 0


def test_slots_pass_under_a_single_strip_column():
    a1, a2, b = devices("nmos", "A:Y-n1 A:n1-n2 B:n2-VSS")
    pa, pb = devices("pmos", "A:Y-VDD B:Y-VDD")
    columns = (Column("A", a1, pa, ("Y", "n1"), ("VDD", "Y")),
               Column("A", a2, None, ("n1", "n2"), None),
               Column("B", b, pb, ("n2", "VSS"), ("Y", "VDD")))
    order = Order(columns, 0, 0, True, 0, 0)
    assert order.sequence() == (Diffusion(("Y",), ("VDD",)), columns[0],
                                Diffusion(("n1",), ("Y",)), columns[1],
                                Diffusion(("n2",), ("Y",)), columns[2],
                                Diffusion(("VSS",), ("VDD",)))


def test_slots_break_after_the_last_device_of_a_strip():
    a1, a2, c = devices("nmos", "A:Y-n1 A:n1-n2 C:n2-VSS")
    pa, pb = devices("pmos", "A:Y-VDD B:Y-VDD")
    columns = (Column("A", a2, None, ("n2", "n1"), None),
               Column("A", a1, pa, ("n1", "Y"), ("VDD", "Y")),
               Column("C", c, None, ("VSS", "n2"), None),
               Column("B", None, pb, None, ("VDD", "Y")))
    order = Order(columns, 1, 1, False, 0, 0)
    assert [(item.nmos, item.pmos) for item in order.sequence()[0::2]] == [
        (("n2",), ()),
        (("n1",), ("VDD",)),
        (("Y", "VSS"), ("Y", "VDD")),
        (("n2",), ("VDD",)),
        ((), ("Y",)),
    ]


# -----------------------------------------------------------------------------
# Input order and repeatability
# -----------------------------------------------------------------------------

def test_reversed_input_gives_the_same_order():
    rng = random.Random(3)
    cases = [GREEDY_MISS, ABOVE_BOUND,
             (devices("nmos", "A:Y-n1 B:n1-VSS C:n1-VSS B:Y-n2 C:n2-VSS"),
              devices("pmos", "A:Y-p1 B:p1-VDD C:p1-VDD B:Y-p2 C:p2-VDD"))]
    cases += [series_parallel(rng, leaves=rng.randint(4, 9), inputs="abcd", inverted=0.3) for _ in range(6)]
    for nmos, pmos in cases:
        forward = order_columns(nmos, pmos)
        backward = order_columns(nmos[::-1], pmos[::-1])
        assert backward.breaks == forward.breaks
        assert backward == forward


def test_order_does_not_follow_hash_seed():
    script = ("from jerkfree.networks.euler import order_columns\n"
              "from jerkfree.networks.network import Device\n"
              "n = [Device('nmos', g, d, s, 0.74) for g, d, s in "
              "[('a', 'Y', 'n2'), ('b_n', 'n2', 'n3'), ('c', 'n3', 'n1'), ('d', 'n1', 'VSS'), ('b', 'b_n', 'VSS')]]\n"
              "p = [Device('pmos', g, d, s, 1.12) for g, d, s in "
              "[('b', 'Y', 'p1'), ('d', 'p1', 'p2'), ('b_n', 'p2', 'VDD'), ('c', 'Y', 'VDD'), ('b', 'b_n', 'VDD')]]\n"
              "print(order_columns(n, p, limit=1000).sequence())\n")
    printed = []
    for seed in ("1", "2"):
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                                env={**os.environ, "PYTHONHASHSEED": seed})
        printed.append(result.stdout)
    assert printed[0] == printed[1] != ""


# -----------------------------------------------------------------------------
# Cross-check against every column order
# -----------------------------------------------------------------------------

def fewest_breaks(strip):
    """Least breaks of a strip's device sequence over every orientation of every device."""
    best = None
    for turns in itertools.product((False, True), repeat=len(strip)):
        nets = [(d.source, d.drain) if turn else (d.drain, d.source) for d, turn in zip(strip, turns)]
        breaks = strip_breaks(nets)
        best = breaks if best is None else min(best, breaks)
    return best or 0


def brute_force(nmos, pmos):
    """Least breaks over every pairing of devices into columns, every column order and orientation."""
    pairings = []
    for gate in sorted({d.gate for d in nmos} | {d.gate for d in pmos}):
        n_devices = [d for d in nmos if d.gate == gate]
        p_devices = [d for d in pmos if d.gate == gate]
        few, many, flip = (p_devices, n_devices, False) if len(n_devices) >= len(p_devices) else \
                          (n_devices, p_devices, True)
        ways = []
        for pick in itertools.permutations(range(len(many)), len(few)):
            pairs = [(many[i], few[j]) for j, i in enumerate(pick)]
            pairs += [(many[i], None) for i in range(len(many)) if i not in pick]
            ways.append([(b, a) if flip else (a, b) for a, b in pairs])
        pairings.append(ways)
    best = None
    for choice in itertools.product(*pairings):
        columns = [column for part in choice for column in part]
        for sequence in itertools.permutations(columns):
            # the orientations of the two strips are independent once the columns are in place
            breaks = fewest_breaks([n for n, _ in sequence if n]) + fewest_breaks([p for _, p in sequence if p])
            best = breaks if best is None else min(best, breaks)
    return best


def random_strips(rng):
    gates = "abc"[:rng.randint(1, 3)]

    def strip(kind, nets):
        found = []
        for _ in range(rng.randint(1, 4)):
            drain, source = rng.choice(nets), rng.choice(nets)
            if drain == source and rng.random() < 0.8:
                source = nets[(nets.index(drain) + 1) % len(nets)]
            found.append(Device(kind, rng.choice(gates), drain, source, WIDTHS[kind]))
        return found

    return (strip("nmos", ["Y", "VSS", "n1", "n2"][:rng.randint(2, 4)]),
            strip("pmos", ["Y", "VDD", "p1", "p2"][:rng.randint(2, 4)]))


def test_matches_brute_force_on_small_networks():
    rng = random.Random(2024)
    checked = 0
    while checked < 120:
        nmos, pmos = random_strips(rng) if checked % 2 else series_parallel(rng, rng.randint(2, 4), "abc", 0.3)
        gates = {d.gate for d in nmos} | {d.gate for d in pmos}
        if sum(max(sum(d.gate == g for d in nmos), sum(d.gate == g for d in pmos)) for g in gates) > 5:
            continue
        order = order_columns(nmos, pmos, limit=100000)
        check_order(order, nmos, pmos)
        assert order.optimal
        assert order.breaks == brute_force(nmos, pmos), (nmos, pmos)
        short = order_columns(nmos, pmos, limit=0)
        assert short.breaks >= order.breaks
        assert short.optimal == (short.breaks == order.bound)
        checked += 1


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

def test_device_of_the_other_kind():
    nmos = devices("nmos", "A:Y-VSS") + devices("pmos", "B:Y-VDD")
    with pytest.raises(OrderError, match=r"nmos item 1 \(gate 'B'\) is of kind 'pmos'"):
        order_columns(nmos, devices("pmos", "A:Y-VDD"))


def test_empty_network():
    with pytest.raises(OrderError, match="pmos network is empty"):
        order_columns(devices("nmos", "A:Y-VSS"), [])
    with pytest.raises(OrderError, match="nmos network is missing"):
        order_columns(None, devices("pmos", "A:Y-VDD"))


def test_empty_names():
    with pytest.raises(OrderError, match="pmos item 0 has an empty source net"):
        order_columns(devices("nmos", "A:Y-VSS"), [Device("pmos", "A", "Y", "", 1.12)])
    with pytest.raises(OrderError, match="nmos item 1 has an empty gate net"):
        order_columns(devices("nmos", "A:Y-n1") + [Device("nmos", " ", "n1", "VSS", 0.74)],
                      devices("pmos", "A:Y-VDD"))


def test_item_that_is_not_a_device():
    with pytest.raises(OrderError, match="nmos item 0 is not a Device"):
        order_columns([("A", "Y", "VSS")], devices("pmos", "A:Y-VDD"))


@pytest.mark.parametrize("limit", [-1, 1.5, None, True])
def test_bad_limit(limit):
    with pytest.raises(OrderError, match="search limit"):
        order_columns(devices("nmos", "A:Y-VSS"), devices("pmos", "A:Y-VDD"), limit=limit)


@pytest.mark.parametrize("starts", [0, -2, 2.0, None, True])
def test_bad_starts(starts):
    with pytest.raises(OrderError, match="greedy starts"):
        order_columns(devices("nmos", "A:Y-VSS"), devices("pmos", "A:Y-VDD"), starts=starts)
