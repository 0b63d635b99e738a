import random

import klayout.db as db

from pilar.layout import layers

CONTACT = 0.16
CONTACT_PITCH = 0.36
NMOS_SPAN = 1.33  # Activ length of the test device


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def shape(self, cell, layer, shape):
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, cell, layer, text, x, y):
        self.shape(cell, layer, db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path

    # SUBSTRATE TIES

    def tie(self, cell, band, activ=None):
        activ = band if activ is None else activ
        self.shape(cell, layers.Activ, activ)
        self.shape(cell, layers.pSD, band)
        self.shape(cell, layers.Metal1, band)
        self.shape(cell, layers.Cont, self._contacts(band).inside(activ))

    def strip(self, cell, left, bottom, right, top):
        self.tie(cell, db.Region(db.DBox(left, bottom, right, top).to_itype(self.layout.dbu)))

    def ring(self, cell, outer=(0.0, 0.0, 12.0, 8.0), width=0.6, gap=None, label="VSS"):
        left, bottom, right, top = outer
        band = db.DPolygon(db.DBox(left, bottom, right, top))
        band.insert_hole(db.DBox(left + width, bottom + width, right - width, top - width))
        band = db.Region(band.to_itype(self.layout.dbu))
        activ = band.dup()
        if gap is not None:
            activ -= db.Region(db.DBox(*gap).to_itype(self.layout.dbu))

        self.tie(cell, band, activ)
        if label is not None:
            self.label(cell, layers.Metal1_text, label, left + width / 2, (bottom + top) / 2)

    def _contacts(self, band):
        contacts = db.Region()
        box = band.bbox().to_dtype(self.layout.dbu)
        half = int(round(CONTACT / self.layout.dbu)) // 2
        x = box.left + CONTACT_PITCH / 2
        while x < box.right:
            y = box.bottom + CONTACT_PITCH / 2
            while y < box.top:
                centre = db.DPoint(x, y).to_itype(self.layout.dbu)
                contacts.insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
                y += CONTACT_PITCH
            x += CONTACT_PITCH
        return contacts.inside(band)

    # NMOS-LIKE DEVICE

    def nmos(self, cell, x, y, width=1.0, length=0.13):
        channel = (NMOS_SPAN - length) / 2
        self.shape(cell, layers.Activ, db.DBox(x, y, x + NMOS_SPAN, y + width))
        self.shape(cell, layers.nSD, db.DBox(x, y, x + NMOS_SPAN, y + width))
        self.shape(cell, layers.GatPoly, db.DBox(x + channel, y - 0.18, x + channel + length, y + width + 0.18))
        for left in (x + 0.2, x + channel + length + 0.24):
            bottom = y + width / 2 - CONTACT / 2
            self.shape(cell, layers.Cont, db.DBox(left, bottom, left + CONTACT, bottom + CONTACT))
            self.shape(cell, layers.Metal1, db.DBox(left - 0.05, bottom - 0.05, left + CONTACT + 0.05, bottom + CONTACT + 0.05))


# CASES

def two_devices(drawing, cell):
    drawing.nmos(cell, 3.0, 3.0)
    drawing.nmos(cell, 7.0, 3.0)


def guarded(drawing, name="comparator", **ring):
    cell = drawing.cell(name)
    drawing.ring(cell, **ring)
    two_devices(drawing, cell)
    return cell


def closed_ring(path, **ring):
    drawing = Drawing()
    guarded(drawing, **ring)
    return drawing.write(path)


def open_ring(path, gap=0.1):
    return closed_ring(path, gap=(6.0, 7.4, 6.0 + gap, 8.0))


def device_at(path, x):
    drawing = Drawing()
    cell = guarded(drawing)
    drawing.nmos(cell, x, 3.0)
    return drawing.write(path)


def tie_outside(path):
    drawing = Drawing()
    cell = guarded(drawing)
    drawing.strip(cell, 13.0, 0.0, 13.6, 8.0)
    return drawing.write(path)


def two_holes(path):
    drawing = Drawing()
    cell = guarded(drawing)
    bar = db.DBox(5.8, 0.6, 6.4, 7.4)
    drawing.shape(cell, layers.Activ, bar)
    drawing.shape(cell, layers.pSD, bar)
    return drawing.write(path)


def largest_first(path, small_first, small_closed):
    drawing = Drawing()
    cell = drawing.cell("comparator")
    big = dict(outer=(0.0, 0.0, 12.0, 8.0))
    if small_closed:
        big["gap"] = (6.0, 7.4, 6.1, 8.0)
    small = dict(outer=(2.0, 2.0, 10.0, 6.0), width=0.4, label=None)
    if not small_closed:
        small["gap"] = (6.0, 5.6, 6.1, 6.0)
    for ring in ((small, big) if small_first else (big, small)):
        drawing.ring(cell, **ring)
    two_devices(drawing, cell)
    return drawing.write(path)


def hierarchical(path):
    drawing = Drawing()
    row = drawing.cell("ptap_row")
    drawing.strip(row, 0.0, 0.0, 12.0, 0.6)
    column = drawing.cell("ptap_column")
    drawing.strip(column, 0.0, 0.0, 0.6, 8.0)
    device = drawing.cell("nmos_unit")
    drawing.nmos(device, 0.0, 0.0)

    top = drawing.cell("comparator")
    for cell, x, y in ((row, 0.0, 0.0), (row, 0.0, 7.4), (column, 0.0, 0.0), (column, 11.4, 0.0), (device, 3.0, 3.0), (device, 7.0, 3.0)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    drawing.label(top, layers.Metal1_text, "VSS", 0.3, 4.0)
    return drawing.write(path)


def no_ring(path):
    drawing = Drawing()
    two_devices(drawing, drawing.cell("comparator"))
    return drawing.write(path)


def uncontacted(path):
    drawing = Drawing()
    cell = drawing.cell("comparator")
    band = db.DPolygon(db.DBox(0.0, 0.0, 12.0, 8.0))
    band.insert_hole(db.DBox(0.6, 0.6, 11.4, 7.4))
    for layer in (layers.Activ, layers.pSD, layers.Metal1):
        drawing.shape(cell, layer, band)
    drawing.label(cell, layers.Metal1_text, "VSS", 0.3, 4.0)
    drawing.nmos(cell, 3.0, 3.0)
    return drawing.write(path)


def labelled_apart(path):
    drawing = Drawing()
    cell = guarded(drawing, label=None)
    strap = db.DBox(13.0, 0.0, 13.5, 8.0)
    drawing.shape(cell, layers.Metal1, strap)
    drawing.label(cell, layers.Metal1_text, "VSS", 13.25, 4.0)
    return drawing.write(path)


def labelled_twice(path, second="VDD"):
    drawing = Drawing()
    cell = guarded(drawing)
    drawing.label(cell, layers.Metal1_text, second, 11.7, 4.0)
    return drawing.write(path)


def labelled_on_metal2(path):
    drawing = Drawing()
    cell = guarded(drawing, label=None)
    drawing.shape(cell, layers.Via1, db.DBox(0.2, 3.9, 0.39, 4.09))
    drawing.shape(cell, layers.Metal2, db.DBox(-2.0, 3.7, 0.5, 4.3))
    drawing.label(cell, layers.Metal2_text, "VSS", -1.5, 4.0)
    return drawing.write(path)


def pair(path, good, bad, bad_first):
    drawing = Drawing()
    order = ((bad, True), (good, False)) if bad_first else ((good, False), (bad, True))
    for name, broken in order:
        guarded(drawing, name, gap=(6.0, 7.4, 6.1, 8.0) if broken else None)
    return drawing.write(path)


def garbled(path, seed=1):
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


def truncated(path):
    whole = closed_ring(path)
    data = whole.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
