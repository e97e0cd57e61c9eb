# -----------------------------------------------------------------------------
# expression.py    Boolean expressions and truth tables
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from .network import NetworkError, OUTPUT, SUPPLIES

MAX_INPUTS = 6
RESERVED = {name.lower() for name in (OUTPUT,) + SUPPLIES}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GENERATED = re.compile(r".*_n|p[du]_[0-9]+")   # complement and inner nets that the generator names


class PositionError(Exception):
    """A refusal that points at a place in the text it was given."""

    def __init__(self, text, position, reason):
        self.text = text
        self.position = position
        self.reason = reason
        super().__init__(f"{reason} at position {position} of '{text}'")


class ExpressionError(PositionError, NetworkError):
    pass


# -----------------------------------------------------------------------------
# Expression tree
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Literal:
    name: str
    positive: bool = True

    def __str__(self):
        return self.name if self.positive else f"!{self.name}"


@dataclass(frozen=True)
class Not:
    item: object

    def __str__(self):
        return f"!({self.item})"


@dataclass(frozen=True)
class And:
    items: tuple

    def __str__(self):
        return "*".join(f"({item})" if isinstance(item, Or) else str(item) for item in self.items)


@dataclass(frozen=True)
class Or:
    items: tuple

    def __str__(self):
        return "+".join(str(item) for item in self.items)


def negation_normal(node, negate=False):
    """Push every negation down to the literals (De Morgan)."""
    if isinstance(node, Literal):
        return Literal(node.name, node.positive != negate)
    if isinstance(node, Not):
        return negation_normal(node.item, not negate)
    items = tuple(negation_normal(item, negate) for item in node.items)
    flip = isinstance(node, And) == negate
    return Or(items) if flip else And(items)


# -----------------------------------------------------------------------------
# Truth tables
# -----------------------------------------------------------------------------

def full_mask(count):
    return (1 << (1 << count)) - 1


def variable_mask(index, count):
    """Truth table of input `index`: bit k is set where bit `index` of k is."""
    block = 1 << index
    pattern = ((1 << block) - 1) << block
    mask, period = 0, 2 * block
    for start in range(0, 1 << count, period):
        mask |= pattern << start
    return mask


def evaluate(node, inputs):
    count = len(inputs)
    masks = {name: variable_mask(index, count) for index, name in enumerate(inputs)}
    full = full_mask(count)

    def walk(item):
        if isinstance(item, Literal):
            value = masks[item.name]
            return value if item.positive else full & ~value
        if isinstance(item, Not):
            return full & ~walk(item.item)
        values = [walk(child) for child in item.items]
        result = values[0]
        for value in values[1:]:
            result = result & value if isinstance(item, And) else result | value
        return result

    return walk(node)


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Expression:
    text: str
    tree: object
    inputs: tuple
    table: int

    @property
    def width(self):
        return len(self.inputs)


class _Parser:
    def __init__(self, text):
        self.text = text
        self.position = 0
        self.names = {}

    def fail(self, reason, position=None):
        raise ExpressionError(self.text, self.position if position is None else position, reason)

    def skip(self):
        while self.position < len(self.text) and self.text[self.position].isspace():
            self.position += 1

    def peek(self):
        self.skip()
        return self.text[self.position] if self.position < len(self.text) else ""

    def sum(self):
        items = [self.product()]
        while self.peek() == "+":
            self.position += 1
            items.append(self.product())
        return items[0] if len(items) == 1 else Or(tuple(items))

    def product(self):
        items = [self.factor()]
        while self.peek() == "*":
            self.position += 1
            items.append(self.factor())
        return items[0] if len(items) == 1 else And(tuple(items))

    def factor(self):
        char = self.peek()
        if char == "!":
            self.position += 1
            item = self.factor()
            if isinstance(item, Literal):
                return Literal(item.name, not item.positive)
            return Not(item)
        if char == "(":
            start = self.position
            self.position += 1
            item = self.sum()
            if self.peek() != ")":
                self.fail("unclosed parenthesis", start)
            self.position += 1
            return item
        match = NAME.match(self.text, self.position)
        if not match:
            self.fail("end of expression where a name was expected" if not char else f"unexpected '{char}'")
        name = match.group()
        self.names.setdefault(name, self.position)
        self.position = match.end()
        return Literal(name)


def parse(text, inputs=None):
    """Parse the study's syntax (`!a*b+c`, parentheses) into a non-constant function."""
    if not isinstance(text, str):
        raise ExpressionError(str(text), 0, "the expression is not a string")
    parser = _Parser(text)
    tree = parser.sum()
    if parser.peek():
        parser.fail(f"unexpected '{parser.peek()}'")

    names = parser.names
    seen = {}
    for name, position in sorted(names.items(), key=lambda item: item[1]):
        if name.lower() in RESERVED:
            raise ExpressionError(text, position, f"'{name}' is a pin or supply name of the cell")
        if GENERATED.fullmatch(name):
            raise ExpressionError(text, position, f"'{name}' has the form of a net that the generator names")
        other = seen.setdefault(name.lower(), name)
        if other != name:
            raise ExpressionError(text, position, f"'{name}' and '{other}' differ only in case")

    if inputs is None:
        inputs = tuple(sorted(names, key=lambda name: (name.lower(), name)))
    else:
        inputs = tuple(inputs)
        for index, name in enumerate(inputs):
            if not isinstance(name, str) or not NAME.fullmatch(name) or name.lower() in RESERVED:
                raise ExpressionError(text, 0, f"input {index} ({name!r}) is not a usable pin name")
        if len({name.lower() for name in inputs}) != len(inputs):
            raise ExpressionError(text, 0, f"the inputs {', '.join(inputs)} repeat a name")
        for name, position in names.items():
            if name not in inputs:
                raise ExpressionError(text, position, f"unknown name '{name}'")

    if len(inputs) > MAX_INPUTS:
        position = sorted(names.values())[MAX_INPUTS] if len(names) > MAX_INPUTS else 0
        raise ExpressionError(text, position, f"{len(inputs)} inputs, more than {MAX_INPUTS}")

    table = evaluate(tree, inputs)
    if table in (0, full_mask(len(inputs))):
        raise ExpressionError(text, 0, f"constant function (always {int(table != 0)})")
    return Expression(text, tree, inputs, table)
