# -----------------------------------------------------------------------------
# euler.py    Gate column order with the fewest diffusion breaks
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from .network import Device

LIMIT  = 20      # search nodes expanded before the best order found is returned
STARTS = 2       # first columns tried by the greedy start


class OrderError(Exception):
    pass


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    """One poly column: its gate net and the device in each strip, with its (left, right) nets."""
    gate: str
    nmos: Device = None
    pmos: Device = None
    n_nets: tuple = None
    p_nets: tuple = None


@dataclass(frozen=True)
class Diffusion:
    """Diffusion beside a column, per strip: () none, (net,) one node, (left, right) a break."""
    nmos: tuple = ()
    pmos: tuple = ()


@dataclass(frozen=True)
class Order:
    columns: tuple
    n_breaks: int
    p_breaks: int
    optimal: bool      # the search finished, so no order has fewer breaks
    bound: int         # fewest breaks the two strips allow each on its own
    expanded: int      # search nodes expanded after the greedy start

    @property
    def breaks(self):
        return self.n_breaks + self.p_breaks

    def sequence(self):
        """Diffusion, Column, Diffusion, ... Column, Diffusion, for the layout step."""
        n_slots = _slots([column.n_nets for column in self.columns])
        p_slots = _slots([column.p_nets for column in self.columns])
        items = []
        for index, column in enumerate(self.columns):
            items.append(Diffusion(n_slots[index], p_slots[index]))
            items.append(column)
        items.append(Diffusion(n_slots[-1], p_slots[-1]))
        return tuple(items)


def _slots(placed):
    """Slots of one strip from the (left, right) nets of each column, None where it has no device."""
    slots = [()] * (len(placed) + 1)
    positions = [index for index, nets in enumerate(placed) if nets]
    if not positions:
        return slots
    slots[positions[0]] = (placed[positions[0]][0],)
    for here, there in zip(positions, positions[1:]):
        right, left = placed[here][1], placed[there][0]
        if right == left:
            for index in range(here + 1, there + 1):
                slots[index] = (right,)
        else:
            slots[here + 1] = (right, left)
            for index in range(here + 2, there + 1):
                slots[index] = (left,)
    slots[positions[-1] + 1] = (placed[positions[-1]][1],)
    return slots


def strip_breaks(placed):
    """Breaks in one strip from the (left, right) nets of each column, None where it has no device."""
    nets = [item for item in placed if item]
    return sum(1 for first, second in zip(nets, nets[1:]) if first[1] != second[0])


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _checked(devices, kind):
    if devices is None:
        raise OrderError(f"the {kind} network is missing")
    devices = list(devices)
    if not devices:
        raise OrderError(f"the {kind} network is empty")
    for position, device in enumerate(devices):
        if not isinstance(device, Device):
            raise OrderError(f"{kind} item {position} is not a Device: {device!r}")
        if device.kind != kind:
            raise OrderError(f"{kind} item {position} (gate {device.gate!r}) is of kind {device.kind!r}")
        for name in ("gate", "drain", "source"):
            value = getattr(device, name)
            if not isinstance(value, str) or not value.strip():
                raise OrderError(f"{kind} item {position} has an empty {name} net: {device!r}")
    return devices


def _device_key(device):
    drain, source = device.drain, device.source
    low, high = (drain, source) if drain <= source else (source, drain)
    return (device.gate, low, high, drain, source, repr(device.width))


# -----------------------------------------------------------------------------
# Strip graph
# -----------------------------------------------------------------------------

