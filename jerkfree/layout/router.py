# -----------------------------------------------------------------------------
# router.py    Metal1 and Metal2 maze router inside one row cell
# -----------------------------------------------------------------------------

import heapq
import math
from dataclasses import dataclass, field

from .generator import LayoutError

EPSILON  = 1e-6
BEND     = 0.05       # um of wire that one bend costs
VIA      = 0.6        # um of wire that one Via1 costs
PRESENT  = 0.5        # um charged for each other net in the way, first round
GROWTH   = 1.3        # that charge grows by this factor each round
HISTORY  = 0.3        # um added for good to a spot that was fought over
ROUNDS   = 60
STALL    = 15         # rounds without fewer clashes before a negotiation is given up


class RouteError(LayoutError):
    def __init__(self, cell, net, reason):
        self.net = net
        super().__init__(f"{cell}: net {net} cannot be routed in the row ({reason})")


@dataclass(frozen=True)
class Shape:
    layer: str         # Metal1, Metal2, Via1, GatPoly, Cont, or KEEPOUT
    box: tuple         # x1, y1, x2, y2 in um
    net: str


KEEPOUT = "Metal2.keepout"     # room that no Metal2 may enter, drawn nowhere
METALS  = ("Metal1", "Metal2")


@dataclass(frozen=True)
class Candidate:
    node: tuple        # (column, row) index of the routing grid
    shapes: tuple      # drawn when the net lands here
    kind: str = ""     # contact, gate or pin


@dataclass
class Terminal:
    name: str
    candidates: list


@dataclass
class Net:
    name: str
    terminals: list
    rail: int = None           # row index of the rail that the net owns, for VDD and VSS


@dataclass
class Routed:
    shapes: dict = field(default_factory=dict)      # net: [Shape]
    landed: dict = field(default_factory=dict)      # (net, terminal): Candidate
    order: list = field(default_factory=list)
    rounds: int = 0
    trunks: dict = field(default_factory=dict)      # net: Metal2 box of its trunk


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

def distance(a, b):
    """Euclidean gap between two boxes, 0 when they touch or overlap."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def touches(a, b):
    return a[0] <= b[2] + EPSILON and b[0] <= a[2] + EPSILON and a[1] <= b[3] + EPSILON and b[1] <= a[3] + EPSILON


def parallel_run(a, b):
    """Length over which two boxes face each other."""
    return max(min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1]))


def narrow(box):
    return min(box[2] - box[0], box[3] - box[1])


class Spacing:
    """The kit's spacing rules between the layers that the router draws."""

    def __init__(self, rules):
        # space, wide space, width above which it applies, run beyond which it applies
        self.metals = {"Metal1": (rules["M1_b"], rules["M1_e"], rules["M1_e_w"], rules["M1_e_cr"]),
                       "Metal2": (rules["Mn_b"], rules["Mn_e"], rules["Mn_e_w"], rules["Mn_e_cr"])}
        self.poly = rules["Gat_b"]
        self.contact = rules["Cnt_b"]
        self.via = rules["V1_b"]

    @property
    def reach(self):
        """Farthest that any rule reaches."""
        return max([wide for _, wide, _, _ in self.metals.values()] + [self.poly, self.contact, self.via])

    def clear(self, shape, other):
        """True when shape may sit beside other."""
        layers = {shape.layer, other.layer}
        if layers == {"Metal2", KEEPOUT}:
            return distance(shape.box, other.box) >= self.metals["Metal2"][0] - EPSILON
        if shape.layer != other.layer:
            return True
        gap = distance(shape.box, other.box)
        if shape.layer in self.metals:
            if shape.net == other.net:
                return True
            space, wide_space, wide, run = self.metals[shape.layer]
            if max(narrow(shape.box), narrow(other.box)) > wide + EPSILON and \
                    parallel_run(shape.box, other.box) > run + EPSILON:
                space = wide_space
            return gap >= space - EPSILON
        if shape.layer == "GatPoly":
            # poly of one net may touch, never come close without touching
            if shape.net == other.net and touches(shape.box, other.box):
                return True
            return gap >= self.poly - EPSILON
        if shape.layer in ("Cont", "Via1"):
            if shape.box == other.box:
                return True
            return gap >= (self.contact if shape.layer == "Cont" else self.via) - EPSILON
        return True


