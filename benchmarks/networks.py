#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# networks.py    One-core time of the P-class network survey
# -----------------------------------------------------------------------------

import argparse
import os
import platform
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jerkfree.networks.survey import run  # noqa: E402


def describe_run():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    model = "unknown CPU"
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        for line in cpuinfo.read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return {
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": (commit.stdout.strip() or "no commit") + (" with local changes" if dirty.stdout.strip() else ""),
        "cpu": model,
        "cores allowed": cores,
        "python": platform.python_version(),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench-networks")
    parser.add_argument("--study", type=Path, default=ROOT / "tests/fixtures/study_figures.csv")
    args = parser.parse_args()

    start = time.perf_counter()
    rows, _, timings = run(args.out, args.study)
    total = time.perf_counter() - start

    for key, value in describe_run().items():
        print(f"{key:14} {value}")
    for name, seconds in timings.items():
        print(f"{name:14} {seconds:6.1f} s")
    print(f"{'total':14} {total:6.1f} s for {len(rows)} networks, generated and evaluated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
