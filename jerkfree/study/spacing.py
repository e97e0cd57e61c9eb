# -----------------------------------------------------------------------------
# spacing.py    Storage diffusion spacing between flip-flop copies
# -----------------------------------------------------------------------------

import argparse
import ast
import csv
import itertools
import json
import logging
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..gds import read as read_gds
from ..rules import LAYERS

log = logging.getLogger("jerkfree.study.spacing")

COPIES  = (1, 2, 3)
STORAGE = {"master": ("m{k}", "m{k}n"), "slave": ("q{k}", "q{k}n")}
ALL     = "all"

# lower layer, upper layer
CONNECTIONS = (
    ("diffusion", "Cont"),
    ("GatPoly",   "Cont"),
    ("Cont",      "Metal1"),
    ("Metal1",    "Via1"),
    ("Via1",      "Metal2"),
)


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Storage:
    copies: tuple       # copy numbers, in order
    nets: dict          # copy: {latch: net names}

    @property
    def latches(self):
        return tuple(self.nets[self.copies[0]])

    def names(self, copy, scope=ALL):
        latches = self.latches if scope == ALL else (scope,)
        return [name for latch in latches for name in self.nets[copy][latch]]

    def every_name(self):
        return [name for copy in self.copies for name in self.names(copy)]


@dataclass(frozen=True)
class Traced:
    netlist: db.LayoutToNetlist
    metal1: db.Region
    diffusion: db.Region


@dataclass(frozen=True)
class Spacing:
    copies: tuple       # (first copy, second copy)
    scope: str          # ALL or a latch of STORAGE
    distance: float     # um
    nets: tuple         # (net of the first copy, net of the second copy)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_layout(gds, cell_name):
    layout = read_gds(gds, SpacingError)
    top = layout.cell(cell_name)
    if top is None:
        raise SpacingError(f"{gds}: no cell {cell_name}")
    return layout, top


def read_probes(path, cell_name):
    if not path.is_file():
        raise SpacingError(f"{path}: nets file does not exist")
    try:
        content = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpacingError(f"{path}: not a JSON nets file ({error})") from None
    if not isinstance(content, dict) or not isinstance(content.get("nets"), dict):
        raise SpacingError(f"{path}: no table of nets")
    if content.get("cell") != cell_name:
        raise SpacingError(f"{path}: probes of cell {content.get('cell')}, not {cell_name}")
    if content.get("unit") != "um" or content.get("layer") != "Metal1":
        raise SpacingError(f"{path}: probes are not given in um on Metal1")

    probes = {}
    for net, point in content["nets"].items():
        numbers = isinstance(point, list) and len(point) == 2 and all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)
        if not numbers:
            raise SpacingError(f"{path}: net {net} has no point [x, y]")
        probes[net] = tuple(point)
    return probes


def read_storage(source):
    """Copies and storage nets, from the layout source when it is present."""
    values = _literals(source, ("COPIES", "STORAGE")) if source.is_file() else {}
    copies = values.get("COPIES", COPIES)
    templates = values.get("STORAGE", STORAGE)
    for name in ("COPIES", "STORAGE"):
        log.info("%-7s from %s", name, source if name in values else f"the defaults, not in {source}")

    # Shape of the tables
    if (not isinstance(copies, (tuple, list)) or len(copies) < 2
            or not all(isinstance(copy, int) for copy in copies) or len(set(copies)) != len(copies)):
        raise SpacingError(f"{source}: COPIES must list two or more distinct copy numbers")
    if not isinstance(templates, dict) or not templates or not all(
            isinstance(latch, str) and latch != ALL and isinstance(names, (tuple, list)) and names
            and all(isinstance(name, str) for name in names) for latch, names in templates.items()):
        raise SpacingError(f"{source}: STORAGE must map each latch to a tuple of net names")

    # Names of every copy
    try:
        nets = {copy: {latch: tuple(name.format(k=copy) for name in names) for latch, names in templates.items()}
                for copy in copies}
    except (KeyError, IndexError, ValueError) as error:
        raise SpacingError(f"{source}: STORAGE name with a field other than {{k}} ({error})") from None
    storage = Storage(tuple(copies), nets)
    every = storage.every_name()
    if len(set(every)) != len(every):
        twice = sorted({name for name in every if every.count(name) > 1})
        raise SpacingError(f"{source}: STORAGE names {', '.join(twice)} in more than one place")
    return storage


def _literals(source, names):
    # The source is parsed and not run, so the study never builds a layout.
    try:
        tree = ast.parse(source.read_text(), str(source))
    except SyntaxError as error:
        raise SpacingError(f"{source}: not valid Python ({error.msg}, line {error.lineno})") from None
    values = {}
    for node in tree.body:
        if isinstance(node, ast.Assign):
            targets, value = node.targets, node.value
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            targets, value = [node.target], node.value
        else:
            continue
        for target in targets:
            if isinstance(target, ast.Name) and target.id in names:
                try:
                    values[target.id] = ast.literal_eval(value)
                except (ValueError, TypeError, SyntaxError):
                    raise SpacingError(f"{source}: {target.id} is not a literal (line {node.lineno})") from None
    return values


