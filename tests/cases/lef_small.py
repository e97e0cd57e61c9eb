# -----------------------------------------------------------------------------
# lef_small.py    Three-site test cell for the LEF writer
# -----------------------------------------------------------------------------

import klayout.db as db

from jerkfree.layout import PIN_PROPERTY
from jerkfree.rules import LAYERS

NAME = "je_small_1"
WIDTH = 1.44
HEIGHT = 3.78

# Metal1 boxes in um: x1, y1, x2, y2
INNER_WIRE = (0.20, 2.40, 0.60, 2.66)
SHORT      = (0.60, 1.60, 0.90, 1.80)
VSS_STRAP  = (0.30, 0.00, 0.56, 0.50)
Y_BAR      = (0.90, 0.60, 1.16, 3.20)
Y_FOOT     = (0.90, 0.60, 1.30, 0.86)

# Metal2 boxes in um, two of them overlapping
UPPER = [(0.20, 2.10, 1.20, 2.30), (1.00, 2.10, 1.20, 2.80)]

# pins: name, Metal1 and pin box, direction
PINS = [
    ("A",   (0.20, 1.50, 0.60, 1.90), "input"),
    ("Y",   (0.90, 1.50, 1.16, 1.90), "output"),
    ("VDD", (0.00, 3.56, None, 4.00), "inout"),
    ("VSS", (0.00, -0.22, None, 0.22), "inout"),
]


def _box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def build(directory, width=WIDTH, directions=None, shorted=False, name=NAME, upper=False):
    """Write NAME.gds into directory; a direction of None leaves the pin shape without one."""
    directions = directions or {}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
    metal = cell.shapes(layers["Metal1"])

    cell.shapes(layers["prBoundary"]).insert(_box(0, 0, width, HEIGHT))
    for box in (INNER_WIRE, VSS_STRAP, Y_BAR, Y_FOOT) + ((SHORT,) if shorted else ()):
        metal.insert(_box(*box))

    for box in UPPER if upper else ():
        cell.shapes(layers["Metal2"]).insert(_box(*box))

    # pins
    for net, (x1, y1, x2, y2), direction in PINS:
        box = _box(x1, y1, width if x2 is None else x2, y2)
        metal.insert(box)
        shape = cell.shapes(layers["Metal1.pin"]).insert(box)
        direction = directions.get(net, direction)
        if direction is not None:
            shape.set_property(PIN_PROPERTY, direction)
        cell.shapes(layers["Metal1.text"]).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    path = directory / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return path