def _is_pin(terminal):
    return all(candidate.kind == "pin" for candidate in terminal.candidates)


# -----------------------------------------------------------------------------
# Routing grid
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Upper:
    """Metal2 over some of the Metal1 rows, reached through Via1."""
    rows: frozenset            # Metal1 row indices that Metal2 may run along
    half: float                # half the Metal2 width
    cut: float                 # half the Via1 side
    metal1: tuple              # half sizes (x, y) of the Metal1 pad of a via
    metal2: tuple              # half sizes (x, y) of the Metal2 pad of a via
    columns: frozenset = frozenset()    # column indices where Metal2 may also run from row to row


class Grid:
    """Routing nodes (column, row). Rows from len(ys) on are the Metal2 rows over the same ys."""

    def __init__(self, xs, ys, half_width, rails=None, upper=None, spans=None):
        self.xs = list(xs)
        self.ys = list(ys)
        self.half = half_width
        self.rails = dict(rails or {})        # row index: net
        self.spans = dict(spans or {})        # row index: (first, last) column that the net owns, else all
        self.upper = upper
        self.count = len(self.ys)
        self.upper_rows = sorted(upper.rows) if upper else []

    def owner(self, node):
        """Net that owns a node of a rail or trunk row, or None."""
        net = self.rails.get(node[1])
        span = self.spans.get(node[1])
        if net is None or (span and not span[0] <= node[0] <= span[1]):
            return None
        return net

    def nodes(self):
        for column in range(len(self.xs)):
            for row in range(self.count):
                yield (column, row)
            if self.upper:
                for row in sorted(self.upper.rows):
                    yield (column, row + self.count)

    def layer(self, node):
        return "Metal2" if node[1] >= self.count else "Metal1"

    def position(self, node):
        return self.xs[node[0]], self.ys[node[1] % self.count]

    def _exists(self, node):
        column, row = node
        if not 0 <= column < len(self.xs):
            return False
        if row < self.count:
            return row >= 0
        return bool(self.upper) and row - self.count in self.upper.rows

    def neighbours(self, node):
        column, row = node
        for other in ((column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1)):
            if not self._exists(other) or (other[1] >= self.count) != (row >= self.count):
                continue
            # Metal2 goes up and down only where the site columns let it, below
            if row >= self.count and other[0] == column and self.upper.columns:
                continue
            if other[1] == row and self.owner(other) is not None and self.owner(node) is not None:
                continue
            yield other
        if self.upper:
            other = (column, row + self.count) if row < self.count else (column, row - self.count)
            if self._exists(other):
                yield other
            if row >= self.count and column in self.upper.columns:
                rows = self.upper_rows
                at = rows.index(row - self.count)
                for step in (-1, 1):
                    if 0 <= at + step < len(rows):
                        yield (column, rows[at + step] + self.count)

    def is_via(self, a, b):
        return a[0] == b[0] and abs(a[1] - b[1]) == self.count

    def shapes(self, a, b):
        """What a step from node a to node b draws: a wire, a lone square or a via."""
        x, y = self.position(a)
        if self.is_via(a, b):
            upper = self.upper
            pad1, pad2 = upper.metal1, upper.metal2
            return (Shape("Via1", (x - upper.cut, y - upper.cut, x + upper.cut, y + upper.cut), None),
                    Shape("Metal1", (x - pad1[0], y - pad1[1], x + pad1[0], y + pad1[1]), None),
                    Shape("Metal2", (x - pad2[0], y - pad2[1], x + pad2[0], y + pad2[1]), None))
        layer = self.layer(a)
        h = self.upper.half if layer == "Metal2" else self.half
        (x1, y1), (x2, y2) = (x, y), self.position(b)
        return (Shape(layer, (min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h), None),)


# -----------------------------------------------------------------------------
# Router
# -----------------------------------------------------------------------------

