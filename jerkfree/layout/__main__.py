# -----------------------------------------------------------------------------
# __main__.py    Lay out cells from cells/CELL/layout.py
# -----------------------------------------------------------------------------

import argparse
import importlib.util
import json
import logging
import sys
import time
from pathlib import Path

from . import LayoutError
from .generator import DBU
from ..rules import RuleError

log = logging.getLogger("jerkfree.layout")


def load_recipe(path):
    spec = importlib.util.spec_from_file_location(f"recipe_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(cell_names, cells_dir, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in cell_names:
        recipe = cells_dir / name / "layout.py"
        if not recipe.is_file():
            raise LayoutError(f"{name}: no layout source at {recipe}")
        start = time.perf_counter()
        cell = load_recipe(recipe).build()
        if cell.name != name:
            raise LayoutError(f"{recipe} builds {cell.name}, not {name}")
        cell.write(out_dir / f"{name}.gds")
        write_probes(cell, out_dir / f"{name}.nets.json")
        placement = getattr(cell, "placement", None)
        if isinstance(placement, tuple):
            placement = f"{placement[0]}, spread {placement[1]} um, {len(placement[2])} slots widened"
        found = f"  {placement}" if placement else ""
        log.info("%-18s %5.2f s  %2d sites%s", name, time.perf_counter() - start, cell.sites, found)


def write_probes(cell, path):
    """One point on the Metal1 of each routed net, for tools that look nets up in the GDS."""
    probes = {}
    for net, shapes in sorted(getattr(cell, "wires", {}).items()):
        # a layout source may take Metal1 out after routing, which leaves its shapes invalid
        boxes = [shape.box for shape in shapes if getattr(shape, "is_valid", lambda: True)()]
        if boxes:
            probes[net] = [round(boxes[0].center().x * DBU, 4), round(boxes[0].center().y * DBU, 4)]
    path.write_text(json.dumps({"cell": cell.name, "unit": "um", "layer": "Metal1", "nets": probes}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jerkfree.layout")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        build(args.cells, args.cells_dir, args.out)
    except (LayoutError, RuleError) as error:
        log.error("error: %s", error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
