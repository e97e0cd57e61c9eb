#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# charz_step.py    Liberty delays and transitions against 1 ps runs
# -----------------------------------------------------------------------------

import argparse
import csv
import logging
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benchmarks.networks import describe_run  # noqa: E402
from jerkfree.charz import read_corners  # noqa: E402
from jerkfree.charz.__main__ import arc_points  # noqa: E402
from jerkfree.charz.cells import library_cell, read_areas  # noqa: E402
from jerkfree.charz.corners import INDEX, CharzError  # noqa: E402
from jerkfree.charz.decks import POINT_MEASURES, arc_deck  # noqa: E402
from jerkfree.charz.flop import library_flop  # noqa: E402
from jerkfree.charz.flopdecks import EDGE_MEASURES, arc_start, flop_arc_deck, flop_arcs  # noqa: E402
from jerkfree.charz.floplib import flop_arc_tables  # noqa: E402
from jerkfree.charz.run import run_all  # noqa: E402
from jerkfree.charz.tables import arc_tables  # noqa: E402
from jerkfree.views import liberty_read  # noqa: E402

COMBINATIONAL = ["je_maji3_fac_1", "je_maji3_facpd_1", "je_maji3_bdd_1", "je_maj3_1", "je_voterr_1"]
FLOPS         = ["je_dfrtmr_1"]
FINE          = 1e-12       # s, largest step of the reference runs
SHARE         = 0.05        # of the 1 ps value
FLOOR         = 0.002       # ns
NAMES         = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                 ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}

log = logging.getLogger("charz_step")


def within(written, fine):
    return abs(written - fine) <= max(SHARE * abs(fine), FLOOR)


# -----------------------------------------------------------------------------
# 1 ps tables
# -----------------------------------------------------------------------------

def plan(corners, cells, runs, netlists, lef):
    """(key, arc, jobs) of every arc; key is (corner, cell, related pin, output, timing type)."""
    areas = read_areas(lef)
    planned = []
    for corner in corners:
        for name in [name for name in COMBINATIONAL if name in cells]:
            cell = library_cell(name, ROOT / "cells", netlists, areas)
            for arc in cell.arcs():
                deck = arc_deck(Path(runs) / corner.name / name / arc.name, cell, corner, arc, FINE)
                planned.append(((corner, name, arc.pin, arc.output, "combinational"), arc,
                                [(deck, arc_points(arc), POINT_MEASURES)]))
        for name in [name for name in FLOPS if name in cells]:
            flop = library_flop(name, ROOT / "cells", netlists, areas)
            for arc in flop_arcs(flop):
                jobs = []
                for side in range(len(arc.states)):
                    expected = [("point", str(side), str(row), str(col))
                                for row in range(len(INDEX.transitions)) for col in range(len(INDEX.loads))]
                    folder = Path(runs) / corner.name / name
                    start = arc_start(folder, flop, corner, arc, side)
                    deck = flop_arc_deck(folder, flop, corner, arc, side, start, FINE)
                    jobs.append((deck, expected, EDGE_MEASURES))
                planned.append(((corner, name, arc.pin, arc.output, arc.timing_type), arc, jobs))
    return planned


def fine_tables(planned, outcomes):
    """{(corner name, cell, pin, output, timing type, edge): [[Sample]]} from the 1 ps runs."""
    found, first = {}, 0
    for (corner, name, pin, output, timing_type), arc, jobs in planned:
        ours = outcomes[first:first + len(jobs)]
        first += len(jobs)
        errors = [outcome.error for outcome in ours if outcome.error]
        if errors:
            raise CharzError(errors[0])
        source = ours[0].deck.path
        if name in FLOPS:
            per_side = {side: outcome.points for side, outcome in enumerate(ours)}
            tables = {arc.output_edge: flop_arc_tables(arc, per_side, corner.vdd, source)}
        else:
            tables = arc_tables(arc, ours[0].points, corner.vdd, source).tables
        for edge, grid in tables.items():
            found[(corner.name, name, pin, output, timing_type, edge)] = grid
    return found


# -----------------------------------------------------------------------------
# Liberty tables
# -----------------------------------------------------------------------------