# -----------------------------------------------------------------------------
# Net tracing
# -----------------------------------------------------------------------------

def trace(layout, top):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    netlist.register(layers["diffusion"], "diffusion")

    for name in ("diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        netlist.connect(layers[name])
    for lower, upper in CONNECTIONS:
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()
    return Traced(netlist, layers["Metal1"], layers["diffusion"])


def probe(traced, probes, dbu, cell_name):
    """Traced net of every probe point, refusing points off Metal1 and nets that share one trace."""
    nets, owners = {}, {}
    for name, (x, y) in probes.items():
        point = db.DPoint(x, y).to_itype(dbu)

        # Test the point against the Metal1 polygons first, because probe_net also finds a net
        # one database unit outside its shapes. A point on an edge counts as on the polygon.
        if not any(polygon.inside(point) for polygon in traced.metal1.each()):
            raise SpacingError(f"{cell_name}: probe of net {name} at ({x}, {y}) lands on no Metal1")
        net = traced.netlist.probe_net(traced.metal1, point)
        if net is None:
            raise SpacingError(f"{cell_name}: probe of net {name} at ({x}, {y}) finds no net")

        other = owners.setdefault(net.cluster_id, name)
        if other != name:
            raise SpacingError(f"{cell_name}: nets {other} and {name} trace to one net (short)")
        nets[name] = net
    return nets


def storage_diffusions(traced, nets, storage, cell_name, nets_path):
    regions = {}
    for name in storage.every_name():
        if name not in nets:
            raise SpacingError(f"{nets_path}: no probe for storage net {name} of {cell_name}")
        region = traced.netlist.shapes_of_net(nets[name], traced.diffusion, True)
        if region.is_empty():
            raise SpacingError(f"{cell_name}: storage net {name} reaches no source/drain diffusion")
        regions[name] = region
    return regions


# -----------------------------------------------------------------------------
# Distances
# -----------------------------------------------------------------------------

def _point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def _edge_to_edge(first, second):
    if first.intersects(second):
        return 0.0
    return min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
               _point_to_edge(second.p1, first), _point_to_edge(second.p2, first))


def separation(first, second):
    """Least Euclidean distance between two regions, in database units."""
    if not first.interacting(second).is_empty():
        return 0.0
    least = math.inf
    for polygon_a in first.each():
        for polygon_b in second.each():
            for edge_a in polygon_a.each_edge():
                for edge_b in polygon_b.each_edge():
                    least = min(least, _edge_to_edge(edge_a, edge_b))
    return least


def measure(regions, storage, dbu):
    results = []
    for first, second in itertools.combinations(storage.copies, 2):
        for scope in (ALL, *storage.latches):
            # Strict comparison keeps the first pair in storage order on a tie.
            best = None
            for net_a in storage.names(first, scope):
                for net_b in storage.names(second, scope):
                    distance = separation(regions[net_a], regions[net_b])
                    if best is None or distance < best[0]:
                        best = (distance, net_a, net_b)
            results.append(Spacing((first, second), scope, round(best[0] * dbu, 3), best[1:]))
    return results


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

def write_csv(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["copies", "scope", "distance_um", "net_a", "net_b"])
        for result in results:
            writer.writerow([f"{result.copies[0]}-{result.copies[1]}", result.scope,
                             f"{result.distance:.3f}", *result.nets])


def log_table(results, cell_name, path):
    log.info("%s  least storage diffusion spacing, written to %s", cell_name, path)
    log.info("  %-7s %-8s %9s  %s", "copies", "scope", "um", "between")
    for result in results:
        log.info("  %-7s %-8s %9.3f  %s, %s", f"{result.copies[0]}-{result.copies[1]}", result.scope,
                 result.distance, *result.nets)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(gds, nets_path, cell_name, source, out):
    out.unlink(missing_ok=True)
    layout, top = read_layout(gds, cell_name)
    probes = read_probes(nets_path, cell_name)
    storage = read_storage(source)
    traced = trace(layout, top)
    nets = probe(traced, probes, layout.dbu, cell_name)
    regions = storage_diffusions(traced, nets, storage, cell_name, nets_path)
    results = measure(regions, storage, layout.dbu)
    write_csv(results, out)
    log_table(results, cell_name, out)
    return results


def parse_args(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jerkfree.study.spacing",
        description="Least spacing between the storage diffusions of the copies of a flip-flop cell",
    )
    parser.add_argument("--gds", type=Path, required=True, help="layout of the cell")
    parser.add_argument("--nets", type=Path, help="Metal1 probe points (default: CELL.nets.json beside the GDS)")
    parser.add_argument("--cell", help="top cell (default: the GDS file name without suffix)")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"),
                        help="layout sources, read for COPIES and STORAGE when CELL/layout.py is present")
    parser.add_argument("--out", type=Path, default=Path("build/study/storage_spacing.csv"))
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    cell_name = args.cell or args.gds.stem
    nets_path = args.nets or args.gds.with_name(f"{args.gds.stem}.nets.json")
    source = args.cells_dir / cell_name / "layout.py"
    try:
        run(args.gds, nets_path, cell_name, source, args.out)
    except SpacingError as error:
        log.error("error: %s", error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
