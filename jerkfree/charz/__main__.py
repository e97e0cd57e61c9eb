# -----------------------------------------------------------------------------
# charz/__main__.py    Characterise cells and write Liberty
# -----------------------------------------------------------------------------

import argparse
import csv
import logging
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import kit_lef
from .cells import kit_cell, library_cell, read_areas
from .constraints import characterise_table, committed
from .corners import INDEX, CharzError, read_corners
from .decks import POINT_MEASURES, PIN_MEASURES, STEP, arc_deck, leakage_deck, pins_deck
from .flop import is_flop, library_flop
from .flopdecks import (EDGE_MEASURES, LEAKAGE_MEASURES, PASSIVE_MEASURES, PASSIVE_TRANSITIONS, arc_start,
                        flop_arc_deck, flop_arcs, flop_leakage_deck, leakage_states, passive_deck, passives)
from .floplib import FlopResults, flop_arc_tables, flop_group, flop_leakages, flop_templates, passive_energies
from .liberty import cell_group, library_text
from .probes import tables as constraint_tables
from .run import TIMEOUT, run_deck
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

def arc_jobs(cell, corner, folder, step=STEP, index=INDEX, names=None):
    """Jobs of the arc decks of a cell, or of the arcs named."""
    arcs = [arc for arc in cell.arcs() if names is None or arc.name in names]
    return [(arc_deck(Path(folder) / arc.name, cell, corner, arc, step, index), arc_points(arc, index),
             POINT_MEASURES) for arc in arcs]


def flop_arc_jobs(flop, corner, folder, step=STEP, index=INDEX, ngspice="ngspice", names=None):
    """Jobs of the delay decks of a flop, or of the arcs named, one a side state, each after its settling run."""
    cells = [(row, col) for row in range(len(index.transitions)) for col in range(len(index.loads))]
    sides = [(arc, side) for arc in flop_arcs(flop) if names is None or arc.name in names
             for side in range(len(arc.states))]
    with ThreadPoolExecutor(max_workers=min(len(sides), len(os.sched_getaffinity(0)))) as pool:
        starts = list(pool.map(lambda pair: arc_start(folder, flop, corner, *pair, ngspice), sides))
    jobs = []
    for (arc, side), start in zip(sides, starts):
        expected = [("point", str(side), str(row), str(col)) for row, col in cells]
        jobs.append((flop_arc_deck(folder, flop, corner, arc, side, start, step, index), expected, EDGE_MEASURES))
    return jobs


def plan(cells, corners, runs, step=STEP, index=INDEX):
    jobs = []
    for corner in corners:
        for cell in cells:
            folder = Path(runs) / corner.name / cell.name
            jobs += arc_jobs(cell, corner, folder, step, index)
            jobs.append((pins_deck(folder / "pins", cell, corner, step), pin_points(cell), PIN_MEASURES))
            jobs.append((leakage_deck(folder / "leakage", cell, corner), leakage_points(cell), ("current",)))

    # longest first, so the pool ends together
    return sorted(jobs, key=lambda job: -len(job[1]))


def plan_flop(flop, corner, runs, step=STEP, index=INDEX, ngspice="ngspice"):
    folder = Path(runs) / corner.name / flop.name
    jobs = flop_arc_jobs(flop, corner, folder, step, index, ngspice)
    for passive in passives(flop):
        expected = [("point", str(row)) for row in range(len(PASSIVE_TRANSITIONS))]
        jobs.append((passive_deck(folder, flop, corner, passive, step), expected, PASSIVE_MEASURES))
    for q in (0, 1):
        expected = [("vector", str(vector), str(q)) for vector, state_q in leakage_states(flop) if state_q == q]
        jobs.append((flop_leakage_deck(folder, flop, corner, q), expected, LEAKAGE_MEASURES))
    nodeset = flop.nodeset(0, corner.vdd)
    jobs.append((pins_deck(folder / "pins", flop, corner, step, (nodeset,)), pin_points(flop), PIN_MEASURES))
    return jobs


def assemble_flop(flop, corner, outcomes, constraints, index=INDEX):
    arcs, passive, per_q, capacitances = {}, {}, {}, None
    for outcome in outcomes:
        deck = outcome.deck
        if deck.kind == "flop-arc":
            arc, side = deck.arc
            arcs.setdefault(arc.name, (arc, {}))[1][side] = outcome.points
        elif deck.kind == "flop-passive":
            passive[deck.arc] = passive_energies(deck.arc, outcome.points, corner.vdd, deck.path)
        elif deck.kind == "flop-leakage":
            per_q[deck.arc] = outcome.points
        elif deck.kind == "pins":
            capacitances = pin_capacitances(flop, outcome.points, corner.vdd, deck.path)
    source = Path(outcomes[0].deck.path).parent.parent
    tables = {name: flop_arc_tables(arc, per_side, corner.vdd, source, index)
              for name, (arc, per_side) in arcs.items()}
    leakage = flop_leakages(flop, per_q, corner.vdd, source)
    results = FlopResults(tables, passive, leakage, capacitances, {found.table.name: found for found in constraints})
    return flop_group(flop, results, index)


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


