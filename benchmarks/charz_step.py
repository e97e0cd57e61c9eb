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
from jerkfree.charz.__main__ import arc_jobs, flop_arc_jobs  # noqa: E402
from jerkfree.charz.cells import library_cell, read_areas  # noqa: E402
from jerkfree.charz.finestep import FINE, FLOOR, SHARE, compare, fine_tables, largest, liberty_tables  # noqa: E402
from jerkfree.charz.flop import library_flop  # noqa: E402
from jerkfree.charz.run import run_all  # noqa: E402

COMBINATIONAL = ["je_maji3_fac_1", "je_maji3_facpd_1", "je_maji3_bdd_1", "je_maj3_1", "je_voterr_1"]
FLOPS         = ["je_dfrtmr_1"]


def plan(corners, cells, runs, netlists, lef):
    """Jobs of every arc deck of the cells at every corner, at the fine step."""
    areas = read_areas(lef)
    jobs = []
    for corner in corners:
        for name in [name for name in COMBINATIONAL if name in cells]:
            cell = library_cell(name, ROOT / "cells", netlists, areas)
            jobs += arc_jobs(cell, corner, Path(runs) / corner.name / name, FINE)
        for name in [name for name in FLOPS if name in cells]:
            flop = library_flop(name, ROOT / "cells", netlists, areas)
            jobs += flop_arc_jobs(flop, corner, Path(runs) / corner.name / name, FINE)
    return jobs


def summary(rows):
    lines = ["| Liberty | corner | quantity | points | misses | tables with a miss | largest error | "
             "largest error within the bound |", "|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["liberty"], row["corner"], row["quantity"]), []).append(row)

    def describe(row):
        return (f"{row['error_ps']:+.2f} ps ({row['error_ps'] / row['fine_ps']:+.2%}) at {row['cell']} "
                f"{row['arc']} {row['edge']}, {row['transition_ns']:g} ns, {row['load_pF']:g} pF")

    for (label, corner, quantity), found in groups.items():
        misses = [row for row in found if not row["within"]]
        tables = {(row["cell"], row["arc"], row["edge"]) for row in misses}
        inside = [row for row in found if row["within"]]
        lines.append(f"| {label} | {corner} | {quantity} | {len(found)} | {len(misses)} | {len(tables)} | "
                     f"{describe(largest(found))} | {describe(largest(inside)) if inside else 'none'} |")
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
    jobs = plan(corners, args.cell or COMBINATIONAL + FLOPS, args.out / "runs", ROOT / "build/extracted",
                ROOT / "build/lef/jerkfree.lef")
    fine = fine_tables(run_all(jobs, args.jobs), {corner.name: corner for corner in corners})
    rows = []
    for label, folder in libraries:
        for corner in corners:
            path = Path(folder) / f"jerkfree_{corner.name}.lib"
            rows += [dict(row, liberty=label) for row in compare(fine, liberty_tables(path), corner.name,
                                                                 source=str(path))]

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
