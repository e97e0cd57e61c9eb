# -----------------------------------------------------------------------------
# charz/__main__.py    Characterise cells and write Liberty
# -----------------------------------------------------------------------------

import argparse
import csv
import logging
import sys
import time
from pathlib import Path

from ..kit import kit_lef
from .cells import kit_cell, library_cell, read_areas
from .corners import INDEX, CharzError, read_corners
from .decks import POINT_MEASURES, PIN_MEASURES, STEP, arc_deck, leakage_deck, pins_deck
from .liberty import cell_group, library_text
from .run import TIMEOUT, run_all
from .tables import arc_tables, leakages, pin_capacitances

log = logging.getLogger("jerkfree.charz")


def arc_points(arc, index=INDEX):
    return [("point", str(state), str(row), str(col)) for state in range(len(arc.states))
            for row in range(len(index.transitions)) for col in range(len(index.loads))]


def pin_points(cell):
    return [("pin", pin, str(vector)) for pin in cell.inputs for vector in range(1 << (len(cell.inputs) - 1))]


def leakage_points(cell):
    return [("vector", str(vector)) for vector in range(1 << len(cell.inputs))]


# -----------------------------------------------------------------------------
# Decks of every cell and corner
# -----------------------------------------------------------------------------

def plan(cells, corners, runs, step=STEP, index=INDEX):
    jobs = []
    for corner in corners:
        for cell in cells:
            folder = Path(runs) / corner.name / cell.name
            for arc in cell.arcs():
                jobs.append((arc_deck(folder / arc.name, cell, corner, arc, step, index), arc_points(arc, index),
                             POINT_MEASURES))
            jobs.append((pins_deck(folder / "pins", cell, corner, step), pin_points(cell), PIN_MEASURES))
            jobs.append((leakage_deck(folder / "leakage", cell, corner), leakage_points(cell), ("current",)))

    # longest first, so the pool ends together
    return sorted(jobs, key=lambda job: -len(job[1]))


def assemble(cell, corner, outcomes, index=INDEX):
    arcs, capacitances, leakage = [], None, None
    for outcome in outcomes:
        deck = outcome.deck
        if deck.kind == "arc":
            arcs.append(arc_tables(deck.arc, outcome.points, corner.vdd, deck.path, index))
        elif deck.kind == "pins":
            capacitances = pin_capacitances(cell, outcome.points, corner.vdd, deck.path)
        else:
            leakage = leakages(cell, outcome.points, corner.vdd, deck.path)
    order = {arc.name: index for index, arc in enumerate(cell.arcs())}
    arcs.sort(key=lambda tables: order[tables.arc.name])
    return cell_group(cell, arcs, capacitances, leakage, index)


def write_times(path, outcomes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "cell", "kind", "deck", "seconds"))
        for outcome in outcomes:
            deck = outcome.deck
            writer.writerow((deck.corner, deck.cell, deck.kind, deck.path, f"{outcome.seconds:.2f}"))


def characterise(cells, corners, library, out, runs, workers=None, step=STEP, ngspice="ngspice",
                 timeout=TIMEOUT, index=INDEX):
    """Liberty files for every corner, written only when every deck of every cell succeeded."""
    began = time.monotonic()
    jobs = plan(cells, corners, runs, step, index)
    log.info("%d decks for %d cells at %d corners", len(jobs), len(cells), len(corners))
    outcomes = run_all(jobs, workers, ngspice, timeout)
    write_times(Path(runs) / "times.csv", outcomes)

    failed = [outcome for outcome in outcomes if outcome.error]
    if failed:
        names = sorted({(outcome.deck.cell, outcome.deck.corner) for outcome in failed})
        raise CharzError(f"{len(failed)} of {len(outcomes)} decks failed ({', '.join('/'.join(n) for n in names)}); "
                         f"first: {failed[0].error}")

    written = []
    for corner in corners:
        groups = []
        for cell in cells:
            ours = [outcome for outcome in outcomes
                    if outcome.deck.cell == cell.name and outcome.deck.corner == corner.name]
            groups.append(assemble(cell, corner, ours, index))
        name = f"{library}_{corner.name}"
        path = Path(out) / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(name, corner, groups, index))
        written.append(path)
        log.info("wrote %s", path)
    log.info("%d decks in %.0f s", len(outcomes), time.monotonic() - began)
    return written


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerkfree.charz", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", type=Path, required=True, help="locked limits file with the corners")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all)")
    parser.add_argument("--netlists", type=Path, required=True, help="folder of extracted CELL.spice")
    parser.add_argument("--lef", type=Path, help="LEF with the cells' sizes (default: the kit's, with --kit)")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--kit", action="store_true", help="the cells are kit cells")
    parser.add_argument("--library", required=True, help="library name, before the corner")
    parser.add_argument("--out", type=Path, required=True, help="folder of the Liberty files")
    parser.add_argument("--runs", type=Path, required=True, help="folder of the run folders")
    parser.add_argument("--add-transition", type=float, action="append", default=[], metavar="NS",
                        help="an input transition added to the table index")
    parser.add_argument("--add-load", type=float, action="append", default=[], metavar="PF",
                        help="a load added to the table index")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: every core allowed)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(message)s")

    try:
        corners = read_corners(args.limits, args.corner)
        if args.kit:
            areas = read_areas(args.lef or kit_lef(CharzError))
            cells = [kit_cell(name, args.netlists, areas) for name in args.cells]
        else:
            if not args.lef:
                raise CharzError("--lef is needed for library cells")
            areas = read_areas(args.lef)
            cells = [library_cell(name, args.cells_dir, args.netlists, areas) for name in args.cells]
        index = INDEX.adding(args.add_transition, args.add_load)
        characterise(cells, corners, args.library, args.out, args.runs, args.jobs, ngspice=args.ngspice,
                     index=index)
    except CharzError as error:
        log.error("%s", error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
