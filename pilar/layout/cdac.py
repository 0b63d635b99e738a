from dataclasses import dataclass
from pathlib import Path

from .. import cdac as circuit
from . import geometry, layers
from .geometry import Canvas, Cells, Ring, nm, ring_size, snap, snap_up
from .rules import Mim_a, Mim_c, Mn_a, Mn_b, Mn_e, TM1_a, TM1_b, TM2_a, TV1_a, TV1_b, TV1_c, TV1_d, TV2_a

# SIZES IN NM
# Between neighbouring plates and from the outer plates to the frame. The plates are wider than
# 0.39 um and run side by side over more than 1 um, so M5.e holds, not M5.b.
PLATE_GAP = nm(Mn_e)
TM1_WIDTH = max(nm(TM1_a), nm(TM1_b))  # of the dummies' TopMetal1, and its space to the sheet
LANE = nm(Mn_a)
LANE_PITCH = nm(Mn_a + Mn_b)
VIA = 190  # Via2, Via3 and Via4
VIA_END = 50  # Vn.c1: metal past a via at the ends of a line
VIA_DROP = 400  # the via stack's centre below a unit's MIM
PAD = (300, 480)  # Metal4 between Via4 and Via3, over Mn.d
SHIELD_OVERLAP = 250  # a shield strip past each edge of its gap
BUS = 300
BUS_PITCH = 600
CHANNEL_GAP = 1000  # the frame's Metal5 to the first bus
TV1 = max(nm(TV1_a), nm(TV1_b))  # size and space
TV1_METAL5 = nm(TV1_c)  # Metal5 around a TopVia1
TV1_TOP = nm(TV1_d)  # TopMetal1 around a TopVia1
TV1_MIM = 600  # the TopVia1 column's distance from a dummy's MIM (our own margin, not a kit rule)
TV2 = nm(TV2_a)
TM2_WIDTH = nm(TM2_a)
TIE = 1000  # substrate ring pieces, under the frame
TIE_CLEAR = 500  # the top plate's strap to the substrate ring
TIE_VIA_PITCH = 10000
BUS_LABEL = 800


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    side: int  # MIM, nm
    top_inset: int  # the PCell's TopMetal1 square from the MIM's edge

    @property
    def half(self):
        """The MIM's lower left corner from the unit's centre, on the grid."""
        return geometry.GRID * (self.side // (2 * geometry.GRID))

    @property
    def top_half(self):
        """The PCell's TopMetal1 square from the unit's centre."""
        return self.half - self.top_inset

    def margin(self, pitch):
        """Metal5 beyond the MIM on each side, so that neighbouring plates are at least PLATE_GAP
        apart. The margin is a whole number of grid steps, so the gap is a step wider where the
        pitch less the unit's side is an odd number of steps."""
        return geometry.GRID * ((pitch - PLATE_GAP - self.side) // (2 * geometry.GRID))


@dataclass(frozen=True)
class Grid:
    """Unit centres on a square grid about (0, 0); index 0 and size - 1 are the dummy ring."""
    size: int
    pitch: int

    def centre(self, index):
        return snap((2 * index - (self.size - 1)) * self.pitch / 2)

    @property
    def dummy(self):
        """Centre of the right (and top) dummy column."""
        return self.centre(self.size - 1)


def unit_cell(cells, side_nm):
    cell = cells.cell("cmim", w=f"{side_nm / 1000:g}u", l=f"{side_nm / 1000:g}u")
    layout = cells.layout
    mim = geometry.bbox(cell, layout, layers.MIM)
    top = geometry.bbox(cell, layout, layers.TopMetal1)
    if mim.left != 0 or mim.bottom != 0 or mim.width() != side_nm or mim.height() != side_nm:
        raise LayoutError(f"the cmim PCell drew its MIM at {mim}, not at (0,0;{side_nm},{side_nm})")
    return cell, Unit(side_nm, min(top.left, top.bottom))


def pitch(unit, lanes):
    """Unit pitch: the top-plate sheet a TopMetal1 space from each dummy's TopMetal1 while
    reaching halfway to the dummy, the plates at least MIM.c past their MIM, and the lanes under
    a plate."""
    span = (lanes - 1) * LANE_PITCH + LANE
    sheet = 2 * (TM1_WIDTH + unit.top_half)
    margin = max(nm(Mim_c), SHIELD_OVERLAP + nm(Mn_b) + VIA_DROP + PAD[1] // 2)  # the via pad clear of a shield
    return 2 * snap_up(max(sheet, unit.side + 2 * margin + PLATE_GAP, span + PLATE_GAP) / 2)


# DRAWING
class Array:
    def __init__(self, placement, side_um, name, top, bottom_nets):
        """bottom_nets maps each placement net to the net drawn on its units' bottom plates."""
        side_nm = nm(side_um)
        if side_um < Mim_a or side_nm % geometry.GRID or abs(1000 * side_um - side_nm) > 1e-6:
            raise LayoutError(f"unit side {side_um} um is under MIM.a or off the {geometry.GRID} nm grid")
        self.placement = placement
        self.name = name
        self.top_net = top
        self.bottom_nets = bottom_nets
        self.layout, self.cell = geometry.new_layout(name)
        self.cells = Cells(self.layout)
        self.canvas = Canvas(self.cells, self.cell)
        self.unit_cell, self.unit = unit_cell(self.cells, side_nm)
        self.lane_nets = list(bottom_nets)  # one lane slot a placement net
        self.grid = Grid(placement.size, pitch(self.unit, len(self.lane_nets)))
        self.margin = self.unit.margin(self.grid.pitch)
        gap = self.grid.pitch - self.unit.side - 2 * self.margin
        if gap < nm(Mn_e):
            raise LayoutError(f"neighbouring plates are {gap} nm apart, under M5.e")
        if self.unit.side + 2 * self.margin < (len(self.lane_nets) - 1) * LANE_PITCH + LANE:
            raise LayoutError("the plates do not cover their lanes")

    # geometry of one unit
    def mim_origin(self, row, column):
        half = self.unit.half
        return self.grid.centre(column) - half, self.grid.centre(row) - half

    def lane_x(self, column, net):
        slot = self.lane_nets.index(net)
        return self.grid.centre(column) + (2 * slot - (len(self.lane_nets) - 1)) * LANE_PITCH // 2

    def via_y(self, row):
        return self.mim_origin(row, 0)[1] - VIA_DROP

    # parts
    def units(self):
        canvas, margin = self.canvas, self.margin
        for row, column, _ in self.placement.cells():
            x, y = self.mim_origin(row, column)
            canvas.put(self.unit_cell, x, y)
            side = self.unit.side
            canvas.box(layers.Metal5, x - margin, y - margin, x + side + margin, y + side + margin)

    def sheet(self):
        """The top plate: TopMetal1 over every unit, a TopMetal1 space from the dummies' TopMetal1."""
        edge = self.grid.dummy - self.unit.top_half - TM1_WIDTH
        if edge < self.grid.centre(self.grid.size - 2) + self.grid.pitch // 2:
            raise LayoutError("the top-plate sheet stops short of the midpoint to the dummies")
        self.canvas.box(layers.TopMetal1, -edge, -edge, edge, edge)
        return edge

    def via_column(self):
        """Inner and outer edge of the frame's TopVia1 column, outside the dummies' MIMs."""
        near = self.grid.dummy + self.unit.side - self.unit.half + TV1_MIM
        return near, near + TV1

    def frame_outer(self):
        """The frame's outer edge: TopVia1 enclosed, and the substrate ring's sides covered."""
        top = self.via_column()[1] + max(TV1_TOP, TV1_METAL5)
        return ring_size(2 * top, TIE) // 2

    def frame(self):
        """VSS: the dummies' plates joined in a Metal5 frame, their TopMetal1 in a TopMetal1 frame
        tied to it by a column of TopVia1 outside the dummies' MIMs."""
        canvas, grid, unit = self.canvas, self.grid, self.unit
        outer = self.frame_outer()
        inner_plate = self.frame_inner()
        inner_top = grid.dummy - unit.top_half
        for layer, inner in ((layers.Metal5, inner_plate), (layers.TopMetal1, inner_top)):
            canvas.box(layer, -outer, -outer, outer, -inner)
            canvas.box(layer, -outer, inner, outer, outer)
            canvas.box(layer, -outer, -inner, -inner, inner)
            canvas.box(layer, inner, -inner, outer, inner)
        near, far = self.via_column()
        for a in self.along(far):  # top and bottom, corner to corner
            canvas.box(layers.TopVia1, a, near, a + TV1, far)
            canvas.box(layers.TopVia1, a, -far, a + TV1, -near)
        for a in self.along(near - TV1):  # the sides between them
            canvas.box(layers.TopVia1, near, a, far, a + TV1)
            canvas.box(layers.TopVia1, -far, a, -near, a + TV1)
        return outer

    @staticmethod
    def along(reach, size=TV1, step=2 * TV1):
        """Lower edges of vias of size at step, centred in (-reach, reach)."""
        count = (2 * reach - size) // step + 1
        start = -snap_up(((count - 1) * step + size) / 2)
        return [start + index * step for index in range(count)]

    def lanes(self, bus_y):
        """A Metal3 lane from each net's top unit in a column down to its bus, with a via stack
        from each unit's plate and a Via2 on the bus."""
        canvas, half = self.canvas, VIA // 2
        size = self.placement.size
        for column in range(1, size - 1):
            rows = {}
            for row in range(1, size - 1):
                rows.setdefault(self.placement.at(row, column), []).append(row)
            for net, net_rows in rows.items():
                x = self.lane_x(column, net)
                for row in net_rows:
                    y = self.via_y(row)
                    canvas.box(layers.Via4, x - half, y - half, x + half, y + half)
                    canvas.box(layers.Metal4, x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)
                    canvas.box(layers.Via3, x - half, y - half, x + half, y + half)
                top = self.via_y(max(net_rows)) + half + VIA_END
                y = bus_y[net]
                canvas.box(layers.Metal3, x - LANE // 2, y - half - VIA_END, x + LANE // 2, top)
                canvas.box(layers.Via2, x - half, y - half, x + half, y + half)

    def plate_edges(self, row):
        """Bottom and top of the Metal5 plates of a row."""
        centre, unit = self.grid.centre(row), self.unit
        return centre - unit.half - self.margin, centre + unit.side - unit.half + self.margin

    def frame_inner(self):
        """The Metal5 frame's inner edge, a plate gap from the outer plates."""
        return self.plate_edges(self.grid.size - 2)[1] + PLATE_GAP

    def shields(self):
        """A Metal4 strip on VSS under every gap between rows of plates and between the outer rows
        and the frame, tied to the frame's Metal5 by a Via4 at each end.

        Without them a lane couples to the top plate through every gap that it crosses, and the
        lanes of the low bits, which start near the centre, cross more gaps per unit than those of
        the high bits (Capacitor array, Layout)."""
        canvas, size = self.canvas, self.grid.size
        inner = self.frame_inner()
        edges = [self.plate_edges(row) for row in range(1, size - 1)]
        gaps = [(-inner, edges[0][0])]
        gaps += [(below[1], above[0]) for below, above in zip(edges, edges[1:])]
        gaps.append((edges[-1][1], inner))
        half = VIA // 2
        tie = inner + SHIELD_OVERLAP + half
        reach = tie + half + VIA_END
        for bottom, top in gaps:
            canvas.box(layers.Metal4, -reach, bottom - SHIELD_OVERLAP, reach, top + SHIELD_OVERLAP)
            middle = snap((bottom + top) / 2)
            for x in (-tie, tie):
                canvas.box(layers.Via4, x - half, middle - half, x + half, middle + half)

    def buses(self, top):
        """One Metal2 bus a placement net below the frame, MSB first from the top."""
        out = {}
        for index, net in enumerate(self.lane_nets):
            out[net] = top - CHANNEL_GAP - BUS // 2 - index * BUS_PITCH
        left = self.grid.centre(0)
        right = -left
        for net, y in out.items():
            self.canvas.box(layers.Metal2, left, y - BUS // 2, right, y + BUS // 2)
        return out

    def join_buses(self, bus_y):
        """Buses of one drawn net joined by a Metal3 strap at their left end."""
        x = self.grid.centre(0) + VIA
        half = VIA // 2
        groups = {}
        for net, y in bus_y.items():
            groups.setdefault(self.bottom_nets[net], []).append(y)
        for ys in groups.values():
            if len(ys) < 2:
                continue
            for y in ys:
                self.canvas.box(layers.Via2, x - half, y - half, x + half, y + half)
            self.canvas.box(layers.Metal3, x - LANE // 2, min(ys) - half - VIA_END, x + LANE // 2,
                            max(ys) + half + VIA_END)

    def ties(self, bottom):
        """A closed ring of substrate ties under the frame's outer edge and below the buses, joined
        to the frame's Metal5 by via stacks on its sides and top."""
        inset = geometry.tie_inset(self.cells, "ptap1", TIE)
        half = self.frame_outer()
        height = ring_size(half - bottom, TIE)
        ring = Ring("ptap1", TIE, half, half - height, height, inset)
        ring.draw(self.canvas)
        middle = half - TIE // 2
        count = max(1, (2 * self.grid.dummy) // TIE_VIA_PITCH)
        for index in range(count + 1):
            a = snap(-self.grid.dummy + index * 2 * self.grid.dummy / count)
            self.canvas.via(a, middle, "Metal1", "Metal5", 2, 2)
            self.canvas.via(-middle, a, "Metal1", "Metal5", 2, 2)
            self.canvas.via(middle, a, "Metal1", "Metal5", 2, 2)
        return ring

    def exit(self):
        """The top plate's port: TopVia2 on the sheet near the top, TopMetal2 over the dummies.

        The strap stops short of the substrate ring, whose tie PCells carry sub! texts. Magic moves
        a text from a layer it does not extract to the topmost metal under it, and on the strap that
        would name VX after the substrate."""
        y0 = self.grid.centre(self.grid.size - 2)
        end = self.frame_outer() - TIE - TIE_CLEAR
        half = TV2 // 2
        self.canvas.box(layers.TopVia2, -half, y0 - half, half, y0 + half)
        self.canvas.box(layers.TopMetal2, -TM2_WIDTH // 2, y0 - TM2_WIDTH // 2, TM2_WIDTH // 2, end)
        self.canvas.label(self.top_net, "TopMetal2", 0, end - TM2_WIDTH // 2, TM2_WIDTH // 2 - 100,
                          TM2_WIDTH // 2 - 100)

    def draw(self):
        self.units()
        self.sheet()
        outer = self.frame()
        self.shields()
        bus_y = self.buses(-outer)
        self.lanes(bus_y)
        self.join_buses(bus_y)
        self.ties(min(bus_y.values()) - BUS // 2 - CHANNEL_GAP - TIE)
        self.exit()

        # ports
        left = self.grid.centre(0)
        labelled = set()
        for net, y in bus_y.items():
            drawn = self.bottom_nets[net]
            if drawn not in labelled:
                self.canvas.label(drawn, "Metal2", left + BUS_LABEL, y, BUS_LABEL // 2, BUS // 2 - 20)
                labelled.add(drawn)
        inner, outer = self.frame_inner(), self.frame_outer()
        half = min(600, snap((outer - inner) / 2) - 100)
        self.canvas.label(circuit.SUPPLY, "Metal5", -snap((inner + outer) / 2), 0, half, half)
        return self.layout


# CELLS
def cdac(placement, side_um, bits):
    nets = {net: net for net in circuit.nets(bits)}
    return Array(placement, side_um, "cdac", circuit.TOP, nets).draw()


def replica(placement, side_um, bits):
    """The same units, lanes and buses with every bottom plate on one net."""
    nets = {net: circuit.REPLICA_BOTTOM for net in circuit.nets(bits)}
    return Array(placement, side_um, "cdac_replica", circuit.REPLICA_TOP, nets).draw()


def write(placement, side_um, bits, out_dir):
    """cdac.gds and cdac_replica.gds under out_dir; returns their paths."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for make, name in ((cdac, "cdac"), (replica, "cdac_replica")):
        path = out_dir / f"{name}.gds"
        make(placement, side_um, bits).write(str(path))
        paths.append(path)
    return paths
