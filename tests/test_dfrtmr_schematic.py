# -----------------------------------------------------------------------------
# test_dfrtmr_schematic.py    Separation of the je_dfrtmr_1 copies
# -----------------------------------------------------------------------------

from itertools import combinations
from pathlib import Path
from typing import NamedTuple

import pytest

from jerkfree.switchlevel import NetlistError, read_netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "je_dfrtmr_1" / "je_dfrtmr_1.spice"
CASES = ROOT / "tests" / "cases" / "dfrtmr"

PINS = ("clk", "d", "reset_b", "q", "vdd", "vss")
INPUTS = ("clk", "d", "reset_b")
OUTPUT = "q"
RAILS = ("vdd", "vss")


class CopyFault(Exception):
    pass


class Split(NamedTuple):
    voter: list         # devices of the group that drives Q
    inputs: tuple       # nets that the voter reads
    copies: list        # device lists, one for each voter input in that order


def channel_groups(circuit):
    """Group of every net that a source or drain reaches, joined through channels but not rails."""
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in circuit.transistors:
        ends = [net for net in (device.drain, device.source) if net not in RAILS]
        for net in ends:
            parent.setdefault(net, net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    return {net: root(net) for net in parent}


def split(circuit):
    """Voter and copies of the cell, found from the connections alone. CopyFault names the first fault."""
    name = circuit.net
    pins = tuple(pin.lower() for pin in circuit.pins)
    if pins != PINS:
        raise CopyFault(f"pins are {' '.join(circuit.pins)}, not {' '.join(pin.upper() for pin in PINS)}")

    # pins on channels
    for device in circuit.transistors:
        for end, net in (("drain", device.drain), ("source", device.source)):
            if net in INPUTS:
                raise CopyFault(f"{name(net)} reaches the {end} of {device.name}")
        if device.drain in RAILS and device.source in RAILS:
            raise CopyFault(f"{device.name} runs from rail to rail")

    # channel-connected groups
    group = channel_groups(circuit)
    members = {}
    for device in circuit.transistors:
        end = device.drain if device.drain not in RAILS else device.source
        members.setdefault(group[end], []).append(device)
    for device in circuit.transistors:
        if device.gate not in RAILS and device.gate not in INPUTS and device.gate not in group:
            raise CopyFault(f"{name(device.gate)} drives the gate of {device.name} but no device drives it")

    # voter
    if OUTPUT not in group:
        raise CopyFault("no device drives Q")
    voter = group[OUTPUT]
    inputs = tuple(sorted({device.gate for device in members[voter]}))
    if len(inputs) != 3:
        raise CopyFault(f"the voter reads {len(inputs)} nets ({', '.join(map(name, inputs))}), not 3")
    for net in inputs:
        if net in INPUTS or net in RAILS or group[net] == voter:
            raise CopyFault(f"the voter reads {name(net)}, which no copy drives")
    for key, devices in members.items():
        for device in devices:
            if key != voter and device.gate in group and group[device.gate] == voter:
                raise CopyFault(f"{device.name} outside the voter reads the voter net {name(device.gate)}")

    # groups behind each voter input
    reads = {key: {group[device.gate] for device in devices if device.gate in group}
             for key, devices in members.items()}
    cones = []
    for net in inputs:
        cone, waiting = set(), [group[net]]
        while waiting:
            key = waiting.pop()
            if key not in cone:
                cone.add(key)
                waiting += reads[key]
        cones.append(cone)
    for (first, one), (second, other) in combinations(zip(inputs, cones), 2):
        shared = sorted(name(net) for net, key in group.items() if key in one & other)
        if shared:
            raise CopyFault(f"the copies behind {name(first)} and {name(second)} share {', '.join(shared)}")

    # copies joined through gates
    copy_of = {}
    for start in members:
        if start == voter or start in copy_of:
            continue
        copy_of[start], waiting = start, [start]
        while waiting:
            key = waiting.pop()
            neighbours = reads[key] | {other for other in members if key in reads[other]}
            for other in neighbours - {voter}:
                if other not in copy_of:
                    copy_of[other] = start
                    waiting.append(other)
    roots = sorted(set(copy_of.values()))
    if len(roots) != 3:
        raise CopyFault(f"the groups outside the voter form {len(roots)} copies, not 3")
    if sorted(copy_of[group[net]] for net in inputs) != roots:
        raise CopyFault("the voter inputs do not come one from each copy")

    copies = []
    for net in inputs:
        keys = [key for key in members if copy_of.get(key) == copy_of[group[net]]]
        copies.append([device for key in keys for device in members[key]])
    return Split(members[voter], tuple(map(name, inputs)), copies)


def check(path):
    return split(read_netlist(path))


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def test_schematic_keeps_copies_apart():
    cell = check(SCHEMATIC)
    assert cell.inputs == ("q1n", "q2n", "q3n")
    assert len(cell.voter) == 10
    assert [len(devices) for devices in cell.copies] == [28, 28, 28]


def test_copies_hold_their_own_nets():
    cell = check(SCHEMATIC)
    for index, devices in enumerate(cell.copies, 1):
        nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
        assert {net[1] for net in nets if net not in PINS} == {str(index)}


def test_copies_found_without_net_names(tmp_path):
    names = {}

    def renamed(line):
        if not line.startswith("M"):
            return line
        fields = line.split()
        for index in range(1, 4):
            if fields[index].lower() not in PINS:
                fields[index] = names.setdefault(fields[index], f"net{len(names)}")
        return " ".join(fields)

    path = tmp_path / "je_dfrtmr_1.spice"
    path.write_text("\n".join(map(renamed, SCHEMATIC.read_text().splitlines())) + "\n")
    cell = check(path)
    assert len(names) == 46
    assert [len(devices) for devices in cell.copies] == [28, 28, 28]


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("d_on_pass_gate", "D reaches the (drain|source) of MN4"),
    ("shared_clock", "the copies behind q1n and q2n share c1n, c1p"),
])
def test_planted_copy_is_refused(case, reason):
    with pytest.raises(CopyFault, match=reason):
        check(CASES / f"{case}.spice")


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        check(tmp_path / "je_dfrtmr_1.spice")


def test_garbled_line_raises(tmp_path):
    path = tmp_path / "je_dfrtmr_1.spice"
    path.write_text(SCHEMATIC.read_text().replace("MN9 q1 c1p m1n VSS sg13_lv_nmos", "MN9 q1 c1p m1n"))
    with pytest.raises(NetlistError, match="line 18: too few fields"):
        check(path)