class Router:
    """Negotiated-congestion routing: every net is routed, overlaps are priced up, and the
    nets in conflict are routed again until none is left or the passes run out."""

    def __init__(self, cell, grid, nets, fixed, spacing):
        self.cell = cell
        self.grid = grid
        self.nets = {net.name: net for net in nets}
        self.spacing = spacing
        self.fixed = list(fixed)
        self._items()
        self._conflicts()

    # -------------------------------------------------------------------------
    # Items: wires between grid nodes and landing places, with their clashes
    # -------------------------------------------------------------------------

    def _items(self):
        grid = self.grid
        self.shapes = []              # item: shapes, net None for a wire
        self.edge = {}                # (node, node): item
        self.node = {}                # node: item of a lone square
        for node in grid.nodes():
            self.node[node] = self._add(grid.shapes(node, node))
            for other in grid.neighbours(node):
                if node < other:
                    self.edge[(node, other)] = self._add(grid.shapes(node, other))
        self.landing = {}             # id(candidate): item
        for net in self.nets.values():
            for terminal in net.terminals:
                for candidate in terminal.candidates:
                    self.landing[id(candidate)] = self._add(candidate.shapes)

    def _add(self, shapes):
        self.shapes.append(tuple(shapes))
        return len(self.shapes) - 1

    def _clash(self, first, second, same):
        for a in first:
            for b in second:
                if a.layer != b.layer and {a.layer, b.layer} != {"Metal2", KEEPOUT}:
                    continue
                if same and a.layer == b.layer and a.layer in METALS:
                    continue
                probe = Shape(a.layer, a.box, "net")
                other = Shape(b.layer, b.box, "net" if same else "other")
                if not self.spacing.clear(probe, other):
                    return True
        return False

    def _conflicts(self):
        """Pairs of items that two different nets may not hold together, found once."""
        reach = self.spacing.reach + EPSILON
        bounds, layers = [], []
        for item, shapes in enumerate(self.shapes):
            boxes = [shape.box for shape in shapes]
            bounds.append((min(b[0] for b in boxes), min(b[1] for b in boxes),
                           max(b[2] for b in boxes), max(b[3] for b in boxes)))
            layers.append({"Metal2" if shape.layer == KEEPOUT else shape.layer for shape in shapes})
        order = sorted(range(len(self.shapes)), key=lambda item: bounds[item][0])
        self.other = [set() for _ in self.shapes]       # clash when the nets differ
        self.same = [set() for _ in self.shapes]        # clash even within one net
        for position, first in enumerate(order):
            left = bounds[first]
            for second in order[position + 1:]:
                right = bounds[second]
                if right[0] > left[2] + reach:
                    break
                if right[1] > left[3] + reach or left[1] > right[3] + reach:
                    continue
                if not layers[first] & layers[second]:
                    continue
                if self._clash(self.shapes[first], self.shapes[second], False):
                    self.other[first].add(second)
                    self.other[second].add(first)
                    if self._clash(self.shapes[first], self.shapes[second], True):
                        self.same[first].add(second)
                        self.same[second].add(first)
        self.blocked = {}

    def _allowed(self, item, net):
        """An item may be used by a net when it keeps clear of the fixed shapes."""
        key = (item, net)
        if key not in self.blocked:
            shapes = [Shape(shape.layer, shape.box, net) for shape in self.shapes[item]]
            self.blocked[key] = all(self.spacing.clear(shape, other) for shape in shapes for other in self.fixed)
        return self.blocked[key]

    # -------------------------------------------------------------------------
    # Costs
    # -------------------------------------------------------------------------

    def _price(self, item, net):
        """Congestion of an item for a net: other nets nearby now, and the history of the spot."""
        pressure = self.pressure[item]
        crowd = len(pressure) - (net in pressure)
        return self.present * crowd + self.history[item]

    def _press(self, item, net, step):
        for other in self.other[item] | {item}:
            pressure = self.pressure[other]
            count = pressure.get(net, 0) + step
            if count:
                pressure[net] = count
            else:
                del pressure[net]

    # -------------------------------------------------------------------------
    # One net
    # -------------------------------------------------------------------------

    def _take(self, net, items, used):
        for item in items:
            if net not in self.owner[item]:
                self.owner[item].append(net)
                self._press(item, net, 1)
            used.add(item)

    def _release(self, net):
        for item in self.used.get(net, ()):
            self.owner[item].remove(net)
            self._press(item, net, -1)
        self.used[net] = set()

    def _search(self, net, tree, targets):
        goal = list(targets)

        position = self.grid.position
        goal_points = [position(t) for t in goal]

        def estimate(node):
            x, y = position(node)
            return min(abs(x - gx) + abs(y - gy) for gx, gy in goal_points)

        queue, best, parent = [], {}, {}
        for node in tree:
            best[(node, None)] = 0.0
            heapq.heappush(queue, (estimate(node), 0.0, node, None))
        while queue:
            _, cost, node, direction = heapq.heappop(queue)
            if cost > best.get((node, direction), math.inf) + EPSILON:
                continue
            if node in targets:
                path, state = [node], (node, direction)
                while state in parent:
                    state = parent[state]
                    path.append(state[0])
                return path[::-1], cost
            for other in self.grid.neighbours(node):
                owner = self.grid.owner(other)
                if owner is not None and owner != net:
                    continue
                item = self.edge[(node, other) if node < other else (other, node)]
                if not self._allowed(item, net):
                    continue
                step = (other[0] - node[0], other[1] - node[1])
                if self.grid.is_via(node, other):
                    length = VIA
                else:
                    (x1, y1), (x2, y2) = self.grid.position(node), self.grid.position(other)
                    length = abs(x2 - x1) + abs(y2 - y1)
                total = cost + length + self._price(item, net)
                if direction is not None and step != direction:
                    total += BEND
                if other in targets:
                    total += targets[other][0]
                if total < best.get((other, step), math.inf) - EPSILON:
                    best[(other, step)] = total
                    parent[(other, step)] = (node, direction)
                    heapq.heappush(queue, (total + estimate(other), total, other, step))
        return None, math.inf

    def _landing_price(self, net, candidate, landed):
        item = self.landing[id(candidate)]
        if id(candidate) in self.rejected or not self._allowed(item, net):
            return None
        if any(other in self.same[item] for other in landed):
            return None
        return self._price(item, net)

    def _route_net(self, name):
        net = self.nets[name]
        self._release(name)
        used = self.used[name]
        landed = set()
        waiting = list(net.terminals)
        if net.rail is not None:
            tree = {(column, net.rail) for column in range(len(self.grid.xs))
                    if self.grid.owner((column, net.rail)) == name}
        else:
            waiting.sort(key=lambda terminal: (_is_pin(terminal), len(terminal.candidates)))
            first = waiting.pop(0)
            priced = [(self._landing_price(name, candidate, landed), index, candidate)
                      for index, candidate in enumerate(first.candidates)]
            priced = [entry for entry in priced if entry[0] is not None]
            if not priced:
                raise RouteError(self.cell, name, f"{first.name} has no place to land")
            _, _, candidate = min(priced)
            self._land(name, first, candidate, used, landed)
            tree = {candidate.node}

        while waiting:
            reach = [terminal for terminal in waiting if not _is_pin(terminal)] or waiting
            targets = {}
            for terminal in reach:
                for candidate in terminal.candidates:
                    price = self._landing_price(name, candidate, landed)
                    if price is None:
                        continue
                    owner = self.grid.owner(candidate.node)
                    if owner is not None and owner != name:
                        continue
                    if candidate.node not in targets or price < targets[candidate.node][0]:
                        targets[candidate.node] = (price, terminal, candidate)
            if not targets:
                raise RouteError(self.cell, name, f"no place to land {reach[0].name}")
            path, _ = self._search(name, tree, targets)
            if path is None:
                raise RouteError(self.cell, name, f"no path to {', '.join(t.name for t in reach)}")
            items = [self.edge[(a, b) if a < b else (b, a)] for a, b in zip(path, path[1:])]
            if len(path) == 1:
                items = [self.node[path[0]]]
            self._take(name, items, used)
            tree.update(path)
            _, terminal, candidate = targets[path[-1]]
            self._land(name, terminal, candidate, used, landed)
            waiting.remove(terminal)

            # terminals that the tree now crosses land in place
            for terminal in list(waiting):
                for candidate in terminal.candidates:
                    price = self._landing_price(name, candidate, landed)
                    if candidate.node in tree and price is not None and price < self.present:
                        self._land(name, terminal, candidate, used, landed)
                        waiting.remove(terminal)
                        break

    def _land(self, name, terminal, candidate, used, landed):
        item = self.landing[id(candidate)]
        self._take(name, [item], used)
        landed.add(item)
        self.choice[(name, terminal.name)] = candidate

    # -------------------------------------------------------------------------
    # Every net
    # -------------------------------------------------------------------------

    def _clashes(self):
        """Items held by two nets that may not sit together, as (item, net, other net)."""
        found = []
        for item, owners in enumerate(self.owner):
            if not owners:
                continue
            if len(owners) > 1:
                found += [(item, owners[0], other) for other in owners[1:]]
            for other in self.other[item]:
                for net in owners:
                    for rival in self.owner[other]:
                        if rival != net:
                            found.append((item, net, rival))
        return found

    def _own_keepouts(self):
        """Nets whose own Metal2 entered the keepout of their pin. A keepout has no net, so
        pricing never sees this, and the pin lands elsewhere the next round."""
        troubled = set()
        for (net, _), candidate in self.choice.items():
            if candidate.kind != "pin" or all(shape.layer != KEEPOUT for shape in candidate.shapes):
                continue
            item = self.landing[id(candidate)]
            if any(other in self.same[item] for other in self.used[net] if other != item):
                self.rejected.add(id(candidate))
                troubled.add(net)
        return troubled

    def run(self, order, history=HISTORY):
        self.owner = [[] for _ in self.shapes]
        self.pressure = [{} for _ in self.shapes]      # item: {net: items of that net that clash with it}
        self.history = [0.0] * len(self.shapes)
        self.used = {}
        self.choice = {}
        self.rejected = set()
        self.present = PRESENT
        reroute = list(order)
        best, since = math.inf, 0
        for rounds in range(1, ROUNDS + 1):
            for name in reroute:
                self._route_net(name)
            own = self._own_keepouts()
            clashes = self._clashes()
            if not clashes and not own:
                return self._result(order, rounds)
            # negotiation that has stopped gaining is given up early
            if len(clashes) + len(own) < best:
                best, since = len(clashes) + len(own), 0
            else:
                since += 1
                if since >= STALL:
                    break
            for item, _, _ in clashes:
                self.history[item] += history
            self.present *= GROWTH
            # every net is routed again, so that one out of the fight can still make room
            troubled = {net for _, net, _ in clashes} | own
            reroute = [name for name in order if name in troubled] + [name for name in order if name not in troubled]
        if not clashes:
            net = sorted(own)[0]
            error = RouteError(self.cell, net, f"its own Metal2 still covers its pin after {rounds} rounds")
            error.partial = self._result(order, rounds)
            error.where = []
            raise error
        counts = {}
        for _, net, rival in clashes:
            counts[(net, rival)] = counts.get((net, rival), 0) + 1
        (net, rival), _ = max(sorted(counts.items()), key=lambda entry: entry[1])
        error = RouteError(self.cell, net, f"it still clashes with {rival} after {rounds} rounds")
        error.partial = self._result(order, rounds)
        error.where = [(self.shapes[item][0].box[0] + self.shapes[item][0].box[2]) / 2 for item, _, _ in clashes]
        raise error

    def _result(self, order, rounds):
        routed = Routed(order=list(order), rounds=rounds)
        for name, items in self.used.items():
            shapes = []
            for item in sorted(items):
                shapes += [Shape(shape.layer, shape.box, name) for shape in self.shapes[item]]
            routed.shapes[name] = shapes
        routed.landed = dict(self.choice)
        return routed
