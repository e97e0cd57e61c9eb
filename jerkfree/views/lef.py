# -----------------------------------------------------------------------------
# lef.py    LEF abstracts of the row cells from their GDS
# -----------------------------------------------------------------------------

import argparse
import logging
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import gds
from ..layout.generator import DBU, DIRECTIONS, PIN_PROPERTY
from ..rules import LAYERS, Template

RAILS = {"VDD": "POWER", "VSS": "GROUND"}

log = logging.getLogger("jerkfree.views.lef")


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: int                                      # database units
    height: int
    pins: dict = field(default_factory=dict)        # name: (direction, boxes)
    obstructions: list = field(default_factory=list)   # Metal1 boxes of no pin
    upper: list = field(default_factory=list)          # Metal2 boxes


def um(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


# -----------------------------------------------------------------------------
# Reading one cell
# -----------------------------------------------------------------------------

def _shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def _open(path):
    path = Path(path)
    layout = gds.read(path, LefError)
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{path}: database unit is {layout.dbu} um, not {DBU} um")
    cell = layout.cell(path.stem)
    if cell is None or not cell.is_top():
        raise LefError(f"{path}: no top cell called {path.stem}")
    return layout, cell


def _size(layout, cell, template):
    boundary = [shape.polygon.transformed(trans) for shape, trans in _shapes(layout, cell, "prBoundary")]
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: {len(boundary)} prBoundary shapes, expected exactly one box")
    box = boundary[0].bbox()
    if not boundary[0].is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary must be one box with its lower left corner at 0 0")

    site = round(template.site_width / DBU)
    if box.width() % site:
        raise LefError(f"{cell.name}: width {um(box.width())} um is not a whole number of "
                       f"{template.site_width} um sites")
    if box.height() != round(template.height / DBU):
        raise LefError(f"{cell.name}: height {um(box.height())} um is not the row height {template.height} um")
    return box.width(), box.height()


def _pin_shapes(layout, cell):
    """Pin polygons with their label and direction."""
    labels = [(shape.text.string, trans * db.Point(shape.text.x, shape.text.y))
              for shape, trans in _shapes(layout, cell, "Metal1.text") if shape.is_text()]
    pins = []
    for shape, trans in _shapes(layout, cell, "Metal1.pin"):
        if shape.is_text():
            continue
        polygon = shape.polygon.transformed(trans)
        where = f"{cell.name}: pin shape at {um(polygon.bbox().left)} {um(polygon.bbox().bottom)}"
        names = sorted({name for name, point in labels if polygon.inside(point)})
        if not names:
            raise LefError(f"{where} has no label inside it")
        if len(names) > 1:
            raise LefError(f"{where} holds the labels {' and '.join(names)}, a short")
        direction = shape.property(PIN_PROPERTY)
        if direction is None:
            raise LefError(f"{where} ({names[0]}) has no direction property")
        if direction not in DIRECTIONS:
            raise LefError(f"{where} ({names[0]}) has direction {direction!r}, "
                           f"expected one of {', '.join(DIRECTIONS)}")
        pins.append((names[0], direction, polygon))

    for name, point in labels:
        if not any(polygon.inside(point) for _, _, polygon in pins):
            raise LefError(f"{cell.name}: label {name} at {um(point.x)} {um(point.y)} lies on no pin shape")
    return pins


def _boxes(polygons, where):
    boxes = []
    for polygon in polygons:
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"{where}: metal has edges off the axes, which RECT cannot describe")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_macro(path, template=None):
    template = template or Template()
    layout, cell = _open(path)
    width, height = _size(layout, cell, template)
    pins = _pin_shapes(layout, cell)

    # nets of the merged Metal1 pieces
    index = layout.find_layer(*LAYERS["Metal1"])
    metal = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    pieces = list(metal.merged().each())
    owners = [set() for _ in pieces]
    directions = {}
    for name, direction, polygon in pins:
        pin = db.Region(polygon)
        hits = [number for number, piece in enumerate(pieces) if not (db.Region(piece) & pin).is_empty()]
        if not hits:
            raise LefError(f"{cell.name}: pin {name} has a pin shape on no Metal1")
        for number in hits:
            owners[number].add(name)
        directions.setdefault(name, set()).add(direction)

    # one piece a net, one net a piece
    for names in owners:
        if len(names) > 1:
            raise LefError(f"{cell.name}: pins {' and '.join(sorted(names))} are shorted on one Metal1 piece")
    macro = Macro(cell.name, width, height)
    for name in sorted(directions):
        held = [number for number, names in enumerate(owners) if name in names]
        if len(held) > 1:
            raise LefError(f"{cell.name}: pin {name} lies on {len(held)} unconnected Metal1 pieces")
        if len(directions[name]) > 1:
            raise LefError(f"{cell.name}: pin {name} has the directions {', '.join(sorted(directions[name]))}")
        direction = "inout" if name in RAILS else directions[name].pop()
        macro.pins[name] = (direction, _boxes([pieces[held[0]]], f"{cell.name} pin {name}"))
    spare = [piece for piece, names in zip(pieces, owners) if not names]
    macro.obstructions = _boxes(spare, f"{cell.name} obstruction")

    # Metal2 inside the cell is obstruction as drawn
    index = layout.find_layer(*LAYERS["Metal2"])
    upper = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    macro.upper = _boxes(list(upper.each()), f"{cell.name} Metal2 obstruction")
    return macro


# -----------------------------------------------------------------------------
# Writing the library
# -----------------------------------------------------------------------------

def _rect(box, indent):
    return f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def format_macro(macro):
    lines = [
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {um(macro.width)} BY {um(macro.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for name, (direction, boxes) in macro.pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction.upper()} ;",
                  f"    USE {RAILS.get(name, 'SIGNAL')} ;"]
        if name in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [_rect(box, "        ") for box in boxes]
        lines += ["    END", f"  END {name}"]
    upper = macro.upper
    if macro.obstructions or upper:
        lines.append("  OBS")
        if macro.obstructions:
            lines.append("    LAYER Metal1 ;")
            lines += [_rect(box, "      ") for box in macro.obstructions]
        if upper:
            lines.append("    LAYER Metal2 ;")
            lines += [_rect(box, "      ") for box in upper]
        lines.append("  END")
    lines.append(f"END {macro.name}")
    return "\n".join(lines) + "\n"


def format_library(macros):
    banner = "#" + "-" * 78 + "\n# jerkfree.lef    Generated by jerkfree.views.lef from the cells' GDS\n#" + "-" * 78 + "\n\n"
    header = banner + 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
    return "\n".join([header] + [format_macro(macro) for macro in macros] + ["END LIBRARY\n"])


def write_lef(gds_paths, out):
    macros = [read_macro(path) for path in gds_paths]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_library(macros))
    return macros


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.views.lef")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(message)s")
    try:
        macros = write_lef(args.gds, args.out)
    except LefError as error:
        log.error("error: %s", error)
        return 1
    log.info("%s  %d macros", args.out, len(macros))
    return 0


if __name__ == "__main__":
    sys.exit(main())
