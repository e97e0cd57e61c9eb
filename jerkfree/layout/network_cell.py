# -----------------------------------------------------------------------------
# network_cell.py    Combinational cells laid out from their networks
# -----------------------------------------------------------------------------

import math
import random
from dataclasses import dataclass

import klayout.db as db

from ..networks.euler import Column, Order, OrderError, order_columns, strip_breaks
from ..networks.network import SUPPLIES
from .generator import DBU, Break, Gate, LayoutError, RowCell, Slot, _um
from .router import HISTORY, KEEPOUT, Candidate, Grid, Net, Router, Shape, Spacing, Terminal, Upper
from .stages import cell_inputs, stage_devices

ORIGIN = 0.26                       # first slot x, um; pSD.c needs 0.26
SPREADS = (0.0, 0.085, 0.17)        # extra slot-to-gate distance tried, um
WIDENINGS = 4                       # slots widened one by one where routes clash
WIDEN = 0.17                        # um added on each side of such a slot
FILL_PASSES = 4


def _snap(value):
    return round(round(value / 0.005) * 0.005, 4)


# -----------------------------------------------------------------------------
# Columns from the Euler order
# -----------------------------------------------------------------------------

def columns(devices, split=False):
    """Slots, gates and breaks, left to right, in the order with the fewest diffusion breaks.
    With split, neighbouring columns of one strip each share one column."""
    nmos = [device for device in devices if device.kind == "nmos"]
    pmos = [device for device in devices if device.kind == "pmos"]
    try:
        if not nmos or not pmos:
            raise OrderError("a column order needs devices in both strips")
        order = order_columns(nmos, pmos)
    except OrderError as error:
        raise LayoutError(str(error)) from None
    if split:
        order = folded(order)
    return _items(order.sequence()), order


def folded(order):
    """Each column with a device in one strip only is merged with a neighbour that has a device
    in the other strip only. Each strip keeps its order of devices, so no break is added."""
    merged = []
    for column in order.columns:
        last = merged[-1] if merged else None
        if last is not None and _single(last) and _single(column) and bool(last.nmos) != bool(column.nmos):
            n_side, p_side = (last, column) if last.nmos else (column, last)
            merged[-1] = Column(n_side.gate, n_side.nmos, p_side.pmos, n_side.n_nets, p_side.p_nets)
            continue
        merged.append(column)
    return Order(tuple(merged), order.n_breaks, order.p_breaks, order.optimal, order.bound, order.expanded)


def listed_columns(devices, names):
    """Columns in the order that a layout source lists by gate net: "g" for a full column, "a/b"
    for a split column with the nMOS gated by a and the pMOS by b, "a/" or "/b" for one strip.
    The devices are taken in the order with the fewest breaks, and where two orders tie, with
    the fewest columns whose two devices reach one net from opposite sides."""
    if isinstance(names, str):
        raise LayoutError(f"listed columns must be a sequence of gate nets, not {names!r}")
    wanted = []
    for position, name in enumerate(names):
        if not isinstance(name, str) or name.count("/") > 1 or not name.strip("/"):
            raise LayoutError(f"listed column {position} is not a gate net or a pair a/b: {name!r}")
        n_gate, _, p_gate = name.partition("/") if "/" in name else (name, "", name)
        wanted.append((n_gate or None, p_gate or None))
    pools = {}
    for kind, side in (("nmos", 0), ("pmos", 1)):
        pools[kind] = [device for device in devices if device.kind == kind]
        listed = sorted(pair[side] for pair in wanted if pair[side])
        present = sorted(device.gate for device in pools[kind])
        if listed != present:
            raise LayoutError(f"the listed {kind} gates {' '.join(listed)} are not the {kind} devices' gates "
                              f"{' '.join(present)}")
    columns = _listed_search(wanted, pools["nmos"], pools["pmos"])
    order = Order(tuple(columns), strip_breaks([column.n_nets for column in columns]),
                  strip_breaks([column.p_nets for column in columns]), False, 0, 0)
    return _items(order.sequence())


def _listed_search(wanted, nmos, pmos):
    best = {}
    break_cost = len(wanted) + 1

    def options(pool, gate, used):
        if gate is None:
            return [(None, None, used)]
        found, seen = [], set()
        for index, device in enumerate(pool):
            if used >> index & 1 or device.gate != gate:
                continue
            for nets in ((device.drain, device.source), (device.source, device.drain)):
                if (nets, device.width) not in seen:
                    seen.add((nets, device.width))
                    found.append((device, nets, used | 1 << index))
        return found

    def search(position, n_used, p_used, n_end, p_end):
        if position == len(wanted):
            return 0, ()
        key = (position, n_used, p_used, n_end, p_end)
        if key in best:
            return best[key]
        n_gate, p_gate = wanted[position]
        found = (math.inf, None)
        for n_device, n_nets, n_next in options(nmos, n_gate, n_used):
            for p_device, p_nets, p_next in options(pmos, p_gate, p_used):
                # a break outweighs any count of crossed columns
                cost = 0
                if n_nets:
                    cost += break_cost * (n_end is not None and n_nets[0] != n_end)
                if p_nets:
                    cost += break_cost * (p_end is not None and p_nets[0] != p_end)
                if n_nets and p_nets and (n_nets[0] == p_nets[1] or n_nets[1] == p_nets[0]) and p_nets[0] != p_nets[1]:
                    cost += 1
                rest_cost, rest = search(position + 1, n_next, p_next, n_nets[1] if n_nets else n_end,
                                         p_nets[1] if p_nets else p_end)
                if rest is not None and cost + rest_cost < found[0]:
                    column = Column(n_gate or p_gate, n_device, p_device, n_nets, p_nets)
                    found = (cost + rest_cost, (column,) + rest)
        best[key] = found
        return found

    _, columns = search(0, 0, 0, None, None)
    if columns is None:
        raise LayoutError("the listed columns hold no order of the devices")
    return list(columns)


