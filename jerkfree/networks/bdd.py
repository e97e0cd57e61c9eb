# -----------------------------------------------------------------------------
# bdd.py    Reduced ordered BDDs and their series stacks
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache
from itertools import permutations

from .expression import full_mask, variable_mask

ZERO, ONE = 0, 1


@dataclass(frozen=True)
class Diagram:
    """Nodes are numbered from 2 in the order built, children first; 0 and 1 are the terminals."""

    order: tuple          # input indices, root first
    root: int
    nodes: tuple          # (variable, low, high) of node 2, 3, ...
    longest: tuple        # per terminal, the longest path from each node to it, None where none

    def node(self, number):
        return self.nodes[number - 2]

    def reaches(self, number, terminal):
        return self.longest[terminal][number] is not None

    def edges(self, terminal):
        """Edges on some path to `terminal`: (node, child, variable, level)."""
        found = []
        for number, (variable, low, high) in enumerate(self.nodes, start=2):
            if self.reaches(low, terminal):
                found.append((number, low, variable, 0))
            if self.reaches(high, terminal):
                found.append((number, high, variable, 1))
        return found

    def edge_count(self, terminal):
        lengths = self.longest[terminal]
        return sum((lengths[low] is not None) + (lengths[high] is not None) for _, low, high in self.nodes)

    def depth(self, terminal):
        """Longest path from the root to `terminal`, in edges."""
        return self.longest[terminal][self.root]


def _longest_paths(nodes, terminal):
    lengths = [0 if terminal == ZERO else None, 0 if terminal == ONE else None]
    for _, low, high in nodes:
        found = [lengths[child] for child in (low, high) if lengths[child] is not None]
        lengths.append(1 + max(found) if found else None)
    return tuple(lengths)


@lru_cache(maxsize=None)
def _masks(count):
    full = full_mask(count)
    return full, tuple((variable_mask(index, count), 1 << index) for index in range(count))


def cofactors(table, variable, count):
    full, masks = _masks(count)
    mask, shift = masks[variable]
    low = table & ~mask & full
    high = table & mask
    return low | (low << shift), high | (high >> shift)


def build(table, count, order):
    """ROBDD of a truth table over `count` inputs, tested in `order`."""
    full, masks = _masks(count)
    unique, nodes = {}, []
    memo = {0: ZERO, full: ONE}

    def make(function, level):
        number = memo.get(function)
        if number is not None:
            return number
        variable = order[level]
        mask, shift = masks[variable]
        low_table = function & ~mask & full
        high_table = function & mask
        low = make(low_table | (low_table << shift), level + 1)
        high = make(high_table | (high_table >> shift), level + 1)
        if low == high:
            number = low
        else:
            key = (variable, low, high)
            number = unique.get(key)
            if number is None:
                nodes.append(key)
                number = unique[key] = len(nodes) + 1
        memo[function] = number
        return number

    root = make(table, 0)
    nodes = tuple(nodes)
    return Diagram(tuple(order), root, nodes, (_longest_paths(nodes, ZERO), _longest_paths(nodes, ONE)))


def least_stacks(table, count, orders=None):
    """Per terminal, the diagram whose longest path to it is shortest, then with the fewest edges to it.

    The pull-down reads terminal 1 and the pull-up terminal 0, each picked on its own. Ties go to the
    first order offered, and by default every order of the inputs is offered.
    """
    best, keys = {}, {}
    for order in orders if orders is not None else permutations(range(count)):
        diagram = build(table, count, tuple(order))
        for terminal in (ZERO, ONE):
            key = (diagram.depth(terminal), diagram.edge_count(terminal))
            if terminal not in keys or key < keys[terminal]:
                best[terminal], keys[terminal] = diagram, key
    if not best:
        raise ValueError("no variable order offered")
    return best
