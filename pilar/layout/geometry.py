"""Snapping, tie rings and the drawing canvas that every generator of the project shares."""
import math
from dataclasses import dataclass

import klayout.db as db

from . import kit, layers
from .rules import Cnt_a, Cnt_b

GRID = 5  # nm, the kit's manufacturing grid
CONTACT_PITCH = round(1000 * (Cnt_a + Cnt_b))


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    return GRID * round(value / GRID)


def snap_up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def new_layout(top):
    """An empty layout in nm on the kit's technology, with its top cell."""
    kit.library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.technology().name
    return layout, layout.create_cell(top)


# PCELLS
class Cells:
    """The kit's PCells of one layout, each variant made once."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, kit.LIBRARY, params)
        return self.cells[key]


# DRAWING
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
WIRE_LAYERS = {metal: getattr(layers, metal) for metal in METALS}
LABEL_LAYERS = {metal: (getattr(layers, f"{metal}_pin"), getattr(layers, f"{metal}_text")) for metal in METALS}


class Canvas:
    def __init__(self, cells, cell):
        self.parts = cells
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def put(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """The kit's via_stack from bottom to top, its lower left corner at (x, y) for one via."""
        self.put(self.parts.cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def tie(self, name, x0, y0, x1, y1):
        self.put(self.parts.cell(name, w=f"{(x1 - x0) / 1000:g}u", l=f"{(y1 - y0) / 1000:g}u"), x0, y0)

    def label(self, net, metal, x, y, half_x, half_y):
        """A port: pin box and text on metal, in this cell."""
        pin, text = LABEL_LAYERS[metal]
        self.box(pin, x - half_x, y - half_y, x + half_x, y + half_y)
        self.cell.shapes(self.layout.layer(*text)).insert(db.Text(net, db.Trans(x, y)))


# TIE RINGS
def ring_size(length, width):
    """A ring side, rounded up so that the contacts of crossing pieces coincide at the corners."""
    return width + CONTACT_PITCH * math.ceil(max(length - width, 0) / CONTACT_PITCH)


@dataclass
class Ring:
    name: str  # the tie PCell, ptap1 or ntap1
    width: int  # of the pieces
    half_width: int  # outer, about x = 0
    bottom: int
    height: int  # outer
    inset: tuple  # Metal1 inset from the sides and from the ends of a piece

    @property
    def top(self):
        return self.bottom + self.height

    def draw(self, canvas):
        """Closed ring of tie PCells. The top and bottom pieces run the full width and the sides
        the full height, so each corner is drawn twice with the same contacts."""
        x0, x1, y0, y1, width = -self.half_width, self.half_width, self.bottom, self.top, self.width
        canvas.tie(self.name, x0, y0, x1, y0 + width)
        canvas.tie(self.name, x0, y1 - width, x1, y1)
        canvas.tie(self.name, x0, y0, x0 + width, y1)
        canvas.tie(self.name, x1 - width, y0, x1, y1)


def tie_inset(cells, name, width):
    """Metal1 of a tie piece: its inset from the sides and from the ends."""
    cell = cells.cell(name, w=f"{width / 1000:g}u", l=f"{ring_size(4 * width, width) / 1000:g}u")
    box = db.Region(cell.begin_shapes_rec(cells.layout.layer(*layers.Metal1))).bbox()
    return box.left, box.bottom


def bbox(cell, layout, layer):
    """Bounding box of a layer in a cell and its children."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()