def _single(column):
    return (column.nmos is None) != (column.pmos is None)


def joined_columns(groups, split=False):
    """Each stage in its own Euler order, stages side by side, sharing a slot where the nets agree."""
    parts = []
    for group in groups:
        part = columns(group, split)[0]
        if parts and _same_slot(parts[-1][-1], _flipped(part)[0]) and not _same_slot(parts[-1][-1], part[0]):
            part = _flipped(part)
        parts.append(part)
    return _join(parts)


def _join(parts):
    items = []
    for part in parts:
        if items:
            if _same_slot(items[-1], part[0]):
                part = part[1:]
            else:
                items.append(Break())
        items += part
    return items


def inverters_at_ends(groups, count=4, split=False):
    """Input inverters at the row ends, each beside a gate that it drives: the stages go in a
    column order whose end columns read the inverted nets. Up to two inverters."""
    inverters = _inverters(groups)
    core = [device for group in groups if group not in inverters for device in group]
    if not inverters or not core or len(inverters) > 2:
        return []
    outputs = [group[0].drain for group in inverters]
    found = []
    for body in [columns(core, split)[0]] + shuffled_orders(core, SHUFFLED * 8, split=split):
        gates = [item.net for item in body if isinstance(item, Gate)]
        for ends in (outputs, outputs[::-1]):
            if gates[0] != ends[0] or (len(ends) == 2 and gates[-1] != ends[-1]):
                continue
            # the output faces its gate, unless turning an inverter round shares its supply slot
            left = _inverter(inverters[outputs.index(ends[0])])
            right = _flipped(_inverter(inverters[outputs.index(ends[-1])])) if len(ends) == 2 else None
            variants = [_join([first, body] + ([last] if last else []))
                        for first in (left, _flipped(left)) for last in ((right, _flipped(right)) if right else (None,))]
            fewest = min(sum(isinstance(item, Break) for item in items) for items in variants)
            found += [items for items in variants if sum(isinstance(item, Break) for item in items) == fewest]
            break
        if len(found) >= count:
            break
    return found[:count]


def _inverters(groups):
    return [group for group in groups if len(group) == 2 and group[0].drain.endswith("_n")
            and group[0].source in ("VSS", "VDD")]


def _inverter(group):
    """Supply slot, gate and output slot of one input inverter."""
    nmos, pmos = (group[0], group[1]) if group[0].kind == "nmos" else (group[1], group[0])
    return [Slot("VSS", "VDD"), Gate(nmos.gate, nmos.width, pmos.width), Slot(nmos.drain, nmos.drain)]


def shuffled_orders(devices, count, seed=1, split=False):
    """Other column orders of the same columns, built greedily with seeded tie-breaks. The Euler
    search finds the fewest breaks but only one order, and the order decides which nets have to
    cross, so these give the router more to try."""
    base = columns(devices)[1]
    pool = [(column.gate, column.nmos, column.pmos) for column in base.columns]
    generator = random.Random(seed)
    found, orders = set(), []
    for _ in range(count * 20):
        remaining = list(pool)
        generator.shuffle(remaining)
        placed, n_end, p_end = [], None, None
        while remaining:
            best, choices = -1, []
            for index, (gate, nmos, pmos) in enumerate(remaining):
                for flip in (False, True):
                    n_nets = _ends(nmos, flip)
                    p_nets = _ends(pmos, flip)
                    score = (n_nets is not None and n_nets[0] == n_end) + (p_nets is not None and p_nets[0] == p_end)
                    if score > best:
                        best, choices = score, []
                    if score == best:
                        choices.append((index, n_nets, p_nets))
            index, n_nets, p_nets = generator.choice(choices)
            gate, nmos, pmos = remaining.pop(index)
            placed.append(Column(gate, nmos, pmos, n_nets, p_nets))
            n_end = n_nets[1] if n_nets else n_end
            p_end = p_nets[1] if p_nets else p_end
        key = tuple((column.gate, column.n_nets, column.p_nets) for column in placed)
        if key in found:
            continue
        found.add(key)
        n_breaks = strip_breaks([column.n_nets for column in placed])
        p_breaks = strip_breaks([column.p_nets for column in placed])
        orders.append((n_breaks + p_breaks, len(orders), Order(tuple(placed), n_breaks, p_breaks, False, 0, 0)))
    return [_items((folded(order) if split else order).sequence()) for _, _, order in sorted(orders)[:count]]


def _ends(device, flip):
    if device is None:
        return None
    return (device.source, device.drain) if flip else (device.drain, device.source)


def _copied(item):
    if isinstance(item, Slot):
        return Slot(item.nmos, item.pmos)
    if isinstance(item, Gate):
        return Gate(item.net, item.nmos, item.pmos, item.pmos_net)
    return Break()


def _flipped(items):
    return [_copied(item) for item in reversed(items)]


def _same_slot(a, b):
    return a.nmos == b.nmos and a.pmos == b.pmos


def _items(sequence):
    gates = [item for item in sequence[1::2]]
    items = []
    for index, diffusion in enumerate(sequence[0::2]):
        left = gates[index - 1] if index > 0 else None
        right = gates[index] if index < len(gates) else None
        n_present = bool((left and left.nmos) or (right and right.nmos))
        p_present = bool((left and left.pmos) or (right and right.pmos))
        n_nets = diffusion.nmos if n_present else ()
        p_nets = diffusion.pmos if p_present else ()
        if len(n_nets) == 2 or len(p_nets) == 2:
            items.append(Slot(n_nets[0] if n_nets else None, p_nets[0] if p_nets else None))
            items.append(Break())
            items.append(Slot(n_nets[-1] if n_nets else None, p_nets[-1] if p_nets else None))
        else:
            items.append(Slot(n_nets[0] if n_nets else None, p_nets[0] if p_nets else None))
        if right is not None:
            split = right.nmos and right.pmos and right.pmos.gate != right.nmos.gate
            items.append(Gate(right.nmos.gate if right.nmos else right.gate, right.nmos.width if right.nmos else None,
                              right.pmos.width if right.pmos else None, right.pmos.gate if split else None))
    return items