def liberty_tables(path):
    """{(cell, pin, output, timing type, table name): {(transition, load): ns}} of a Liberty file."""
    def fail(item, reason):
        raise CharzError(f"{path}:{item.line}: {reason}")

    library = liberty_read.read(path, CharzError)
    templates = {group.args[0]: group for group in library.children("lu_table_template") if group.args}
    found = {}
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attribute("related_pin").value.strip('"')
                kind = timing.attribute("timing_type")
                timing_type = kind.value.strip('"') if kind else "combinational"
                for name in NAMES.values():
                    for group in timing.children(name):
                        table = liberty_read.table(group, templates, f"{cell.args[0]} {related} {name}", fail)
                        transitions, loads = table.indices
                        found[(cell.args[0], related, pin.args[0], timing_type, name)] = {
                            (transition, load): table.rows[row][col]
                            for row, transition in enumerate(transitions) for col, load in enumerate(loads)}
    return found


def compare(fine, libraries):
    """Rows of every table point of every 1 ps table against each Liberty folder."""
    rows = []
    for label, folder in libraries:
        written = {}
        for (corner, cell, pin, output, timing_type, edge), grid in sorted(fine.items()):
            if corner not in written:
                written[corner] = liberty_tables(Path(folder) / f"jerkfree_{corner}.lib")
            for quantity in ("delay", "transition"):
                key = (cell, pin, output, timing_type, NAMES[(quantity, edge)])
                if key not in written[corner]:
                    raise CharzError(f"{folder}: no {key[4]} of {cell} {pin} to {output} at {corner}")
                table = written[corner][key]
                for row, transition in enumerate(INDEX.transitions):
                    for col, load in enumerate(INDEX.loads):
                        reference = getattr(grid[row][col], quantity)
                        ours = table[(transition, load)]
                        rows.append({"liberty": label, "corner": corner, "cell": cell, "arc": f"{pin}_{output}",
                                     "timing_type": timing_type, "edge": edge, "quantity": quantity,
                                     "transition_ns": transition, "load_pF": load,
                                     "liberty_ps": round(ours * 1e3, 3), "fine_ps": round(reference * 1e3, 3),
                                     "error_ps": round((ours - reference) * 1e3, 3),
                                     "within": within(ours, reference)})
    return rows


def summary(rows):
    lines = ["| Liberty | corner | quantity | points | misses | tables with a miss | largest error |",
             "|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["liberty"], row["corner"], row["quantity"]), []).append(row)
    for (label, corner, quantity), found in groups.items():
        misses = [row for row in found if not row["within"]]
        tables = {(row["cell"], row["arc"], row["edge"]) for row in misses}
        worst = max(found, key=lambda row: abs(row["error_ps"]) / max(abs(row["fine_ps"]), 1e-9))
        lines.append(f"| {label} | {corner} | {quantity} | {len(found)} | {len(misses)} | {len(tables)} | "
                     f"{worst['error_ps']:+.2f} ps ({worst['error_ps'] / worst['fine_ps']:+.2%}) at {worst['cell']} "
                     f"{worst['arc']} {worst['edge']}, {worst['transition_ns']:g} ns, {worst['load_pF']:g} pF |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Compare Liberty delays and transitions with 1 ps runs.")
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench-step")
    parser.add_argument("--liberty", action="append", metavar="LABEL=FOLDER",
                        help="folder of jerkfree_CORNER.lib files (default: built=build/lib)")
    parser.add_argument("--cell", action="append", choices=COMBINATIONAL + FLOPS, help="default: every cell")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: every core allowed)")
    args = parser.parse_args()
    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(message)s")

    libraries = [entry.split("=", 1) for entry in (args.liberty or ["built=build/lib"])]
    if any(len(entry) != 2 for entry in libraries):
        parser.error("--liberty takes LABEL=FOLDER")
    corners = read_corners(ROOT / "signoff/jerkfree.limits.toml", args.corner)
    described = describe_run()
    planned = plan(corners, args.cell or COMBINATIONAL + FLOPS, args.out / "runs", ROOT / "build/extracted",
                   ROOT / "build/lef/jerkfree.lef")
    outcomes = run_all([job for _, _, jobs in planned for job in jobs], args.jobs)
    rows = compare(fine_tables(planned, outcomes), libraries)

    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"{key:14} {value}" for key, value in described.items()]
    lines += ["", f"Every delay and transition table point against a {FINE * 1e12:g} ps largest step, "
                  f"within {SHARE:.0%} or {FLOOR * 1e3:g} ps:", "", *summary(rows)]
    report = "\n".join(lines) + "\n"
    (args.out / "report.md").write_text(report)
    print(report, end="")
    return 0 if all(row["within"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
