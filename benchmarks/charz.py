#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# charz.py    Characterisation time on every core and on two
# -----------------------------------------------------------------------------

import argparse
import csv
import os
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benchmarks.networks import describe_run  # noqa: E402

CELLS = ["je_maji3_fac_1", "je_maji3_facpd_1", "je_maji3_bdd_1", "je_maj3_1", "je_voterr_1"]


def characterise(out, jobs, cores=None):
    """One whole characterisation into its own folders; its wall time in s."""
    command = [sys.executable, "-m", "jerkfree.charz", "--limits", "signoff/jerkfree.limits.toml",
               "--netlists", "build/extracted", "--lef", "build/lef/jerkfree.lef", "--library", "jerkfree",
               "--out", str(out / "lib"), "--runs", str(out / "runs"), "--jobs", str(jobs), *CELLS]
    if cores:
        command = ["taskset", "-c", cores] + command
    began = time.monotonic()
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    return time.monotonic() - began


def core_minutes(times):
    """Deck seconds summed by (cell, corner), in minutes."""
    totals = defaultdict(float)
    with open(times, newline="") as handle:
        for row in csv.DictReader(handle):
            totals[(row["cell"], row["corner"])] += float(row["seconds"]) / 60
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench-charz")
    args = parser.parse_args()

    every = os.cpu_count()
    wall_every = characterise(args.out / "every", every)
    wall_two = characterise(args.out / "two", 2, "0,1")

    lines = [f"{key:14} {value}" for key, value in describe_run().items()]
    lines += ["", "Core-minutes of ngspice, on two cores:", "",
              "| cell | corner | core-minutes |", "|---|---|---|"]
    totals = core_minutes(args.out / "two" / "runs" / "times.csv")
    for (cell, corner), minutes in sorted(totals.items()):
        lines.append(f"| {cell} | {corner} | {minutes:.2f} |")
    lines += [f"| all | both | {sum(totals.values()):.2f} |", "",
              f"Wall time on {every} workers: {wall_every / 60:.1f} min",
              f"Wall time on 2 workers (taskset -c 0,1): {wall_two / 60:.1f} min"]
    report = "\n".join(lines) + "\n"
    (args.out / "report.md").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