def _mark_contacts(items, devices, pins):
    """A slot needs contacts unless it only joins two devices in series."""
    gate_nets = {device.gate for device in devices}
    uses = {}
    for item in items:
        if isinstance(item, Slot):
            for net in (item.nmos, item.pmos):
                if net:
                    uses[net] = uses.get(net, 0) + 1
    needed = lambda net: bool(net) and (net in SUPPLIES or net in gate_nets or net in pins or uses[net] > 1)
    for item in items:
        if isinstance(item, Slot):
            # every slot keeps the contacted pitch, so a gate pad never meets its neighbour
            item.contacted = True
            item.n_needed = needed(item.nmos)
            item.p_needed = needed(item.pmos)


# -----------------------------------------------------------------------------
# Routing problem
# -----------------------------------------------------------------------------

class _Problem:
    def __init__(self, cell, devices, pins, metal2=False, trunks=None, outer=False):
        self.cell = cell
        self.metal2 = metal2
        self.outer = outer          # gates may also be contacted under and over the strips
        self.trunks = dict(trunks or {})
        self.rules = cell.rules
        self.template = cell.template
        self.devices = devices
        self.pins = pins
        rule, template = self.rules, self.template
        self.half = rule["M1_a"] / 2
        self.contact = rule["Cnt_a"] / 2
        self.cap = self.contact + rule["M1_c1"]
        self.enclosure = self.contact + rule["Cnt_c"]
        self.pad = self.contact + rule["Cnt_d"]
        self.landing = _snap(rule["V1_a"] / 2 + rule["V1_c"] + 0.0049)
        self.n_top = template.nwell_bottom - rule["NW_d"]
        self.p_bottom = template.nwell_bottom + rule["NW_c"]
        self.channel = template.nwell_bottom + (rule["NW_c"] - rule["NW_d"]) / 2
        self.activ = db.Region(cell.cell.shapes(cell.layers["Activ"])).merged()

    # -------------------------------------------------------------------------
    # Grid
    # -------------------------------------------------------------------------

    def rows(self, n_width, p_width):
        """Metal1 rows: one under the nMOS strip, contact rows that fit the narrowest device of
        each strip, three in the channel and one over the pMOS strip, a Metal1 pitch apart where
        they can be."""
        rule, template = self.rules, self.template
        pitch = rule["M1_a"] + rule["M1_b"]
        under = template.vss_rail[1] + rule["M1_e"] + self.half
        top = template.vdd_rail[0] - rule["M1_e"] - self.half
        n_low = max(under + pitch, self.n_top - n_width + self.enclosure)
        n_high = self.n_top - self.enclosure
        p_low = self.p_bottom + self.enclosure
        p_high = min(self.p_bottom + p_width - self.enclosure, top - pitch)
        rows = [under, n_low, n_high, n_high + pitch, self.channel, p_low - pitch, p_low, p_high, top]
        for first, last in ((n_low, n_high), (p_low, p_high)):
            y = first + pitch
            while y <= last - pitch + 1e-6:
                rows.append(y)
                y += pitch
        # a Metal1 row within 0.05 um of a Metal2 track moves onto the track
        tracks = self.tracks()
        rows = {_snap(row) for row in rows if all(abs(row - track) > 0.05 for track in tracks)}
        return [0.0] + sorted(rows | set(tracks)) + [template.height]

    def tracks(self):
        """Metal2 tracks a Metal2 pitch apart, from the lowest Via1 whose Metal1 pad keeps the wide
        spacing to the VSS rail to the highest that keeps it to the VDD rail."""
        if not self.metal2:
            return []
        rule, template = self.rules, self.template
        pad = _snap(rule["V1_a"] / 2 + rule["V1_c"] + 0.0049)
        low = template.vss_rail[1] + rule["M1_e"] + pad
        high = template.vdd_rail[0] - rule["M1_e"] - pad
        pitch = rule["Mn_a"] + rule["Mn_b"] + 0.01
        count = int((high - low) / pitch + 1e-6)
        return [_snap(low + index * pitch) for index in range(count + 1)]

    def columns(self, right):
        xs = {_snap(x) for x in self.cell.x.values()}
        for name, x in self.cell.x.items():
            if name.startswith("g"):
                xs.update(_snap(x + offset) for offset in self.gate_offsets())
        pitch = self.template.site_width
        # nothing may come nearer the cell edge than half the Metal1 space
        edge = self.landing + self.rules["M1_b"] / 2
        k = 1
        while k * pitch <= right - edge + 1e-6:
            xs.add(_snap(k * pitch))
            k += 1
        merged = []
        for x in sorted(xs):
            if not merged or x - merged[-1] > 0.02:
                merged.append(x)
        return merged

    def upper(self, rows, xs=()):
        """Metal2 along the given rows, and up and down the site columns between them, with Via1
        pads that meet the enclosure rules."""
        if not self.metal2:
            return None
        rule = self.rules
        cut = rule["V1_a"] / 2
        pitch = self.template.site_width
        columns = frozenset(index for index, x in enumerate(xs) if abs(x / pitch - round(x / pitch)) < 1e-6)
        return Upper(rows=frozenset(rows), half=rule["Mn_a"] / 2, cut=cut, columns=columns,
                     metal1=(_snap(cut + rule["V1_c1"]), _snap(cut + rule["V1_c"] + 0.0049)),
                     metal2=(_snap(cut + rule["M2_c1"]), _snap(cut + rule["Mn_c"] + 0.0024)))

    # -------------------------------------------------------------------------
    # Terminals
    # -------------------------------------------------------------------------

    def _inside(self, box):
        need = db.Region(db.Box(_um(box[0]), _um(box[1]), _um(box[2]), _um(box[3])))
        return (need - self.activ).is_empty()

    def _clear_of_activ(self, box, space):
        grown = db.Region(db.Box(_um(box[0] - space) + 1, _um(box[1] - space) + 1,
                                 _um(box[2] + space) - 1, _um(box[3] + space) - 1))
        return (grown & self.activ).is_empty()

    def contact_candidates(self, x, column, rows, ys, strip):
        candidates = []
        for row in rows:
            y = ys[row]
            if (strip == "nmos") != (y < self.template.nwell_bottom):
                continue
            e = self.enclosure
            if not self._inside((x - e, y - e, x + e, y + e)):
                continue
            c, cap, h = self.contact, self.cap, self.half
            contact = Shape("Cont", (x - c, y - c, x + c, y + c), None)
            for metal in ((x - cap, y - h, x + cap, y + h), (x - h, y - cap, x + h, y + cap)):
                candidates.append(Candidate((column, row), (contact, Shape("Metal1", metal, None)), "contact"))
        return candidates

    def gate_offsets(self):
        """Contact offsets from the gate centre: clear of a gate one slot away, and on the slot itself."""
        rule = self.rules
        to_slot = self.contact + rule["Cnt_f"] + rule["Gat_a"] / 2 + self.cell.spread
        room = 2 * to_slot - rule["Gat_a"] / 2 - self.pad - rule["Gat_b"]
        step = int(room / 0.005 + 1e-6) * 0.005
        return (0.0, -step, step, -to_slot, to_slot)

    # -------------------------------------------------------------------------
    # Poly bridges
    # -------------------------------------------------------------------------

    def plan_poly(self, gates):
        """Join gates of one net by poly: in the channel between neighbours, below the nMOS strip
        across any distance where every gate between ends high enough. Returns groups of gate
        indices and the bridge shapes."""
        rule, template = self.rules, self.template
        half_gate, pad = rule["Gat_a"] / 2, self.pad
        parent = list(range(len(gates)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        shapes = []
        self.bridged = {}
        for i in range(len(gates) - 1):
            a, b = gates[i], gates[i + 1]
            if a.net == b.net and not a.split and not b.split:
                box = (a.x - half_gate, self.channel - pad, b.x + half_gate, self.channel + pad)
                shapes.append(Shape("GatPoly", box, a.net))
                for gate in (a, b):
                    shapes += self._reach_channel(gate)
                self.bridged[i] = self.bridged[i + 1] = box
                parent[find(i + 1)] = find(i)

        # a poly track under the nMOS strip and one over the pMOS strip, shared out in pieces:
        # each piece joins two neighbouring gate groups of one net, shortest pieces first
        below = template.substrate_tap[1] + rule["Gat_d"] + half_gate
        above = template.well_tap[0] - rule["Gat_d"] - half_gate
        bottoms = [self.n_top - g.nmos - rule["Gat_c"] if g.nmos else self.p_bottom - rule["Gat_c"] for g in gates]
        tops = [self.p_bottom + g.pmos + rule["Gat_c"] if g.pmos else self.n_top + rule["Gat_c"] for g in gates]
        # a split gate keeps both tracks free for the contact pads of its halves
        clear = {below: lambda k: not gates[k].split and bottoms[k] >= below + half_gate + rule["Gat_b"] - 1e-6,
                 above: lambda k: not gates[k].split and tops[k] <= above - half_gate - rule["Gat_b"] + 1e-6}
        taken = {below: [], above: []}
        pieces = []
        by_net = {}
        for i, gate in enumerate(gates):
            if not gate.split:
                by_net.setdefault(gate.net, []).append(i)
        for net, members in by_net.items():
            heads = sorted({find(i) for i in members}, key=lambda root: min(k for k in members if find(k) == root))
            spans = [[k for k in members if find(k) == root] for root in heads]
            for left_group, right_group in zip(spans, spans[1:]):
                pieces.append((gates[min(right_group)].x - gates[max(left_group)].x, net,
                               max(left_group), min(right_group)))
        for _, net, first, last in sorted(pieces):
            if find(first) == find(last):
                continue
            left, right = gates[first].x - half_gate, gates[last].x + half_gate
            for track in (below, above):
                if any(not clear[track](k) for k in range(first + 1, last) if gates[k].net != net):
                    continue
                if any(left < other_right + rule["Gat_b"] and other_left < right + rule["Gat_b"]
                       and other_net != net for other_left, other_right, other_net in taken[track]):
                    continue
                taken[track].append((left, right, net))
                shapes.append(Shape("GatPoly", (left, track - half_gate, right, track + half_gate), net))
                for i in (first, last):
                    end = bottoms[i] if track == below else tops[i]
                    low, high = (track - half_gate, end) if track == below else (end, track + half_gate)
                    shapes.append(Shape("GatPoly", (gates[i].x - half_gate, low, gates[i].x + half_gate, high), net))
                parent[find(last)] = find(first)
                break

        groups = {}
        for i in range(len(gates)):
            groups.setdefault(find(i), []).append(i)
        return list(groups.values()), shapes

    def _reach_channel(self, gate):
        """Poly that carries a gate in one strip only into the channel."""
        half_gate, pad = self.rules["Gat_a"] / 2, self.pad
        if not gate.nmos:
            return [Shape("GatPoly", (gate.x - half_gate, self.channel - pad, gate.x + half_gate, self.p_bottom),
                          gate.net)]
        if not gate.pmos:
            return [Shape("GatPoly", (gate.x - half_gate, self.n_top, gate.x + half_gate, self.channel + pad),
                          gate.net)]
        return []

    def contact_offsets(self, gx):
        """Gate contact offsets from a gate at gx. Site columns within reach let an input pin sit
        on its own gate contact."""
        offsets = list(self.gate_offsets())
        step, pitch = offsets[2], self.template.site_width
        for k in range(int((gx - step) / pitch), int((gx + step) / pitch) + 2):
            if abs(k * pitch - gx) <= step + 1e-6:
                offsets.append(_snap(k * pitch - gx))
        return offsets

    def contact_shapes(self, x, y):
        """Cont on a gate pad and its Metal1, along and across."""
        c, h, cap = self.contact, self.half, self.cap
        contact = Shape("Cont", (x - c, y - c, x + c, y + c), None)
        along = Shape("Metal1", (x - h, y - cap, x + h, y + cap), None)
        across = Shape("Metal1", (x - cap, y - h, x + cap, y + h), None)
        return contact, (along, across)

    def gate_candidates(self, index, gate, column_of, row, ys):
        rule = self.rules
        gx, y = gate.x, ys[row]
        c, pad, half_gate = self.contact, self.pad, rule["Gat_a"] / 2
        bridge = self.bridged.get(index)
        candidates = []
        for offset in self.contact_offsets(gx):
            x = _snap(gx + offset)
            if bridge and bridge[0] + c + rule["Cnt_d"] - 1e-6 <= x <= bridge[2] - c - rule["Cnt_d"] + 1e-6:
                poly = [Shape("GatPoly", bridge, gate.net)]
            else:
                poly = [Shape("GatPoly", (min(x - pad, gx - half_gate), y - pad, max(x + pad, gx + half_gate), y + pad),
                              gate.net)]
            poly += self._reach_channel(gate)
            contact, metals = self.contact_shapes(x, y)
            candidates += [Candidate((column_of(x), row), tuple(poly) + (contact, metal), "gate") for metal in metals]
        return candidates

    def half_candidates(self, gate, strip, column_of, ys):
        """Contacts on the nMOS or pMOS part of a gate beyond its own strip, under the nMOS strip or
        over the pMOS strip. A split gate is contacted only there, because the channel holds only
        the cut between its two halves."""
        rule, template = self.rules, self.template
        pad, half_gate = self.pad, rule["Gat_a"] / 2
        clear = max(rule["Gat_d"] + pad, rule["Cnt_e"] + self.contact)     # pad centre from any Activ
        gx = gate.x
        if strip == "nmos":
            end = self.n_top - gate.nmos
            low, high = template.substrate_tap[1] + clear, end - clear
            reach = lambda y: (y - pad, max(y + pad, end - rule["Gat_c"]))
        else:
            end = self.p_bottom + gate.pmos
            low, high = end + clear, template.well_tap[0] - clear
            reach = lambda y: (min(y - pad, end + rule["Gat_c"]), y + pad)
        offsets = self.contact_offsets(gx)
        net = gate.net_of(strip)
        candidates = []
        for row, y in enumerate(ys):
            if not low - 1e-6 <= y <= high + 1e-6:
                continue
            for offset in offsets:
                x = _snap(gx + offset)
                # one box from the pad to the end of the half, so that no notch is left between them
                bottom, top = reach(y)
                box = (min(x - pad, gx - half_gate), bottom, max(x + pad, gx + half_gate), top)
                # a pad must keep Gat.d from every diffusion, a wider neighbour's included
                if not self._clear_of_activ(box, rule["Gat_d"]):
                    continue
                poly = (Shape("GatPoly", box, net),)
                contact, metals = self.contact_shapes(x, y)
                candidates += [Candidate((column_of(x), row), poly + (contact, metal), "gate") for metal in metals]
        return candidates

    def pin_candidates(self, columns, rows, ys, xs):
        pitch = self.template.site_width
        landing = self.landing
        candidates = []
        for column in columns:
            x = xs[column]
            if abs(x / pitch - round(x / pitch)) > 1e-6:
                continue
            for row in rows:
                y = ys[row]
                box = (x - landing, y - landing, x + landing, y + landing)
                if not self.metal2:
                    candidates.append(Candidate((column, row), (Shape("Metal1", box, None),), "pin"))
                    continue
                # a block router reaches the pin by Metal2 from above or below, so the Via1 pad it
                # drops and the way to the cell edge stay clear of the cell's own Metal2
                room = self.rules["V1_a"] / 2 + self.rules["M2_c1"]
                for low, high in ((y - room, self.template.height + room), (-room, y + room)):
                    shapes = (Shape("Metal1", box, None), Shape(KEEPOUT, (x - room, low, x + room, high), None))
                    candidates.append(Candidate((column, row), shapes, "pin"))
        return candidates

    # -------------------------------------------------------------------------
    # Nets
    # -------------------------------------------------------------------------

    def build(self, items, right):
        xs = self.columns(right)
        gates = [item for item in items if isinstance(item, Gate)]
        ys = self.rows(min(gate.nmos for gate in gates if gate.nmos), min(gate.pmos for gate in gates if gate.pmos))
        position = {x: i for i, x in enumerate(xs)}
        column_of = lambda x: position[min(xs, key=lambda value: abs(value - x))]
        signal_rows = [row for row in range(1, len(ys) - 1)]
        rails = {0: "VSS", len(ys) - 1: "VDD"}
        tracks = self.tracks()
        self.trunk_rows, self.trunk_reach, spans = {}, {}, {}
        for net, track in self.trunks.items():
            if isinstance(track, tuple) and len(track) != 2:
                raise LayoutError(f"{self.cell.name}: trunk of {net} is {track!r}, not a track or (track, side)")
            track, side = track if isinstance(track, tuple) else (track, None)
            if side not in (None, "left", "right"):
                raise LayoutError(f"{self.cell.name}: trunk of {net} enters from {side!r}, not left or right")
            if not isinstance(track, int) or not 0 <= track < len(tracks):
                raise LayoutError(f"{self.cell.name}: trunk of {net} is on Metal2 track {track}, "
                                  f"but the row holds tracks 0 to {len(tracks) - 1}")
            row = ys.index(tracks[track])
            if row + len(ys) in rails:
                raise LayoutError(f"{self.cell.name}: trunks of {rails[row + len(ys)]} and {net} share track {track}")
            rails[row + len(ys)] = net
            self.trunk_rows[net] = row
            if side:
                # a trunk that ends in this cell owns its track only from its edge to past its last terminal
                reach = self.terminal_reach(items, net, side)
                self.trunk_reach[net] = (-1.0, reach) if side == "left" else (reach, right + 1.0)
                spans[row + len(ys)] = ((0, column_of(reach)) if side == "left" else (column_of(reach), len(xs) - 1))
        grid = Grid(xs, ys, self.half, rails, self.upper([ys.index(y) for y in tracks], xs), spans)
        self.ys, self.xs = ys, xs

        terminals = {}
        for index, gate in enumerate(gates):
            gate.name = f"g{index}"
        groups, self.poly = self.plan_poly(gates)
        fixed = self.fixed(gates, right)
        spacing = Spacing(self.rules)
        channel = ys.index(_snap(self.channel))
        for group in groups:
            if gates[group[0]].split:
                gate = gates[group[0]]
                for strip in ("nmos", "pmos"):
                    net = gate.net_of(strip)
                    found = _clear_candidates(self.half_candidates(gate, strip, column_of, ys), net, fixed, spacing)
                    if not found:
                        raise LayoutError(f"{self.cell.name}: no place for a contact on the {strip} half of "
                                          f"split gate {gate.name} ({net})")
                    terminals.setdefault(net, []).append(Terminal(f"{gate.name}{strip[0]} gate", found))
                continue
            net = gates[group[0]].net
            found = []
            for index in group:
                outer = []
                if self.outer:
                    for strip in ("nmos", "pmos"):
                        if getattr(gates[index], strip):
                            outer += self.half_candidates(gates[index], strip, column_of, ys)
                found += _clear_candidates(self.gate_candidates(index, gates[index], column_of, channel, ys) + outer,
                                           net, fixed, spacing)
            if not found:
                raise LayoutError(f"{self.cell.name}: no place for a contact on the gates of {net} "
                                  f"({', '.join(gates[i].name for i in group)})")
            terminals.setdefault(net, []).append(Terminal(f"{'+'.join(gates[i].name for i in group)} gate", found))

        slots = 0
        for item in items:
            if isinstance(item, Slot):
                name = f"s{slots}"
                slots += 1
                x = self.cell.x[name]
                for net, strip, needed in ((item.nmos, "nmos", item.n_needed), (item.pmos, "pmos", item.p_needed)):
                    if net and needed:
                        found = self.contact_candidates(x, column_of(x), signal_rows, ys, strip)
                        if not found:
                            raise LayoutError(f"{self.cell.name}: no contact row fits the {strip} diffusion "
                                              f"of {net} at {name}")
                        terminals.setdefault(net, []).append(Terminal(f"{name} {strip}", found))

        pin_columns = list(range(len(xs)))
        for net in self.pins:
            terminals.setdefault(net, []).append(
                Terminal("pin", self.pin_candidates(pin_columns, signal_rows, ys, xs)))

        nets = []
        for name, found in terminals.items():
            for terminal in found:
                terminal.candidates = [Candidate(candidate.node,
                                                 tuple(Shape(shape.layer, shape.box, name) for shape in candidate.shapes),
                                                 candidate.kind)
                                       for candidate in terminal.candidates]
            rail = {"VSS": 0, "VDD": len(ys) - 1}.get(name)
            if name in self.trunk_rows:
                rail = self.trunk_rows[name] + len(ys)
            if len(found) < 2 and rail is None:
                continue
            nets.append(Net(name, found, rail))
        return grid, nets, fixed

    def terminal_reach(self, items, net, side, margin=1.0):
        """x past the farthest gate or diffusion of net from the side that its trunk comes from."""
        found = [item.x for item in items if isinstance(item, Gate) and net in (item.net_of("nmos"), item.net_of("pmos"))]
        found += [item.x for item in items if isinstance(item, Slot) and net in (item.nmos, item.pmos)]
        if not found:
            raise LayoutError(f"{self.cell.name}: trunk of {net} ends in this cell, which has no device on it")
        return _snap(max(found) + margin) if side == "left" else _snap(min(found) - margin)

    def fixed(self, gates, right):
        """Rails, the gates as drawn and the poly bridges: shapes that every route must keep clear of."""
        template = self.template
        shapes = []
        for net, rail in (("VSS", template.vss_rail), ("VDD", template.vdd_rail)):
            shapes.append(Shape("Metal1", (-1.0, rail[0], right + 1.0, rail[1]), net))
        shapes += self.poly
        half = self.rules["Mn_a"] / 2
        for net, row in self.trunk_rows.items():
            y = self.ys[row]
            low, high = self.trunk_reach.get(net, (-1.0, right + 1.0))
            shapes.append(Shape("Metal2", (low, y - half, high, y + half), net))
        by_x = {round(gate.x, 4): gate for gate in gates}
        for drawn in self.cell.cell.shapes(self.cell.layers["GatPoly"]).each():
            b = drawn.bbox()
            gate = by_x.get(round((b.left + b.right) / 2 * DBU, 4))
            if gate is not None:
                net = gate.net_of("pmos" if (b.bottom + b.top) / 2 * DBU > template.nwell_bottom else "nmos")
                shapes.append(Shape("GatPoly", (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU), net))
        return shapes


def _clear_candidates(candidates, net, fixed, spacing):
    """Landing places of a net that keep clear of every fixed shape."""
    found = []
    for candidate in candidates:
        shapes = [Shape(shape.layer, shape.box, net) for shape in candidate.shapes]
        if all(spacing.clear(shape, other) for shape in shapes for other in fixed):
            found.append(candidate)
    return found


def _trunks(problem, routed):
    """Each trunk is drawn from its first Via1 to its last."""
    half, pad = problem.rules["Mn_a"] / 2, problem.rules["V1_a"] / 2 + problem.rules["M2_c1"]
    for net, row in problem.trunk_rows.items():
        if net not in routed.shapes:
            continue                # a track kept free for a net of the next part of the cell
        y = problem.ys[row]
        # a route leaves its trunk by a Via1 or by Metal2 down or up a site column
        vias = [(shape.box[0] + shape.box[2]) / 2 for shape in routed.shapes.get(net, [])
                if (shape.layer == "Via1" and abs((shape.box[1] + shape.box[3]) / 2 - y) < 1e-6)
                or (shape.layer == "Metal2" and shape.box[3] - shape.box[1] > 2 * half + 1e-6
                    and shape.box[1] - 1e-6 <= y <= shape.box[3] + 1e-6)]
        low, high = problem.trunk_reach.get(net, (-math.inf, math.inf))
        vias = [x for x in vias if low <= x <= high]
        if not vias:
            raise LayoutError(f"{problem.cell.name}: trunk of {net} has no Via1, so it joins nothing")
        routed.trunks[net] = (_snap(min(vias) - pad), y - half, _snap(max(vias) + pad), y + half)
        routed.shapes[net].append(Shape("Metal2", routed.trunks[net], net))


def _order(nets, seed=0):
    """Supplies first, then the nets with most terminals. A seed other than 0 shuffles the rest."""
    supplies = [net.name for net in nets if net.name in SUPPLIES]
    others = sorted((net for net in nets if net.name not in SUPPLIES),
                    key=lambda net: (-len(net.terminals), net.name))
    if seed:
        random.Random(seed).shuffle(others)
    return supplies + [net.name for net in others]


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _others(routed, net, fixed):
    """What a fill of net must keep clear of: other nets, fixed shapes and the net's own pin keepouts."""
    others = [other for name, group in routed.shapes.items() if name != net for other in group]
    others += [other for other in fixed if other.net != net]
    return others + [other for other in routed.shapes[net] if other.layer == KEEPOUT]


def _fill_notches(cell, routed, spacing, layer="Metal1", fixed=()):
    """Same-net metal closer than the spacing rule is joined, so no notch is left."""
    rule = spacing.metals[layer][0]
    for _ in range(FILL_PASSES):
        added = False
        for net, shapes in routed.shapes.items():
            boxes = [shape.box for shape in shapes if shape.layer == layer]
            if net in SUPPLIES and layer == "Metal1":
                rail = cell.template.vss_rail if net == "VSS" else cell.template.vdd_rail
                boxes.append((-1.0, rail[0], 100.0, rail[1]))
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(_um(box[0]), _um(box[1]), _um(box[2]), _um(box[3])))
            region.merge()
            for pair in region.space_check(_um(rule)).each():
                # the Euclidean check clips edges off the grid, so the fill is widened onto it
                b = pair.bbox()
                grid = 5
                box = (b.left // grid * grid, b.bottom // grid * grid, -(-b.right // grid) * grid, -(-b.top // grid) * grid)
                fill = Shape(layer, tuple(value * DBU for value in box), net)
                others = _others(routed, net, fixed)
                if not all(spacing.clear(fill, other) for other in others):
                    error = LayoutError(f"{cell.name}: a {layer} notch of net {net} at "
                                        f"({fill.box[0]:.3f}, {fill.box[1]:.3f}) cannot be filled")
                    error.where = [(fill.box[0] + fill.box[2]) / 2]
                    raise error
                shapes.append(fill)
                added = True
        if not added:
            return
    raise LayoutError(f"{cell.name}: {layer} notches remain after {FILL_PASSES} fill passes")


def _fill_area(cell, routed, spacing, layer="Metal1", fixed=()):
    """Metal pieces under the kit's least area are lengthened where another net leaves room."""
    least = cell.rules["M1_d" if layer == "Metal1" else "Mn_d"]
    for net, shapes in routed.shapes.items():
        if net in SUPPLIES and layer == "Metal1":
            continue
        region = db.Region()
        for shape in shapes:
            if shape.layer == layer:
                region.insert(db.Box(*(_um(value) for value in shape.box)))
        for polygon in region.merged().each():
            area = polygon.area() * DBU * DBU
            if area >= least - 1e-9:
                continue
            box = polygon.bbox()
            x1, y1, x2, y2 = box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU
            need_y = _snap((least - area) / (x2 - x1) + 0.0049)
            need_x = _snap((least - area) / (y2 - y1) + 0.0049)
            others = _others(routed, net, fixed)
            half_y, half_x = _snap(need_y / 2 + 0.0024), _snap(need_x / 2 + 0.0024)
            options = [[(x1, y2, x2, y2 + need_y)], [(x1, y1 - need_y, x2, y1)],
                       [(x2, y1, x2 + need_x, y2)], [(x1 - need_x, y1, x1, y2)],
                       [(x1, y2, x2, y2 + half_y), (x1, y1 - half_y, x2, y1)],
                       [(x2, y1, x2 + half_x, y2), (x1 - half_x, y1, x1, y2)]]
            for option in options:
                fills = [Shape(layer, grow, net) for grow in option]
                if all(spacing.clear(fill, other) for fill in fills for other in others):
                    shapes.extend(fills)
                    break
            else:
                error = LayoutError(f"{cell.name}: {layer} of {net} near ({x1:.3f}, {y1:.3f}) is under "
                                    f"{least} um2 and has no room to grow")
                error.where = [(x1 + x2) / 2]
                raise error


def _draw(cell, routed, pins, poly):
    for shape in poly:
        cell.box("GatPoly", *shape.box)
    cell.wires = {}
    for net, shapes in routed.shapes.items():
        for shape in shapes:
            if shape.layer == KEEPOUT:
                continue
            drawn = cell.box(shape.layer, *shape.box)
            if shape.layer == "Metal1":
                cell.wires.setdefault(net, []).append(drawn)
    for (net, terminal), candidate in routed.landed.items():
        if candidate.kind == "pin":
            box = candidate.shapes[0].box
            cell.pin(net, *box, pins[net])


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

ORDERS = ("combined", "stages", "inverters at ends", "shuffled")
KNOWN_ORDERS = ORDERS + ("listed",)         # listed only when a layout source names its columns
SHUFFLED = 8                        # seeded column orders tried after the others


@dataclass(frozen=True)
class Effort:
    """Where the layout search looks, and how far it goes before a network is given up."""
    orders: tuple = ORDERS      # column orders, tried in this order
    spreads: tuple = SPREADS
    widenings: int = WIDENINGS
    shuffled: int = SHUFFLED    # seeded orders tried
    seed: int = 1
    history: float = HISTORY    # um added for good to a spot fought over, each round
    net_seed: int = 0           # 0 routes the nets with most terminals first
    split: bool = False         # columns of one strip each may share a split column
    listed: tuple = ()          # column order by gate nets, for the order "listed"


def network_cell(name, stages, function, rules=None, effort=Effort()):
    """A combinational cell: stages to networks, Euler columns, devices, Metal1 routes and pins."""
    groups = stage_devices(stages)
    outputs = {stage.output for stage in stages}
    for pin in function:
        if pin not in outputs:
            raise LayoutError(f"{name}: output pin {pin} is driven by no stage")
    pins = {net: "input" for net in cell_inputs(stages)}
    pins.update({net: "output" for net in function})
    return device_cell(name, groups, pins, rules, effort)


def device_cell(name, groups, pins, rules=None, effort=Effort(), metal2=False, trunks=None):
    """A cell from groups of devices: columns in one of the effort's orders, routes and pins.
    With metal2, routes may also run on Metal2 tracks through Via1, never between a pin and the
    cell's top or bottom edge. trunks gives a net a Metal2 track of its own across the cell,
    such as {"CLK": 5}, counted from the lowest track; the track stays free in a cell that
    lacks the net, so that abutted cells can share it."""
    devices = [device for group in groups for device in group]
    for order in effort.orders:
        if order not in KNOWN_ORDERS:
            raise LayoutError(f"{name}: unknown column order '{order}', expected one of {', '.join(KNOWN_ORDERS)}")
    nets = {net for device in devices for net in (device.gate, device.drain, device.source)}
    for pin in pins:
        if pin not in nets:
            raise LayoutError(f"{name}: pin {pin} reaches no device")
    if trunks and not metal2:
        raise LayoutError(f"{name}: trunks need Metal2")
    makers = {"listed": lambda: [listed_columns(devices, effort.listed)],
              "combined": lambda: [columns(devices, effort.split)[0]],
              "stages": lambda: [joined_columns(groups, effort.split)],
              "inverters at ends": lambda: inverters_at_ends(groups, split=effort.split),
              "shuffled": lambda: shuffled_orders(devices, effort.shuffled, effort.seed, effort.split)}
    layouts = [(order, sequence) for order in effort.orders for sequence in makers[order]()]
    failure = LayoutError(f"{name}: no column order to try")
    for spread in effort.spreads:
        for order, sequence in layouts:
            room = {}
            for _ in range(effort.widenings + 1):
                cell, error = _attempt(name, sequence, devices, pins, rules, spread, room, metal2, effort, trunks)
                if cell is not None:
                    cell.placement = (order, spread, dict(room))
                    return cell
                failure = error
                where = getattr(error, "where", None)
                if not where:
                    break
                # widen the slot nearest the worst clash and try again
                slots = sorted(error.slots)
                nearest = {}
                for x in where:
                    index = min(range(len(slots)), key=lambda i: abs(slots[i] - x))
                    nearest[index] = nearest.get(index, 0) + 1
                worst = max(sorted(nearest), key=lambda index: nearest[index])
                room[worst] = room.get(worst, 0.0) + WIDEN
    raise failure


def _attempt(name, sequence, devices, pins, rules, spread, room, metal2=False, effort=Effort(), trunks=None):
    """One layout of one column order: (cell, None), or (None, the error that stopped it)."""
    items = [_copied(item) for item in sequence]
    slot_items = [item for item in items if isinstance(item, Slot)]
    for index, extra in room.items():
        slot_items[index].extra = extra
    _mark_contacts(items, devices, pins)
    cell = RowCell(name, items, origin=ORIGIN, rules=rules, spread=spread)
    cell.draw_devices()
    rule = cell.rules
    right = max(cell.x.values()) + rule["Cnt_a"] / 2 + rule["Cnt_c"] + rule["Act_b"] / 2
    right = cell.template.sites(right) * cell.template.site_width
    problem = _Problem(cell, devices, pins, metal2, trunks, effort.split)
    grid, nets, fixed = problem.build(items, right)
    spacing = Spacing(rule)
    try:
        routed = Router(name, grid, nets, fixed, spacing).run(_order(nets, effort.net_seed), effort.history)
        _trunks(problem, routed)
        for layer in ("Metal1", "Metal2") if metal2 else ("Metal1",):
            _fill_notches(cell, routed, spacing, layer, fixed)
            _fill_area(cell, routed, spacing, layer, fixed)
            _fill_notches(cell, routed, spacing, layer, fixed)
    except LayoutError as error:
        error.slots = [slot.x for slot in slot_items]
        return None, error
    _draw(cell, routed, pins, problem.poly)
    cell.routed = routed
    cell.finish()
    return cell, None