def write_times(path, outcomes, constraints=(), searches=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "cell", "kind", "deck", "seconds", "probes", "warm"))
        for outcome in outcomes:
            deck = outcome.deck
            writer.writerow((deck.corner, deck.cell, deck.kind, deck.path, f"{outcome.seconds:.2f}", "", ""))
        for (result, _), (flop, corner, table, _) in zip(constraints, searches):
            if result is not None:
                writer.writerow((corner.name, flop.name, "constraint", table.name, f"{result.seconds:.2f}",
                                 result.transients, result.warm))


def _search(flop, corner, table, runs, warm, ngspice):
    try:
        return characterise_table(flop, corner, table, Path(runs) / corner.name / flop.name / table.name, warm,
                                  ngspice), ""
    except CharzError as error:
        return None, str(error)


def characterise(cells, corners, library, out, runs, workers=None, step=STEP, ngspice="ngspice",
                 timeout=TIMEOUT, index=INDEX, flops=(), warm=None):
    """Liberty files for every corner, written only when every deck and search of every cell succeeded.

    Searches and decks share one pool, and the searches, which are the longest jobs, start first.
    warm: folder of the committed Liberty files, whose constraint values start each search.
    """
    began = time.monotonic()
    jobs = plan(cells, corners, runs, step, index)
    for corner in corners:
        for flop in flops:
            jobs += plan_flop(flop, corner, runs, step, index, ngspice)
    searches = []
    for corner in corners:
        for flop in flops:
            values = committed(Path(warm) / f"{library}_{corner.name}.lib", flop.name) if warm else {}
            for table in constraint_tables(flop):
                searches.append((flop, corner, table, values.get((table.pin, table.related, table.timing_type,
                                                                   table.edge))))
    log.info("%d decks and %d constraint tables for %d cells at %d corners", len(jobs), len(searches),
             len(cells) + len(flops), len(corners))

    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = [pool.submit(_search, flop, corner, table, runs, start, ngspice)
                 for flop, corner, table, start in searches]
        futures = [pool.submit(run_deck, deck, expected, names, ngspice, timeout) for deck, expected, names in jobs]
        outcomes = [future.result() for future in futures]
        constraints = [future.result() for future in found]
    for outcome in outcomes:
        if outcome.error:
            log.error("%s", outcome.error)
    write_times(Path(runs) / "times.csv", outcomes, constraints, searches)

    failed = [outcome for outcome in outcomes if outcome.error]
    errors = [error for _, error in constraints if error]
    for error in errors:
        log.error("%s", error)
    if failed or errors:
        names = sorted({(outcome.deck.cell, outcome.deck.corner) for outcome in failed})
        first = failed[0].error if failed else errors[0]
        raise CharzError(f"{len(failed)} of {len(outcomes)} decks failed and {len(errors)} of {len(constraints)} "
                         f"constraint tables failed ({', '.join('/'.join(n) for n in names)}); first: {first}")

    written = []
    for corner in corners:
        groups = []
        for cell in cells:
            ours = [outcome for outcome in outcomes
                    if outcome.deck.cell == cell.name and outcome.deck.corner == corner.name]
            groups.append(assemble(cell, corner, ours, index))
        for flop in flops:
            ours = [outcome for outcome in outcomes
                    if outcome.deck.cell == flop.name and outcome.deck.corner == corner.name]
            tables = [result for (result, _), (owner, at, _, _) in zip(constraints, searches)
                      if owner is flop and at is corner]
            groups.append(assemble_flop(flop, corner, ours, tables, index))
        name = f"{library}_{corner.name}"
        path = Path(out) / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(name, corner, groups, index, flop_templates() if flops else ()))
        written.append(path)
        log.info("wrote %s", path)
    log.info("%d decks and %d searches in %.0f s", len(outcomes), len(constraints), time.monotonic() - began)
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
    parser.add_argument("--warm", type=Path, help="folder of committed Liberty files, whose constraint values "
                                                  "start the flop searches")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(levelname)s %(message)s")

    try:
        corners = read_corners(args.limits, args.corner)
        flops = []
        if args.kit:
            areas = read_areas(args.lef or kit_lef(CharzError))
            cells = [kit_cell(name, args.netlists, areas) for name in args.cells]
        else:
            if not args.lef:
                raise CharzError("--lef is needed for library cells")
            areas = read_areas(args.lef)
            cells = []
            for name in args.cells:
                if is_flop(name, args.cells_dir):
                    flops.append(library_flop(name, args.cells_dir, args.netlists, areas))
                else:
                    cells.append(library_cell(name, args.cells_dir, args.netlists, areas))
        index = INDEX.adding(args.add_transition, args.add_load)
        characterise(cells, corners, args.library, args.out, args.runs, args.jobs, ngspice=args.ngspice,
                     index=index, flops=flops, warm=args.warm)
    except CharzError as error:
        log.error("%s", error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
