# -----------------------------------------------------------------------------
# factor.py    Exact minimum sum of products and algebraic factoring
# -----------------------------------------------------------------------------

from functools import lru_cache

from .expression import And, Literal, Or, full_mask, variable_mask
from .network import NetworkError

COVER_LIMIT  = 1_000_000   # branch-and-bound nodes of one minimum cover
FACTOR_LIMIT = 2_000       # sub-expressions of one least-literal factoring

# A cube is an int over 2n literal bits: bit 2v is input v, bit 2v + 1 its complement.


def literal_bit(variable, positive):
    return 1 << (2 * variable + (0 if positive else 1))


@lru_cache(maxsize=None)
def cube_literals(cube):
    found, bit = [], 0
    while cube >> bit:
        if (cube >> bit) & 1:
            found.append((bit // 2, bit % 2 == 0))
        bit += 1
    return found


# -----------------------------------------------------------------------------
# Minimum sum of products
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _cubes(count):
    """Every cube over `count` inputs with the minterms it covers."""
    variables = [variable_mask(index, count) for index in range(count)]
    full = full_mask(count)
    cubes = []
    for care in range(1 << count):
        value = care
        while True:
            minterms, cube = full, 0
            for index in range(count):
                if (care >> index) & 1:
                    positive = bool((value >> index) & 1)
                    minterms &= variables[index] if positive else full & ~variables[index]
                    cube |= literal_bit(index, positive)
            cubes.append((cube, minterms, bin(care).count("1")))
            if value == 0:
                break
            value = (value - 1) & care
    return cubes


def prime_implicants(table, count):
    covers = {cube: minterms for cube, minterms, _ in _cubes(count) if minterms & ~table == 0}
    primes = []
    for cube, minterms in covers.items():
        bigger = False
        for variable, positive in cube_literals(cube):
            if cube & ~literal_bit(variable, positive) in covers:
                bigger = True
                break
        if not bigger:
            primes.append((cube, minterms))
    return primes


@lru_cache(maxsize=None)
def minimum_sop(table, count):
    """Fewest products, then fewest literals; ties go to the first cover found in a fixed order."""
    if table == 0:
        return ()
    primes = prime_implicants(table, count)
    primes.sort(key=lambda item: (-bin(item[1]).count("1"), bin(item[0]).count("1"), item[0]))
    literals = {cube: bin(cube).count("1") for cube, _ in primes}
    best = [None, (len(primes) + 1, 0)]
    nodes = [0]

    def search(uncovered, chosen, products, literal_count):
        nodes[0] += 1
        if nodes[0] > COVER_LIMIT:
            raise NetworkError(f"the minimum cover of {table:#x} over {count} inputs was not found within "
                               f"{COVER_LIMIT:,} search nodes")
        if (products, literal_count) >= tuple(best[1]):
            return
        if uncovered == 0:
            best[0], best[1] = tuple(chosen), (products, literal_count)
            return
        if products + 1 > best[1][0]:
            return
        # branch on the uncovered minterm with the fewest primes over it
        options = None
        remaining = uncovered
        while remaining:
            bit = remaining & -remaining
            remaining ^= bit
            over = [item for item in primes if item[1] & bit]
            if options is None or len(over) < len(options):
                options = over
                if len(over) == 1:
                    break
        for cube, minterms in options:
            chosen.append(cube)
            search(uncovered & ~minterms, chosen, products + 1, literal_count + literals[cube])
            chosen.pop()

    search(table, [], 0, 0)
    return tuple(sorted(best[0], key=_cube_key))


def _cube_key(cube):
    return [(variable, not positive) for variable, positive in cube_literals(cube)]


def sop_tree(cubes, inputs):
    """The sum of products as written, one product a cube."""
    products = [_product(cube, inputs) for cube in cubes]
    return products[0] if len(products) == 1 else Or(tuple(products))


def _product(cube, inputs):
    items = tuple(Literal(inputs[variable], positive) for variable, positive in cube_literals(cube))
    return items[0] if len(items) == 1 else And(items)


# -----------------------------------------------------------------------------
# Algebraic factoring
# -----------------------------------------------------------------------------

def _divide(cubes, divisor):
    """Weak division: the quotient Q and remainder R with cubes = Q * divisor + R."""
    quotient = None
    for part in divisor:
        partial = {cube & ~part for cube in cubes if cube & part == part}
        quotient = partial if quotient is None else quotient & partial
        if not quotient:
            return frozenset(), frozenset(cubes)
    product = {q | d for q in quotient for d in divisor}
    return frozenset(quotient), frozenset(cube for cube in cubes if cube not in product)


def _common(cubes):
    common = -1
    for cube in cubes:
        common &= cube
    return common


def _kernels(cubes, start=0, found=None):
    """Kernels of a cube set (cube-free quotients by a cube), in a fixed order."""
    found = [] if found is None else found
    width = max(cubes).bit_length()
    for bit_index in range(start, width):
        bit = 1 << bit_index
        holding = [cube for cube in cubes if cube & bit]
        if len(holding) < 2:
            continue
        common = _common(holding)
        if common & (bit - 1):
            continue
        kernel = frozenset(cube & ~common for cube in holding)
        _kernels(kernel, bit_index + 1, found)
        if kernel not in found:
            found.append(kernel)
    return found


class _Exhausted(Exception):
    pass


class _Factoring:
    """Least literals, then least series depth, over every kernel and literal divisor.

    With a limit the memo lives for one call only, so the limit cuts the same inputs whatever ran
    before.
    """

    def __init__(self, limit=None):
        self.limit = limit
        self.memo = {}

    def __call__(self, cubes):
        node = self.memo.get(cubes)
        if node is None:
            if self.limit is not None and len(self.memo) >= self.limit:
                raise _Exhausted
            self.memo[cubes] = node = self.best(cubes)
        return node

    def best(self, cubes):
        if len(cubes) == 1:
            (cube,) = cubes
            return ("and", tuple(("lit", bit) for bit in _bits(cube)))
        common = _common(cubes)
        if common:
            rest = self(frozenset(cube & ~common for cube in cubes))
            return ("and", tuple(("lit", bit) for bit in _bits(common)) + (rest,))

        candidates = []
        counts = {}
        for cube in cubes:
            for bit in _bits(cube):
                counts[bit] = counts.get(bit, 0) + 1
        for bit in sorted(counts):
            if counts[bit] > 1:
                candidates.append(frozenset([1 << bit]))
        for kernel in _kernels(cubes):
            if kernel != cubes and kernel not in candidates:
                candidates.append(kernel)

        best = ("or", tuple(self(frozenset([cube])) for cube in sorted(cubes, key=_cube_key)))
        best_key = _score(best)
        for divisor in candidates:
            quotient, remainder = _divide(cubes, divisor)
            if not quotient:
                continue
            left, right = self(quotient), self(divisor)
            # literals nearest the output, compound factors towards the rail
            pair = (left, right) if _is_literal(left) or not _is_literal(right) else (right, left)
            term = ("and", pair)
            tree = ("or", (term, self(remainder))) if remainder else term
            key = _score(tree)
            if key < best_key:
                best, best_key = tree, key
        return best


def _bits(cube):
    return [bit for bit in range(cube.bit_length()) if (cube >> bit) & 1]


def _is_literal(node):
    return node[0] == "lit" or (node[0] == "and" and len(node[1]) == 1 and node[1][0][0] == "lit")


@lru_cache(maxsize=None)
def _shape(node):
    """Literal count and series depth of a raw factored tree."""
    kind, items = node
    if kind == "lit":
        return 1, 1
    shapes = [_shape(item) for item in items]
    literals = sum(shape[0] for shape in shapes)
    depth = sum(shape[1] for shape in shapes) if kind == "and" else max(shape[1] for shape in shapes)
    return literals, depth


def _score(node):
    literals, depth = _shape(node)
    return literals, depth, _text(node)


@lru_cache(maxsize=None)
def _text(node):
    kind, items = node
    if kind == "lit":
        return f"{'' if items % 2 == 0 else '!'}{items // 2:02d}"
    joined = ("*" if kind == "and" else "+").join(_text(item) for item in items)
    return f"({joined})"


def _quick_factor(cubes):
    """Literal by literal: the literal in the most products is taken out first."""
    if len(cubes) == 1:
        (cube,) = cubes
        return ("and", tuple(("lit", bit) for bit in _bits(cube)))
    counts = {}
    for cube in cubes:
        for bit in _bits(cube):
            counts[bit] = counts.get(bit, 0) + 1
    bit = min(counts, key=lambda item: (-counts[item], item))
    if counts[bit] < 2:
        return ("or", tuple(_quick_factor(frozenset([cube])) for cube in sorted(cubes, key=_cube_key)))
    literal = 1 << bit
    quotient = frozenset(cube & ~literal for cube in cubes if cube & literal)
    remainder = frozenset(cube for cube in cubes if not cube & literal)
    inner = _quick_factor(quotient) if all(quotient) else ("lit", bit)
    term = ("and", (("lit", bit), inner)) if all(quotient) else inner
    return ("or", (term, _quick_factor(remainder))) if remainder else term


# Up to four inputs the search runs to the end with one shared memo. Over every 4-input P-class and
# its complement the largest search visited 251 sub-expressions.
_SMALL = _Factoring()


def factored(cubes, inputs, limit=None):
    """Factored form of a sum of products over `inputs`, and whether the least-literal search finished.

    By default the search is unlimited up to four inputs and stops after FACTOR_LIMIT sub-expressions
    above that (six-input parity would take hours). A cut search is replaced by factoring literal by
    literal.
    """
    if not cubes:
        raise ValueError("no product to factor")
    cubes = frozenset(cubes)
    width = max(cube.bit_length() for cube in cubes)
    if limit is None and width <= 8:
        return _build(_SMALL(cubes), inputs), True
    try:
        return _build(_Factoring(limit or FACTOR_LIMIT)(cubes), inputs), True
    except _Exhausted:
        return _build(_quick_factor(cubes), inputs), False


def factor(cubes, inputs):
    return factored(cubes, inputs)[0]


def _build(node, inputs):
    kind, items = node
    if kind == "lit":
        return Literal(inputs[items // 2], items % 2 == 0)
    children = []
    for item in items:
        child = _build(item, inputs)
        same = And if kind == "and" else Or
        children.extend(child.items if isinstance(child, same) else (child,))
    if len(children) == 1:
        return children[0]
    return And(tuple(children)) if kind == "and" else Or(tuple(children))


def literal_count(node):
    if isinstance(node, Literal):
        return 1
    return sum(literal_count(item) for item in node.items)


def series_depth(node):
    if isinstance(node, Literal):
        return 1
    depths = [series_depth(item) for item in node.items]
    return sum(depths) if isinstance(node, And) else max(depths)
