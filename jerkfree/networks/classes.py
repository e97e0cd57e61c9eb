# -----------------------------------------------------------------------------
# classes.py    P-equivalence classes of n-input functions
# -----------------------------------------------------------------------------

from itertools import permutations

from .expression import full_mask


def _index_maps(count):
    """For each input permutation, where each truth-table row goes."""
    maps = []
    for order in permutations(range(count)):
        rows = []
        for row in range(1 << count):
            moved = 0
            for index, target in enumerate(order):
                moved |= ((row >> index) & 1) << target
            rows.append(moved)
        maps.append(rows)
    return maps


def permute(table, rows):
    moved = 0
    for row, target in enumerate(rows):
        if (table >> row) & 1:
            moved |= 1 << target
    return moved


def p_classes(count=4):
    """Representatives (least truth table of each orbit) of every class, constants included."""
    if not 1 <= count <= 4:
        raise ValueError(f"P-classes are enumerated for 1 to 4 inputs, not {count}")
    maps = _index_maps(count)
    seen = bytearray(1 << (1 << count))
    found = []
    for table in range(len(seen)):
        if seen[table]:
            continue
        orbit = {permute(table, rows) for rows in maps}
        for member in orbit:
            seen[member] = 1
        found.append(min(orbit))
    return found


def non_constant(classes, count):
    return [table for table in classes if table not in (0, full_mask(count))]
