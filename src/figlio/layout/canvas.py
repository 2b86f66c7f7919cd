# ============================================================================
# layout/canvas.py   Layout database with kit layers by name
# ============================================================================

import math
import os
from pathlib import Path

import klayout.db as kdb

from figlio import FiglioError

DBU = 0.001


class Canvas:
    """A klayout layout whose layers are asked for by their kit names."""

    def __init__(self, kit):
        self.kit    = kit
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self._index = {}

    def layer(self, name):
        if name not in self.kit.LAYERS:
            raise FiglioError(f"{self.kit.NAME} has no layer '{name}'")
        if name not in self._index:
            number, datatype = self.kit.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def cell(self, name):
        if self.layout.has_cell(name):
            raise FiglioError(f"cell {name} is drawn twice")
        return self.layout.create_cell(name)

    def snap(self, value):
        grid = self.kit.GRID
        return round(round(value / grid) * grid, 6)

    def box(self, cell, layer, x0, y0, x1, y1):
        """Draw a rectangle in um; its corners are put on the kit's grid."""
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise FiglioError(f"empty {layer} box in {cell.name}")
        shape = kdb.DBox(x0, y0, x1, y1)
        cell.shapes(self.layer(layer)).insert(shape)
        return (x0, y0, x1, y1)

    def label(self, cell, metal, text, x0, y0, x1, y1):
        """A port: its pin box and its text on one metal."""
        self.box(cell, f"{metal}.pin", x0, y0, x1, y1)
        centre = kdb.DTrans(self.snap((x0 + x1) / 2), self.snap((y0 + y1) / 2))
        cell.shapes(self.layer(f"{metal}.label")).insert(kdb.DText(text, centre))

    def place(self, parent, child, dx=0.0, dy=0.0):
        trans = kdb.DCellInstArray(child.cell_index(), kdb.DTrans(self.snap(dx), self.snap(dy)))
        parent.insert(trans)

    def bbox(self, cell, layers=None):
        """Bounding box in um over some layers, or over all."""
        region = kdb.DBox()
        names = layers if layers is not None else list(self._index)
        for name in names:
            if name in self._index:
                region += cell.dbbox_per_layer(self._index[name])
        if region.empty():
            raise FiglioError(f"cell {cell.name} has nothing on {', '.join(names)}")
        return (region.left, region.bottom, region.right, region.top)

    def write(self, cell, path):
        """Write one cell and its subcells as GDS, through a temporary name."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(path.suffix + ".part")
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.add_cell(cell.cell_index())
        self.layout.write(str(temporary), options)
        os.replace(temporary, path)


def cut_array(start, stop, size, space, margin, grid=0.005):
    """Centres of the cuts that fit in [start + margin, stop - margin]. The ends
    and sizes are on the grid, so the centres are too."""
    room = stop - start - 2 * margin
    count = math.floor((room + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    offset = math.floor((room - span) / 2 / grid + 1e-9) * grid
    first = start + margin + offset + size / 2
    return [round(first + i * (size + space), 6) for i in range(count)]
