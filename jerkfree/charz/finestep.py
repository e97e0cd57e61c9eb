# -----------------------------------------------------------------------------
# finestep.py    Liberty timing tables against fine-step runs
# -----------------------------------------------------------------------------

from pathlib import Path

from ..views import liberty_read
from .corners import INDEX, CharzError
from .floplib import flop_arc_tables
from .tables import arc_tables

FINE  = 1e-12           # s, largest step of the reference runs
SHARE = 0.05            # of the reference value
FLOOR = 0.002           # ns, the least allowed distance

TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def within(written, fine):
    """A written value within 5 % or 2 ps of the fine run, both in ns."""
    return abs(written - fine) <= max(SHARE * abs(fine), FLOOR)


# -----------------------------------------------------------------------------
# Tables of the fine runs
# -----------------------------------------------------------------------------

def fine_tables(outcomes, corners, index=INDEX):
    """{(corner, cell, pin, output, timing type, edge): [row][col] Sample} of arc and flop delay decks.

    corners: {name: Corner} of every deck. A deck that failed is an error.
    """
    found, flop_sides = {}, {}
    for outcome in outcomes:
        if outcome.error:
            raise CharzError(outcome.error)
        deck = outcome.deck
        vdd = corners[deck.corner].vdd
        if deck.kind == "arc":
            arc = deck.arc
            for edge, grid in arc_tables(arc, outcome.points, vdd, deck.path, index).tables.items():
                found[(deck.corner, deck.cell, arc.pin, arc.output, "combinational", edge)] = grid
        elif deck.kind == "flop-arc":
            arc, side = deck.arc
            flop_sides.setdefault((deck.corner, deck.cell, arc), {})[side] = outcome.points
        else:
            raise CharzError(f"{deck.path}: a {deck.kind} deck has no timing table")
    for (corner, cell, arc), per_side in flop_sides.items():
        grid = flop_arc_tables(arc, per_side, corners[corner].vdd, f"{cell} at {corner}", index)
        found[(corner, cell, arc.pin, arc.output, arc.timing_type, arc.output_edge)] = grid
    return found


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

def liberty_tables(path):
    """{(cell, pin, output, timing type, table): {(transition, load): ns}} of every delay and transition table."""
    path = Path(path)
    if not path.is_file():
        raise CharzError(f"{path}: Liberty file does not exist")

    def fail(item, reason):
        raise CharzError(f"{path}:{item.line}: {reason}")

    library = liberty_read.read(path, CharzError)
    templates = {group.args[0]: group for group in library.children("lu_table_template") if group.args}
    found = {}
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attribute("related_pin")
                if related is None:
                    fail(timing, f"timing group of {cell.args[0]} pin {pin.args[0]} has no related_pin")
                related = related.value.strip('"')
                kind = timing.attribute("timing_type")
                timing_type = kind.value.strip('"') if kind else "combinational"
                for name in TABLES.values():
                    for group in timing.children(name):
                        where = f"{cell.args[0]} {related} to {pin.args[0]} {name}"
                        table = liberty_read.table(group, templates, where, fail)
                        if len(table.indices) != 2:
                            fail(group, f"{where} is not indexed by transition and load")
                        transitions, loads = table.indices
                        key = (cell.args[0], related, pin.args[0], timing_type, name)
                        found[key] = {(transition, load): table.rows[row][col]
                                      for row, transition in enumerate(transitions)
                                      for col, load in enumerate(loads)}
    return found


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def compare(fine, written, corner, index=INDEX, source="Liberty"):
    """A row for every point of the fine tables of one corner against its Liberty tables.

    fine: from fine_tables; written: from liberty_tables. A table or point that the Liberty lacks
    is an error.
    """
    rows = []
    for (at, cell, pin, output, timing_type, edge), grid in sorted(fine.items(), key=lambda item: item[0][1:]):
        if at != corner:
            continue
        for quantity in ("delay", "transition"):
            name = TABLES[(quantity, edge)]
            table = written.get((cell, pin, output, timing_type, name))
            if table is None:
                raise CharzError(f"{source}: no {name} of {cell} {pin} to {output} ({timing_type}) at {corner}")
            for row, transition in enumerate(index.transitions):
                for col, load in enumerate(index.loads):
                    if (transition, load) not in table:
                        raise CharzError(f"{source}: {cell} {pin} to {output} {name} has no point "
                                         f"{transition:g} ns, {load:g} pF")
                    ours, reference = table[(transition, load)], getattr(grid[row][col], quantity)
                    rows.append({"corner": corner, "cell": cell, "arc": f"{pin}_{output}",
                                 "timing_type": timing_type, "edge": edge, "quantity": quantity,
                                 "transition_ns": transition, "load_pF": load,
                                 "liberty_ps": round(ours * 1e3, 3), "fine_ps": round(reference * 1e3, 3),
                                 "error_ps": round((ours - reference) * 1e3, 3),
                                 "within": within(ours, reference)})
    return rows


def largest(rows):
    """The row with the largest error relative to the fine value; the first of equal ones."""
    if not rows:
        raise CharzError("no point to choose from")
    worst = rows[0]
    for row in rows[1:]:
        if abs(row["error_ps"]) * abs(worst["fine_ps"]) > abs(worst["error_ps"]) * abs(row["fine_ps"]):
            worst = row
    return worst