class _Strip:
    """One strip as a multigraph: nets are vertices, devices are edges labelled by their gate.

    Devices with the same gate and nets are interchangeable and are taken in sorted order,
    so a set of remaining devices has exactly one bit mask. An end of -1 stands for a strip
    that is free to start anywhere, at the cell edge or after a break."""

    def __init__(self, devices, gate_index):
        self.devices = sorted(devices, key=_device_key)
        self.nets = sorted({d.drain for d in devices} | {d.source for d in devices})
        net_index = {net: index for index, net in enumerate(self.nets)}
        ends, bits, gates, earlier = [], [], [], []
        gate_mask = [0] * len(gate_index)
        incident = [0] * len(self.nets)
        pairs, classes = {}, {}

        # per-device tables
        for index, device in enumerate(self.devices):
            u, v = net_index[device.drain], net_index[device.source]
            if u > v:
                u, v = v, u
            gate = gate_index[device.gate]
            bit = 1 << index
            ends.append((u, v))
            bits.append((1 << u, 1 << v))
            gates.append(gate)
            gate_mask[gate] |= bit
            incident[u] |= bit
            incident[v] |= bit
            earlier.append(classes.get((gate, u, v), 0))
            classes[gate, u, v] = classes.get((gate, u, v), 0) | bit
            pairs[u, v] = pairs.get((u, v), 0) | bit
        self.ends, self.bits, self.gate, self.earlier = ends, bits, gates, earlier
        self.gate_mask, self.incident = gate_mask, incident
        self.twins = [pairs[pair] for pair in ends]
        self.full = (1 << len(self.devices)) - 1
        self.summaries = {self.full: self._summary(self.full)}
        self.bounds = {}
        self.choice_cache = {}
        self.option_cache = {}
        self.ahead_cache = {}

    # Components and odd nets

    def _summary(self, mask):
        """(trails, odd nets, components as (nets, odd pairs), adjacency) of a device set."""
        adjacent = [0] * len(self.nets)
        odd = 0
        rest = mask
        while rest:
            low = rest & -rest
            rest ^= low
            u, v = self.ends[low.bit_length() - 1]
            adjacent[u] |= 1 << v
            adjacent[v] |= 1 << u
            odd ^= (1 << u) ^ (1 << v)
        touched = 0
        for vertex, neighbours in enumerate(adjacent):
            if neighbours:
                touched |= 1 << vertex
        components, trails = [], 0
        while touched:
            component = frontier = touched & -touched
            while frontier:
                low = frontier & -frontier
                frontier ^= low
                new = adjacent[low.bit_length() - 1] & ~component
                component |= new
                frontier |= new
            touched &= ~component
            pairs = (component & odd).bit_count() // 2
            trails += pairs or 1
            components.append((component, pairs))
        return trails, odd, tuple(components), adjacent

    def _without(self, mask, index):
        """Summary of mask less one device, worked out from the summary of mask."""
        rest = mask & ~(1 << index)
        found = self.summaries.get(rest)
        if found is not None:
            return found
        trails, odd, components, adjacent = self.summaries[mask]
        bu, bv = self.bits[index]
        odd ^= bu ^ bv
        for position, (component, pairs) in enumerate(components):
            if component & bu:
                break
        # bridge test
        twins = mask & self.twins[index]
        if twins & (twins - 1):
            parts = (component,)
        else:
            u, v = self.ends[index]
            adjacent = list(adjacent)
            adjacent[u] &= ~bv
            adjacent[v] &= ~bu
            # grow both ends in turn, so a bridge costs only its smaller side
            near = near_front = bu
            far = far_front = bv
            while near_front and far_front and not near & far:
                low = near_front & -near_front
                near_front ^= low
                new = adjacent[low.bit_length() - 1] & ~near
                near |= new
                near_front |= new
                low = far_front & -far_front
                far_front ^= low
                new = adjacent[low.bit_length() - 1] & ~far
                far |= new
                far_front |= new
            if near & far:
                parts = (component,) if adjacent[u] else ()
            else:
                side = near if not near_front else far
                parts = tuple(part for part in (side, component & ~side)
                              if adjacent[(part & -part).bit_length() - 1])
        split = tuple((part, (part & odd).bit_count() // 2) for part in parts)
        trails += sum(count or 1 for _, count in split) - (pairs or 1)
        found = (trails, odd, components[:position] + split + components[position + 1:], adjacent)
        self.summaries[rest] = found
        return found

    def bound(self, mask, end):
        """Fewest breaks still needed in this strip on its own."""
        key = (mask, end)
        found = self.bounds.get(key)
        if found is not None:
            return found
        found = 0
        if mask:
            trails, odd, components, _ = self.summaries[mask]
            found = trails - 1
            if end >= 0:
                bit = 1 << end
                found = trails
                for component, pairs in components:
                    # a trail goes on from the end for free only from an odd net or into an Euler circuit
                    if component & bit:
                        if pairs == 0 or odd & bit:
                            found = trails - 1
                        break
        self.bounds[key] = found
        return found

    # Moves

    def choices(self, mask, end, narrow=False):
        """Devices that can be placed next, {gate: [(-spread, index, left, right, rest, ahead), ...]}.

        From a net only the devices on it are offered, turned to go on from it. A narrow offer
        to a free strip holds only the starts that keep the bound: a trail that starts on an
        even net of a component with odd nets needs one trail more."""
        narrow = narrow and end < 0
        key = (mask, end, narrow)
        found = self.choice_cache.get(key)
        if found is not None:
            return found
        starts = -1
        if narrow:
            _, starts, components, _ = self.summaries[mask]
            for component, pairs in components:
                if not pairs:
                    starts |= component
        found = {}
        incident, ends, earlier, gates = self.incident, self.ends, self.earlier, self.gate
        candidates = mask if end < 0 else mask & incident[end]
        while candidates:
            low = candidates & -candidates
            candidates ^= low
            index = low.bit_length() - 1
            if mask & earlier[index]:
                continue
            u, v = ends[index]
            if end < 0:
                turns = ((u, v), (v, u)) if u != v else ((u, v),)
            else:
                turns = ((u, v),) if end == u else ((v, u),)
            rest = mask ^ low
            for left, right in turns:
                if starts >> left & 1:
                    item = (-(rest & incident[right]).bit_count(), index, left, right, rest, self.ahead(rest, right))
                    items = found.get(gates[index])
                    if items is None:
                        found[gates[index]] = [item]
                    else:
                        items.append(item)
        for items in found.values():
            if len(items) > 1:
                items.sort()
        self.choice_cache[key] = found
        return found

    def ahead(self, mask, end):
        """Gates of the devices left on the end, as a bit mask; every gate for a free strip."""
        if end < 0:
            return -1
        on_end = mask & self.incident[end]
        found = self.ahead_cache.get(on_end)
        if found is None:
            found, rest = 0, on_end
            while rest:
                low = rest & -rest
                rest ^= low
                found |= 1 << self.gate[low.bit_length() - 1]
            self.ahead_cache[on_end] = found
        return found

    def delta(self, mask, end, choice):
        """Rise of the bound when a choice is placed."""
        _, index, _, right, rest, _ = choice
        self._without(mask, index)
        return self.bound(rest, right) - self.bound(mask, end)

    def options(self, mask, end, slack):
        """Choices with their rise, {gate: [(delta, -spread, index, left, right, rest, ahead), ...]}, least first.

        A slack of 0 keeps only the choices of no rise, any other slack keeps them all."""
        slack = min(slack, 1)
        key = (mask, end, slack)
        found = self.option_cache.get(key)
        if found is not None:
            return found
        found = {}
        for gate, items in self.choices(mask, end, not slack).items():
            kept = []
            for choice in items:
                delta = self.delta(mask, end, choice)
                if slack or not delta:
                    kept.append((delta,) + choice)
            if kept:
                kept.sort()
                found[gate] = kept
        self.option_cache[key] = found
        return found

    def breaking(self, mask, end):
        """Rise of the bound when the strip breaks here, the break included."""
        return 1 + self.bound(mask, -1) - self.bound(mask, end)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

class _Search:
    """Iterative deepening on the break count, from the bound of the two strips upwards.

    A state is (n mask, p mask, n end, p end). A move is a column or a break in one strip,
    (delta, cost, promise, gate, n index, n left, p index, p left, n option, p option); a
    break has the gate -1 and its strip (0 for n, 1 for p) as n index. Taking a break as a
    move of its own lets orders that differ only before the break meet in the transposition
    table. The fields before the options tell every two moves apart, so moves sort as they are."""

    def __init__(self, nmos, pmos, limit, starts):
        self.gates = sorted({device.gate for device in nmos} | {device.gate for device in pmos})
        gate_index = {gate: index for index, gate in enumerate(self.gates)}
        self.n = _Strip(nmos, gate_index)
        self.p = _Strip(pmos, gate_index)
        self.limit = limit
        self.starts = starts
        self.expanded = 0
        self.cut = False
        self.path = []
        self.start = (self.n.full, self.p.full, -1, -1)
        self.root = self.n.bound(self.n.full, -1) + self.p.bound(self.p.full, -1)

    # Moves

    def moves(self, state, slack):
        """Moves of rise up to slack, best first.

        As in the greedy start, a column comes first when a gate is left that can go on from
        both new ends. Unlike the greedy start, the search then tries the moves that leave the
        fewest devices on the new ends, so the tightest corners are settled early."""
        n_mask, p_mask, n_end, p_end = state
        n, p = self.n, self.p
        n_options = n.options(n_mask, n_end, slack)
        p_options = p.options(p_mask, p_end, slack)
        n_ahead = n.ahead(n_mask, n_end)
        p_ahead = p.ahead(p_mask, p_end)
        found = []

        # columns
        for gate in n_options.keys() | p_options.keys():
            n_items = n_options.get(gate, ())
            p_items = p_options.get(gate, ())
            for a in n_items:
                if a[0] > slack:
                    break
                for b in p_items:
                    if a[0] + b[0] > slack:
                        break
                    found.append((a[0] + b[0], 0, (not a[6] & b[6], -a[1] - b[1]),
                                  gate, a[2], a[3], b[2], b[3], a, b))
            # a single-strip column only while that strip holds more devices of the gate
            n_left = (n_mask & n.gate_mask[gate]).bit_count()
            p_left = (p_mask & p.gate_mask[gate]).bit_count()
            if n_left > p_left:
                for a in n_items:
                    if a[0] > slack:
                        break
                    found.append((a[0], 0, (not a[6] & p_ahead, -a[1]), gate, a[2], a[3], -1, -1, a, None))
            if p_left > n_left:
                for b in p_items:
                    if b[0] > slack:
                        break
                    found.append((b[0], 0, (not n_ahead & b[6], -b[1]), gate, -1, -1, b[2], b[3], None, b))

        # breaks
        if n_end >= 0 and n_mask:
            delta = n.breaking(n_mask, n_end)
            if delta <= slack:
                found.append((delta, 1, (False, 0), -1, 0, 0, 0, 0, None, None))
        if p_end >= 0 and p_mask:
            delta = p.breaking(p_mask, p_end)
            if delta <= slack:
                found.append((delta, 1, (False, 0), -1, 1, 0, 0, 0, None, None))
        found.sort()
        return found

    @staticmethod
    def after(state, move):
        n_mask, p_mask, n_end, p_end = state
        if move[1]:
            return (n_mask, p_mask, -1, p_end) if move[4] == 0 else (n_mask, p_mask, n_end, -1)
        a, b = move[8], move[9]
        return (a[5] if a else n_mask, b[5] if b else p_mask, a[4] if a else n_end, b[4] if b else p_end)

    # Greedy start

    def greedy(self, first=None):
        """The most promising move of least rise at each step, after an optional first move."""
        state, cost, path = self.start, 0, []
        if first:
            state, cost, path = self.after(state, first), first[1], [first]
        n, p = self.n, self.p
        while state[0] or state[1]:
            n_mask, p_mask, n_end, p_end = state
            move = self._pick(state, n.choices(n_mask, n_end, True), p.choices(p_mask, p_end, True))
            if (not move or move[0]) and (n_end < 0 or p_end < 0):
                move = self._pick(state, n.choices(n_mask, n_end), p.choices(p_mask, p_end))
            cost += move[1]
            if not move[1]:
                path.append(move)
            state = self.after(state, move)
        return cost, path

    def _pick(self, state, n_choices, p_choices):
        """The move of least rise, rises worked out in order of promise until one of zero turns up.

        A column is more promising when a gate is left that can go on from both new ends, then
        when more devices are left on them, as that keeps more gates open to the other strip."""
        n_mask, p_mask, n_end, p_end = state
        n, p = self.n, self.p
        n_ahead = n.ahead(n_mask, n_end)
        p_ahead = p.ahead(p_mask, p_end)
        candidates = []

        # candidates
        for gate in n_choices.keys() | p_choices.keys():
            n_items = n_choices.get(gate, ())
            p_items = p_choices.get(gate, ())
            for a in n_items:
                for b in p_items:
                    candidates.append((0, not a[5] & b[5], a[0] + b[0], gate, a[1], a[2], b[1], b[2], a, b))
            n_left = (n_mask & n.gate_mask[gate]).bit_count()
            p_left = (p_mask & p.gate_mask[gate]).bit_count()
            if n_left > p_left:
                candidates.extend((0, not a[5] & p_ahead, a[0], gate, a[1], a[2], -1, -1, a, None) for a in n_items)
            if p_left > n_left:
                candidates.extend((0, not n_ahead & b[5], b[0], gate, -1, -1, b[1], b[2], None, b) for b in p_items)
        if n_end >= 0 and n_mask:
            candidates.append((1, False, 0, -1, 0, 0, 0, 0, None, None))
        if p_end >= 0 and p_mask:
            candidates.append((1, False, 0, -1, 1, 0, 0, 0, None, None))
        candidates.sort()

        # rises, lazily
        best = None
        for cost, clash, spread, gate, n_index, n_left, p_index, p_left, a, b in candidates:
            if cost:
                delta = n.breaking(n_mask, n_end) if n_index == 0 else p.breaking(p_mask, p_end)
                n_option = p_option = None
            else:
                n_delta = n.delta(n_mask, n_end, a) if a else 0
                p_delta = p.delta(p_mask, p_end, b) if b else 0
                delta = n_delta + p_delta
                n_option = (n_delta,) + a if a else None
                p_option = (p_delta,) + b if b else None
            if best is None or delta < best[0]:
                best = (delta, cost, (clash, spread), gate, n_index, n_left, p_index, p_left, n_option, p_option)
                if delta == 0:
                    break
        return best

    # Branch and bound

    def run(self):
        """Moves of the best order found and whether no order can have fewer breaks."""
        # greedy start
        best, path = self.greedy()
        if best == self.root:
            return path, True
        # a greedy order goes wrong mostly in its first columns, so a few other first columns are tried
        others = [move for move in self.moves(self.start, 0) if move[3:8] != path[0][3:8]] if self.starts > 1 else []
        for first in others[:self.starts - 1]:
            cost, tried = self.greedy(first)
            if cost < best:
                best, path = cost, tried
            if best == self.root:
                return path, True

        # deepening from the bound
        for target in range(self.root, best):
            self.memo = {}
            self.target = target
            if self._dive(self.start, 0, self.root):
                return list(self.path), True
            if self.cut:
                return path, False
        return path, True

    def _dive(self, state, cost, estimate):
        if not state[0] and not state[1]:
            return True
        seen = self.memo.get(state)
        if seen is not None and seen <= cost:
            return False
        if self.expanded >= self.limit:
            self.cut = True
            return False
        self.memo[state] = cost
        self.expanded += 1

        for move in self.moves(state, self.target - estimate):
            if not move[1]:
                self.path.append(move)
            if self._dive(self.after(state, move), cost + move[1], estimate + move[0]):
                return True
            if not move[1]:
                self.path.pop()
            if self.cut:
                return False
        return False


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def order_columns(nmos, pmos, limit=LIMIT, starts=STARTS):
    """Gate columns of one cell, left to right, with the fewest diffusion breaks found.

    limit counts search nodes and starts the greedy orders tried first, so the result never
    depends on machine speed."""
    nmos = _checked(nmos, "nmos")
    pmos = _checked(pmos, "pmos")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
        raise OrderError(f"the search limit must be a whole number of nodes, not {limit!r}")
    if isinstance(starts, bool) or not isinstance(starts, int) or starts < 1:
        raise OrderError(f"the greedy starts must be a whole number from 1, not {starts!r}")

    search = _Search(nmos, pmos, limit, starts)
    path, optimal = search.run()

    columns = []
    for move in path:
        gate, a, b = move[3], move[8], move[9]
        n_device = search.n.devices[a[2]] if a else None
        p_device = search.p.devices[b[2]] if b else None
        n_nets = (search.n.nets[a[3]], search.n.nets[a[4]]) if a else None
        p_nets = (search.p.nets[b[3]], search.p.nets[b[4]]) if b else None
        columns.append(Column(search.gates[gate], n_device, p_device, n_nets, p_nets))
    return Order(tuple(columns),
                 strip_breaks([column.n_nets for column in columns]),
                 strip_breaks([column.p_nets for column in columns]),
                 optimal, search.root, search.expanded)


def network_order(network, limit=LIMIT, starts=STARTS):
    """Column order of every device of a network, input inverters included."""
    devices = network.devices()
    return order_columns([device for device in devices if device.kind == "nmos"],
                         [device for device in devices if device.kind == "pmos"], limit, starts)
