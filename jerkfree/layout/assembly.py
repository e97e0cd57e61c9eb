# -----------------------------------------------------------------------------
# assembly.py    Row cells abutted into one cell with Metal2 trunks
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import gds
from ..rules import LAYERS
from .generator import DBU, LayoutError, _um


@dataclass(frozen=True)
class Wire:
    box: db.Box


class Assembly:
    """Parts routed one by one with the same trunks, abutted left to right. Each trunk is then
    drawn from its first Via1 in any part to its last, which joins the parts."""

    def __init__(self, name, parts):
        if not parts:
            raise LayoutError(f"{name}: an assembly needs at least one part")
        self.name = name
        self.parts = parts
        self.template = parts[0].template
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.wires = {}

        offset = 0.0
        spans = {}
        for part in parts:
            if abs(part.template.height - self.template.height) > 1e-9:
                raise LayoutError(f"{name}: part {part.name} is not one row high")
            self._place(part, offset)
            for net, (x1, y1, x2, y2) in part.routed.trunks.items():
                low, bottom, high, top = spans.get(net, (x1 + offset, y1, x2 + offset, y2))
                if abs(bottom - y1) > 1e-6:
                    raise LayoutError(f"{name}: the trunk of {net} is on another track in part {part.name}")
                spans[net] = (min(low, x1 + offset), y1, max(high, x2 + offset), y2)
            for net, shapes in part.wires.items():
                self.wires.setdefault(net, []).extend(
                    Wire(shape.box.moved(_um(offset), 0)) for shape in shapes)
            offset += part.cell_width
        self.cell_width = offset
        self.sites = round(offset / self.template.site_width)
        self.placement = "parts " + ", ".join(f"{part.name} {part.sites} sites at {part.placement[1]} um"
                                              for part in parts)

        metal2 = self.layout.layer(*LAYERS["Metal2"])
        for net, (x1, y1, x2, y2) in sorted(spans.items()):
            self.cell.shapes(metal2).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))
        boundary = self.layout.layer(*LAYERS["prBoundary"])
        self.cell.shapes(boundary).insert(db.Box(0, 0, _um(offset), _um(self.template.height)))

    def _place(self, part, offset):
        """Copies every shape of the part but its boundary, moved right by offset um."""
        source = self.layout.create_cell(part.name)
        source.copy_tree(part.cell)
        source.clear(self.layout.layer(*LAYERS["prBoundary"]))
        self.cell.insert(db.CellInstArray(source.cell_index(), db.Trans(_um(offset), 0)))
        self.cell.flatten(True)

    def write(self, path):
        gds.write(self.layout, path)

