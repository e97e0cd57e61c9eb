# -----------------------------------------------------------------------------
# methods.py    FAC, FAC-PD and BDD complex-gate networks
# -----------------------------------------------------------------------------

from .bdd import ONE, ZERO, least_stacks
from .expression import And, Expression, Literal, Not, Or, full_mask, negation_normal
from .factor import factored, minimum_sop, series_depth, sop_tree
from .network import NMOS_WIDTH, OUTPUT, PMOS_WIDTH, Device, Network, NetworkError

METHODS = ("FAC", "FAC-PD", "BDD")


# -----------------------------------------------------------------------------
# Series-parallel networks from expression trees
# -----------------------------------------------------------------------------

class _Builder:
    def __init__(self, kind, width, prefix):
        self.kind = kind
        self.width = width
        self.prefix = prefix
        self.devices = []
        self.inverted = set()
        self.count = 0

    def net(self):
        self.count += 1
        return f"{self.prefix}_{self.count}"

    def gate(self, literal):
        # a pMOS conducts on a low gate, so it reads the complement of its literal
        direct = literal.positive == (self.kind == "nmos")
        if not direct:
            self.inverted.add(literal.name)
        return literal.name if direct else Network.complement_net(literal.name)

    def tree(self, node, top, bottom):
        if isinstance(node, Literal):
            self.devices.append(Device(self.kind, self.gate(node), top, bottom, self.width))
        elif isinstance(node, And):
            nets = [top] + [self.net() for _ in node.items[1:]] + [bottom]
            for index, item in enumerate(node.items):
                self.tree(item, nets[index], nets[index + 1])
        elif isinstance(node, Or):
            for item in node.items:
                self.tree(item, top, bottom)
        else:
            raise NetworkError(f"cannot build a network from {node!r}")


def _from_trees(name, method, expression, pulldown, pullup, widths):
    nmos, pmos = widths
    down = _Builder("nmos", nmos, "pd")
    down.tree(pulldown, OUTPUT, "VSS")
    up = _Builder("pmos", pmos, "pu")
    up.tree(pullup, OUTPUT, "VDD")
    return Network(name, method, expression.inputs, expression.table, down.devices, up.devices,
                   _ordered(expression.inputs, down.inverted | up.inverted),
                   series_depth(pulldown), series_depth(pullup), widths)


def _ordered(inputs, names):
    return tuple(name for name in inputs if name in names)


# -----------------------------------------------------------------------------
# Methods
# -----------------------------------------------------------------------------

def fac(expression, name, widths=(NMOS_WIDTH, PMOS_WIDTH)):
    """Pull-down on the factored minimum SOP of f, pull-up on that of !f, each on its own."""
    count, inputs = expression.width, expression.inputs
    (down, down_exact), (up, up_exact) = (factored(minimum_sop(table, count), inputs)
                                          for table in (expression.table, full_mask(count) & ~expression.table))
    network = _from_trees(name, "FAC", expression, down, up, widths)
    network.exact = down_exact and up_exact
    return network


def fac_pd(expression, name, widths=(NMOS_WIDTH, PMOS_WIDTH)):
    """Pull-down on f as written, pull-up its topological dual."""
    pulldown = negation_normal(expression.tree)
    pullup = negation_normal(Not(expression.tree))
    return _from_trees(name, "FAC-PD", expression, pulldown, pullup, widths)


def bdd(expression, name, widths=(NMOS_WIDTH, PMOS_WIDTH), orders=None):
    """Pull-down on the BDD of f, pull-up on that of !f, each in the order with the least stack."""
    count, inputs = expression.width, expression.inputs
    nmos, pmos = widths
    diagrams = least_stacks(expression.table, count, orders)
    planes = []
    for kind, terminal, rail, width, prefix in (("nmos", ONE, "VSS", nmos, "pd"),
                                                 ("pmos", ZERO, "VDD", pmos, "pu")):
        diagram = diagrams[terminal]
        builder = _Builder(kind, width, prefix)
        nets = {diagram.root: OUTPUT, terminal: rail}
        for node, child, variable, level in diagram.edges(terminal):
            for number in (node, child):
                if number not in nets:
                    nets[number] = builder.net()
            literal = Literal(inputs[variable], level == 1)
            builder.devices.append(Device(kind, builder.gate(literal), nets[node], nets[child], width))
        planes.append((builder, diagram.depth(terminal)))
    (down, down_depth), (up, up_depth) = planes
    return Network(name, "BDD", inputs, expression.table, down.devices, up.devices,
                   _ordered(inputs, down.inverted | up.inverted), down_depth, up_depth, widths)


def generate(expression, method, name, widths=(NMOS_WIDTH, PMOS_WIDTH)):
    if not isinstance(expression, Expression):
        raise NetworkError(f"{name}: not a parsed expression")
    builders = {"FAC": fac, "FAC-PD": fac_pd, "BDD": bdd}
    if method not in builders:
        raise NetworkError(f"{name}: unknown method '{method}', expected one of {', '.join(METHODS)}")
    return builders[method](expression, name, widths)


def sop_expression(table, inputs):
    """The function written as its minimum sum of products, the form FAC-PD reads for a class."""
    tree = sop_tree(minimum_sop(table, len(inputs)), inputs)
    return Expression(str(tree), tree, tuple(inputs), table)
