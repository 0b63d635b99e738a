from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import comparator as circuit
from . import geometry, layers
from .geometry import Canvas as Drawing, Ring, nm, ring_size, snap, snap_up
from .rules import (
    Act_b, Cnt_a, Cnt_d, Gat_b, Gat_c, Gat_d, M1_b, M1_d, M1_e, Mn_a, Mn_b, Mn_d, NBL_a,
    NW_d, NW_e, NW_f, V1_a, V1_c, V1_c1, pSD_d1,
)

TOP = "comparator"


# SIZES IN NM
CONTACT_HALF = nm(Cnt_a) // 2
VIA_HALF = nm(V1_a) // 2
PAD_X = VIA_HALF + nm(V1_c1)  # via_stack landing, half sizes
PAD_Y = VIA_HALF + nm(V1_c)
POLY_PAD = CONTACT_HALF + nm(Cnt_d)
PAD_OFFSET = nm(M1_b) + PAD_Y  # diffusion edge to a gate contact
M1_PATCH = snap_up(1e6 * M1_d / (2 * PAD_Y) / 2)  # half width of a gate contact's Metal1
M2_PATCH = snap_up(1e6 * Mn_d / nm(Mn_a))  # length of a via landing with no wire
TRACK = nm(Mn_a)
TRACK_PITCH = nm(Mn_a + Mn_b)
LINK_PITCH = 2 * PAD_X + nm(Mn_b)
DEVICE_GAP = 2 * nm(Act_b)
STACK_GAP = 2 * nm(Gat_c)  # the fingers' end caps meet across it
MIDDLE = 2 * PAD_OFFSET + max(TRACK_PITCH, 2 * POLY_PAD + nm(Gat_b))  # two rows of gate contacts
PTAP = 360  # substrate ring pieces
NTAP = nm(NBL_a)  # 1 um, for NBL.a in the sign-off DRC
RING_SPACE = 400  # substrate ring to devices
DUMMY_SPACE = 1000  # input devices to their dummies, for less tail to VSS
RAIL_SPACE = 400  # input strips to the VSS rail
WELL_SPACE = 300  # PMOS diffusion to the N-well ring
RAIL = 260  # under the wide-metal width of M1.e
STRAP_RISE = 400  # N straps above the bottom of the diffusion
DRAIN_DROP = 250  # N drain vias below the top of the diffusion
OUTPUT_INSET = 150  # output tracks inside the diffusion edge
BRIDGE = 300  # Metal1 join of a NAND stack

MIRROR = {
    "dip": "din", "INP": "INN", "sa_n": "sa_p", "sa_n_b": "sa_p_b", "sa_n_bb": "sa_p_bb",
    "OUTP": "OUTN", "outp_stack": "outn_stack",
}
MIRROR |= {b: a for a, b in MIRROR.items()}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# LATCH ROWS
# The INP half from the axis outward. Each PMOS sits over the NMOS of its column. The third
# field names the terminal on the side away from the axis, the fourth places the gate link in
# link pitches from the drain link, toward the axis if positive (None: over the outer source).
CENTRE = "mtail"
RESET = "mreset_n"
COLUMNS = (
    ("mlatch_np", "mlatch_pp", None, 2),
    ("mbuf1_n_n", "mbuf1_n_p", "d", 2),
    ("mbuf2_n_n", "mbuf2_n_p", "d", 1),
    ("mnand_p_na", "mnand_p_pa", "s", -1),
    ("mnand_p_nb", "mnand_p_pb", "s", None),
)


def mirror_net(net):
    return MIRROR.get(net, net)


def mirror_device(device, devices, taken=()):
    want = tuple(mirror_net(net) for net in (device.d, device.g, device.s, device.b))
    for other in devices:
        if other.size.type == device.size.type and (other.d, other.g, other.s, other.b) == want \
                and other.name not in taken:
            return other
    raise ValueError(f"{device.name} has no mirror device")


# PCELLS
@dataclass
class Footprint:
    cell: db.Cell
    width: int
    height: int
    strips: list  # (x0, x1) of each source/drain strip, left to right
    gates: list  # (x0, x1) of each finger
    implant: object  # pSD box of a PMOS, else None


def merged_boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return sorted((b.left, b.right, b.bottom, b.top) for b in (polygon.bbox() for polygon in region.each()))


class Parts(geometry.Cells):
    def __init__(self, layout):
        super().__init__(layout)
        self.prints = {}

    def footprint(self, size, fingers=None):
        fingers = fingers or size.fingers
        key = (size.type, size.finger_um, fingers, size.length_um)
        if key not in self.prints:
            cell = self.cell(size.type, w=f"{round(size.finger_um * fingers, 4):g}u", ws=f"{size.finger_um:g}u",
                             l=f"{size.length_um:g}u", ng=str(fingers))
            activ = db.Region(cell.begin_shapes_rec(self.layout.layer(*layers.Activ))).bbox()
            strips = merged_boxes(cell, layers.Metal1)
            gates = merged_boxes(cell, layers.GatPoly)
            if len(strips) != fingers + 1 or len(gates) != fingers:
                raise ValueError(f"{size.type} {key}: the PCell drew {len(strips)} contact rows and {len(gates)} gates")
            implant = db.Region(cell.begin_shapes_rec(self.layout.layer(*layers.pSD))).bbox()
            self.prints[key] = Footprint(
                cell=cell, width=activ.right, height=activ.top,
                strips=[(x0, x1) for x0, x1, _, _ in strips], gates=[(x0, x1) for x0, x1, _, _ in gates],
                implant=None if implant.empty() else implant,
            )
        return self.prints[key]

    def tie_inset(self, name, width):
        return geometry.tie_inset(self, name, width)


@dataclass
class Placed:
    device: object  # circuit.Device, or None for a dummy
    kind: str
    footprint: Footprint
    x: int  # left edge of the diffusion
    y: int  # bottom of the diffusion
    flip: bool

    @property
    def right(self):
        return self.x + self.footprint.width

    @property
    def top(self):
        return self.y + self.footprint.height

    @property
    def centre(self):
        return (self.x + self.right) // 2

    def span(self, local):
        ends = [self.x + (self.footprint.width - v if self.flip else v) for v in local]
        return min(ends), max(ends)

    def strip(self, index):
        return self.span(self.footprint.strips[index])

    def net(self, terminal):
        return RAILS[self.kind] if self.device is None else getattr(self.device, terminal)

    def strips_of(self, terminal):
        """Centres of a terminal's strips, nearest the axis first."""
        first = 0 if terminal == "s" else 1
        return sorted((sum(self.strip(k)) // 2 for k in range(first, len(self.footprint.strips), 2)), key=abs)

    @property
    def gates(self):
        return [self.span(gate) for gate in self.footprint.gates]

    @property
    def gate_span(self):
        gates = self.gates
        return min(g[0] for g in gates), max(g[1] for g in gates)


def mirrored(placed, device):
    return Placed(device, placed.kind, placed.footprint, -placed.right, placed.y, not placed.flip)


# DRAWING
class Canvas(Drawing):
    def device(self, placed):
        trans = db.Trans(db.Trans.M90, placed.right, placed.y) if placed.flip else db.Trans(placed.x, placed.y)
        self.cell.insert(db.CellInstArray(placed.footprint.cell.cell_index(), trans))

    def wire(self, metal, x0, y0, x1, y1):
        """Line between two via landings, horizontal or vertical, as long as the landings."""
        half = TRACK // 2
        if y0 == y1:
            self.box(geometry.WIRE_LAYERS[metal], min(x0, x1) - PAD_X, y0 - half, max(x0, x1) + PAD_X, y0 + half)
        else:
            end = PAD_Y if metal == "Metal1" else half
            self.box(geometry.WIRE_LAYERS[metal], x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)

    def strap(self, y, xs, reach=()):
        """Metal2 at y with a Via1 on the strips at xs, running on to the x of reach."""
        for x in xs:
            self.via(x, y, "Metal1", "Metal2")
        ends = list(xs) + list(reach)
        self.wire("Metal2", min(ends), y, max(ends), y)


def gate_contact(canvas, placed, side, x, top="Metal1", edge=None):
    """Poly bar from the fingers to a contact beside the diffusion, above it for side +1. The
    contact keeps its distance from edge, the row's edge if the device is shorter than its row."""
    if side > 0:
        y = max(placed.top, placed.top if edge is None else edge) + PAD_OFFSET
        y0, y1 = placed.top + nm(Gat_d), y + POLY_PAD
    else:
        y = min(placed.y, placed.y if edge is None else edge) - PAD_OFFSET
        y0, y1 = y - POLY_PAD, placed.y - nm(Gat_d)
    x0, x1 = placed.gate_span
    canvas.box(layers.GatPoly, min(x0, x - POLY_PAD), y0, max(x1, x + POLY_PAD), y1)
    canvas.via(x, y, "GatPoly", top)

    # The stack's own Metal1 is under M1.d.
    canvas.box(layers.Metal1, x - M1_PATCH, y - PAD_Y, x + M1_PATCH, y + PAD_Y)
    return y


def dummy_metal(canvas, placed, y0, y1):
    """Metal1 over both strips of a dummy, which also covers its gate contact."""
    (a0, a1), (b0, b1) = placed.strip(0), placed.strip(1)
    canvas.box(layers.Metal1, min(a0, b0), y0, max(a1, b1), y1)


# PLACEMENT
@dataclass
class Pair:
    rows: list  # bottom to top: (left, right)
    dummies: list  # per row: (left, right)
    lower: int  # rows in the lower stack
    half_width: int
    top: int

    @property
    def spine(self):
        """x of the din spine over the inner right drains; dip's is at -spine."""
        return self.rows[self.lower][1].strips_of("d")[0]


def place_pair(parts, devices, y):
    inp = [device for device in devices if device.g == "INP"]
    inn = []
    for device in inp:
        inn.append(mirror_device(device, devices, {twin.name for twin in inn}))
    count = len(inp)
    if count < 2 or count % 2:
        raise ValueError(f"the input pair needs an even number of instances a side, not {count}")
    lower = count // 2

    # Common centroid: INP fills the lower left and the upper right, INN the other two.
    sides = [(inp[k], inn[k]) if k < lower else (inn[k], inp[k]) for k in range(count)]
    prints = [(parts.footprint(a.size), parts.footprint(b.size)) for a, b in sides]
    width = max(p.width for pair in prints for p in pair)
    height = max(p.height for pair in prints for p in pair)
    if min(len(p.strips) for pair in prints for p in pair) < 5:
        raise ValueError("the input devices need four fingers or more, for two columns of gate contacts")
    dummy = parts.footprint(inp[0].size, 1)

    rows, dummies = [], []
    inner = DEVICE_GAP // 2
    outer = inner + width + DUMMY_SPACE
    for index, ((left, right), (left_print, right_print)) in enumerate(zip(sides, prints)):
        rows.append((Placed(left, "nmos", left_print, -inner - left_print.width, y, False),
                     Placed(right, "nmos", right_print, inner, y, True)))
        dummies.append((Placed(None, "nmos", dummy, -outer - dummy.width, y, False),
                        Placed(None, "nmos", dummy, outer, y, True)))
        y += height + (MIDDLE if index == lower - 1 else STACK_GAP)
    return Pair(rows, dummies, lower, outer + dummy.width, y - STACK_GAP)


@dataclass
class Column:
    nmos: Placed
    pmos: Placed
    outer: str  # terminal away from the axis
    offset: int  # gate link from the drain link, in link pitches toward the axis
    drain: int = None  # x of the Metal2 link between the drains
    gate: int = None  # x of the Metal2 link between the gate contacts


@dataclass
class Latch:
    centre: Placed
    resets: tuple  # left, right
    columns: list  # outward: (left Column, right Column)
    dummies: list  # nmos left, nmos right, pmos left, pmos right
    n_bottom: int
    n_top: int
    well_bottom: int  # N-well ring between the rows
    p_bottom: int
    p_top: int
    half_width: int  # diffusion

    @property
    def devices(self):
        placed = [self.centre, *self.resets, *self.dummies]
        for pair in self.columns:
            for column in pair:
                placed += [column.nmos, column.pmos]
        return placed


def place_latch(parts, devices, bottom, well_inset):
    by_name = {device.name: device for device in devices}
    centre_device, reset_device = by_name[CENTRE], by_name[RESET]
    centre_print = parts.footprint(centre_device.size)
    reset_print = parts.footprint(reset_device.size)
    prints = [(parts.footprint(by_name[n].size), parts.footprint(by_name[p].size)) for n, p, _, _ in COLUMNS]
    n_top = bottom + max([centre_print.height] + [n.height for n, _ in prints])

    # gate region
    # The N-well ring runs between the rows; each gate contact keeps the wide-metal space to it
    # and the NMOS keep NW.d to its well.
    clear = PAD_OFFSET + PAD_Y + nm(M1_e) - well_inset
    well_bottom = n_top + max(clear, nm(NW_d) + nm(NW_e))
    p_bottom = well_bottom + NTAP + max(clear, -min(p.implant.bottom for _, p in prints) + nm(pSD_d1))

    # columns outward from the tail
    edge = snap(centre_print.width / 2)
    centre = Placed(centre_device, "nmos", centre_print, -edge, n_top - centre_print.height, False)
    reset = Placed(reset_device, "pmos", reset_print, -DEVICE_GAP // 2 - reset_print.width, p_bottom, True)
    edge += DEVICE_GAP
    left = []
    for (n_name, p_name, outer, offset), (n_print, p_print) in zip(COLUMNS, prints):
        width = max(n_print.width, p_print.width)
        if not left:
            edge = max(edge, -reset.x + DEVICE_GAP - (width - p_print.width) // 2)  # clear of the reset
        middle = -(edge + width // 2)
        flip = outer == "d"
        n = Placed(by_name[n_name], "nmos", n_print, snap(middle - n_print.width / 2), n_top - n_print.height, flip)
        p = Placed(by_name[p_name], "pmos", p_print, snap(middle - p_print.width / 2), p_bottom, flip)
        left.append(Column(n, p, outer, offset))
        edge += width + DEVICE_GAP

    # dummies at the row ends
    n_dummy = parts.footprint(by_name[COLUMNS[-1][0]].size, 1)
    p_dummy = parts.footprint(by_name[COLUMNS[-1][1]].size, 1)
    n_end = Placed(None, "nmos", n_dummy, -edge - n_dummy.width, n_top - n_dummy.height, False)
    p_end = Placed(None, "pmos", p_dummy, -edge - p_dummy.width, p_bottom, False)
    dummies = [n_end, mirrored(n_end, None), p_end, mirrored(p_end, None)]

    # right half
    columns = []
    for column in left:
        twin = Column(mirrored(column.nmos, mirror_device(column.nmos.device, devices)),
                      mirrored(column.pmos, mirror_device(column.pmos.device, devices)), column.outer,
                      column.offset)
        columns.append((column, twin))
    resets = (reset, mirrored(reset, mirror_device(reset_device, devices)))
    p_top = p_bottom + max(p.height for _, p in prints + [(None, reset_print), (None, p_dummy)])
    return Latch(centre, resets, columns, dummies, bottom, n_top, well_bottom, p_bottom, p_top,
                 edge + max(n_dummy.width, p_dummy.width))


@dataclass
class Plan:
    pair: Pair
    latch: Latch
    rail: int  # bottom of the VSS rail
    well: Ring
    substrate: Ring


def arrange(parts, devices):
    pair = place_pair(parts, devices, PTAP + RING_SPACE)
    rail = pair.top + RAIL_SPACE
    n_inset = parts.tie_inset("ntap1", NTAP)
    latch = place_latch(parts, devices, rail + RAIL + nm(M1_b), n_inset[1])

    # N-well ring
    # Its bottom piece lies between the rows and its top piece over the PMOS, clear of their pSD.
    bottom = latch.well_bottom
    implant_above = max(p.footprint.implant.top - p.footprint.height
                        for p in latch.devices if p.kind == "pmos")
    top_piece = latch.p_top + max(implant_above + nm(pSD_d1), nm(M1_e) - n_inset[1])
    well_half = ring_size(2 * (latch.half_width + WELL_SPACE + NTAP), NTAP) // 2
    well = Ring("ntap1", NTAP, well_half, bottom, ring_size(top_piece + NTAP - bottom, NTAP), n_inset)

    # substrate ring
    p_inset = parts.tie_inset("ptap1", PTAP)
    inner = max(pair.half_width, latch.half_width) + RING_SPACE
    inner = max(inner, well.half_width + nm(NW_e) + nm(NW_f))
    substrate_half = ring_size(2 * (inner + PTAP), PTAP) // 2
    height = ring_size(well.top + nm(NW_e) + nm(NW_f) + PTAP, PTAP)
    substrate = Ring("ptap1", PTAP, substrate_half, 0, height, p_inset)

    placed = [p.device.name for p in latch.devices if p.device is not None]
    placed += [p.device.name for row in pair.rows for p in row]
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    missing = [device.name for device in devices if device.name not in placed]
    if doubled or missing:
        raise ValueError(f"placement: doubled {doubled}, missing {missing}")
    return Plan(pair, latch, rail, well, substrate)


def plan(sizes):
    layout, _ = geometry.new_layout(TOP)
    return arrange(Parts(layout), circuit.devices(sizes))


# INPUT PAIR
def draw_pair(canvas, pair, rail, strap):
    """The stacked input devices, their gate wiring and their straps and spines up to the latch
    strap at y = strap. Returns the label points of the inputs."""
    rows, lower = pair.rows, pair.lower
    for placed in [p for row in rows + pair.dummies for p in row]:
        canvas.device(placed)

    # stacks
    # The rows of a stack are the same devices one over the other. Their fingers and strips are
    # joined across the gap, so that the stack acts as one device of several diffusions.
    for column in list(zip(*rows)) + list(zip(*pair.dummies)):
        for stack in (column[:lower], column[lower:]):
            for below, above in zip(stack, stack[1:]):
                for x0, x1 in below.gates:
                    canvas.box(layers.GatPoly, x0, below.top, x1, above.y)
                for index in range(len(below.footprint.strips)):
                    x0, x1 = below.strip(index)
                    canvas.box(layers.Metal1, x0, below.top, x1, above.y)

    # sources through the middle channel
    low, high = rows[lower - 1], rows[lower]
    for below, above in zip(low, high):
        for index in range(0, len(below.footprint.strips), 2):
            x0, x1 = below.strip(index)
            canvas.box(layers.Metal1, x0, below.top, x1, above.y)

    # gate contacts
    # The lower stack is contacted over the middle drain column of each device, or the inner one
    # of two, and the upper stack over the outer one, so that the two inputs can change sides in
    # the channel.
    drains = low[0].strips_of("d")
    low_x = -drains[min(len(drains) // 2, len(drains) - 2)]
    high_x = -high[0].strips_of("d")[-1]
    edge = max(placed.top for placed in low)
    low_y = gate_contact(canvas, low[0], 1, -low_x, "Metal2", edge)
    gate_contact(canvas, low[1], 1, low_x, "Metal1", edge)
    high_y = gate_contact(canvas, high[0], -1, -high_x, "Metal2")
    gate_contact(canvas, high[1], -1, high_x)

    # inputs
    # The lower left input leaves on the lower track and climbs on Metal1 to its upper right
    # contact. The other climbs first from its lower right contact and takes the upper track.
    canvas.wire("Metal2", -low_x, low_y, high_x, low_y)
    canvas.via(high_x, low_y, "Metal1", "Metal2")
    canvas.wire("Metal1", high_x, low_y, high_x, high_y)
    canvas.wire("Metal1", low_x, low_y, low_x, high_y)
    canvas.via(low_x, high_y, "Metal1", "Metal2")
    canvas.wire("Metal2", low_x, high_y, -high_x, high_y)
    labels = {low[0].net("g"): (0, low_y), high[0].net("g"): (0, high_y)}

    # dummies
    for column in zip(*pair.dummies):
        below, above = column[lower - 1], column[lower]
        x0, x1 = below.gate_span
        canvas.box(layers.GatPoly, x0, below.top, x1, above.y)
        canvas.via(below.centre, (below.top + above.y) // 2, "GatPoly", "Metal1")
        dummy_metal(canvas, column[0], column[0].y, rail + RAIL)

    # lower drains
    # Both spines start on the bottom row. The din strap takes the row next to the channel to
    # balance the upper stack, where the dip strap is the one next to it.
    spine = pair.spine
    for side, x in enumerate((-spine, spine)):
        start = (rows[0][side].y + rows[0][side].top) // 2
        placed = rows[min(side, lower - 1)][side]
        y = (placed.y + placed.top) // 2
        if y == start:
            canvas.strap(y, [d for d in placed.strips_of("d") if d != x], (x,))
        else:
            canvas.strap(y, placed.strips_of("d"))
            canvas.box(layers.Metal2, x - M2_PATCH // 2, start - TRACK // 2, x + M2_PATCH // 2, start + TRACK // 2)
        canvas.via(x, start, "Metal1", "Metal3")
        canvas.wire("Metal3", x, start, x, strap)

    # upper drains
    # Each side's drains reach across the axis to the spine of their net. The two straps take
    # the first and the last row of the stack, one each side of the tail strap.
    first, last = rows[lower], rows[-1]
    low_strap, high_strap = (first[1].y + first[1].top) // 2, (last[0].y + last[0].top) // 2
    if lower == 1:
        low_strap, high_strap = low_strap - STRAP_RISE, high_strap + STRAP_RISE
    for placed, y, x in ((first[1], low_strap, -spine), (last[0], high_strap, spine)):
        canvas.strap(y, placed.strips_of("d"), (x,))
        canvas.via(x, y, "Metal2", "Metal3")

    # tail
    y = (low_strap + high_strap) // 2
    canvas.strap(y, [x for placed in first for x in placed.strips_of("s")])
    canvas.via(0, y, "Metal2", "Metal3")
    canvas.wire("Metal3", 0, y, 0, strap)
    return labels


# LATCH
def draw_latch(canvas, latch, rail, well, spines):
    """Devices, supplies and wiring of the latch, the buffers and the SR latch. Returns the label
    points of its ports."""
    for placed in latch.devices:
        canvas.device(placed)
    well_metal = well.top - well.width + well.inset[1] + TRACK  # into the top piece's Metal1
    n_pad = latch.n_top + PAD_OFFSET
    p_pad = latch.p_bottom - PAD_OFFSET
    n_drain = latch.n_top - DRAIN_DROP
    shortest = min(p.footprint.height for p in latch.devices if p.kind == "pmos" and p.device is not None)
    p_drain = latch.p_bottom + shortest // 2
    strap = latch.n_bottom + STRAP_RISE

    # Tracks
    # The left latch node runs next to the PMOS contacts and the right one next to the NMOS
    # contacts. The left output runs over the PMOS row and the right one over the NMOS row, so
    # that each latch node has the far output at the same distance.
    sides = list(zip(*latch.columns))
    nodes = [side[0].nmos.net("d") for side in sides]
    sense = {nodes[0]: p_pad - TRACK_PITCH, nodes[1]: n_pad + TRACK_PITCH}
    ports = [next(c.nmos.net("d") for c in side if c.nmos.net("d") in circuit.PORTS) for side in sides]
    outputs = {ports[0]: ("pmos", latch.p_bottom + OUTPUT_INSET), ports[1]: ("nmos", latch.n_top - OUTPUT_INSET)}

    # supplies
    for placed in latch.devices:
        if placed.kind == "nmos" and placed.device is None:
            gate_contact(canvas, placed, 1, placed.centre)
            dummy_metal(canvas, placed, rail, n_pad + PAD_Y)
        elif placed.kind == "pmos" and placed.device is None:
            gate_contact(canvas, placed, -1, placed.centre)
            dummy_metal(canvas, placed, p_pad - PAD_Y, well_metal)
        elif placed.net("s") == "VSS":
            for x in placed.strips_of("s"):
                canvas.box(layers.Metal1, x - CONTACT_HALF, rail, x + CONTACT_HALF, placed.y)
        elif placed.net("s") == "VDD":
            for x in placed.strips_of("s"):
                canvas.box(layers.Metal1, x - CONTACT_HALF, placed.top, x + CONTACT_HALF, well_metal)

    # clock
    tail = latch.centre
    gate_contact(canvas, tail, 1, 0, "Metal2")
    resets_x = [placed.centre for placed in latch.resets]
    for placed, x in zip(latch.resets, resets_x):
        gate_contact(canvas, placed, -1, x, "Metal2")
    canvas.wire("Metal2", 0, n_pad, 0, p_pad)

    # The bar between the reset gates lies next to the sa_n track. Its copy at the tail contact
    # gives the sa_p track the same neighbour, to keep the clock's kick on the two nodes equal.
    for y in (n_pad, p_pad):
        canvas.wire("Metal2", min(resets_x), y, max(resets_x), y)

    # tail and pair drains
    canvas.strap(strap, tail.strips_of("d"), (0,))
    canvas.via(0, strap, "Metal2", "Metal3")
    for column in latch.columns[0]:
        latch_n = column.nmos
        spine = spines[latch_n.net("s")]
        sources = latch_n.strips_of("s")
        canvas.strap(strap, [x for x in sources if x != spine], (spine,))
        canvas.via(spine, strap, "Metal1" if spine in sources else "Metal2", "Metal3")

    # columns
    links = {}  # net -> x of its Metal2 links
    for pair in latch.columns:
        for column in pair:
            n, p = column.nmos, column.pmos
            toward = 1 if n.centre < 0 else -1  # toward the axis
            if n.net("d") == p.net("d"):
                x = n.strips_of("d")[0]
                if x not in p.strips_of("d"):
                    raise ValueError(f"the drains of {n.device.name} and {p.device.name} are not aligned")
                row, y = outputs.get(n.net("d"), (None, None))
                ends = ((y, "Metal3") if row == "nmos" else (n_drain, "Metal2"),
                        (y, "Metal3") if row == "pmos" else (p_drain, "Metal2"))
                for end, top in ends:
                    canvas.via(x, end, "Metal1", top)
                canvas.wire("Metal2", x, ends[0][0], x, ends[1][0])
                column.drain = x
                links.setdefault(n.net("d"), []).append(x)
                column.gate = x + toward * column.offset * LINK_PITCH
            else:
                column.gate = n.strips_of("s")[-1]
            row = outputs.get(n.net("g"), (None,))[0]
            gate_contact(canvas, n, 1, column.gate, "Metal3" if row == "nmos" else "Metal2")
            gate_contact(canvas, p, -1, column.gate, "Metal3" if row == "pmos" else "Metal2")
            canvas.wire("Metal2", column.gate, n_pad, column.gate, p_pad)
            links.setdefault(n.net("g"), []).append(column.gate)

    # local joins
    for pair in sides:
        for inner, outer in zip(pair, pair[1:]):
            # NAND stack: the outer source of one NMOS to the inner drain of the next
            if inner.nmos.net("s") == outer.nmos.net("d") and inner.nmos.net("s") not in RAILS.values():
                a, b = inner.nmos.strips_of("s")[-1], outer.nmos.strips_of("d")[0]
                y = (max(inner.nmos.y, outer.nmos.y) + latch.n_top) // 2
                canvas.box(layers.Metal1, min(a, b) - CONTACT_HALF, y - BRIDGE // 2,
                           max(a, b) + CONTACT_HALF, y + BRIDGE // 2)

        # PMOS drains of the SR latch onto their output's link
        for column in pair:
            net = column.pmos.net("d")
            if net in outputs and column.drain is None:
                owner = next(c for c in pair if c.drain is not None and c.nmos.net("d") == net)
                row, y = outputs[net]
                canvas.strap(y if row == "pmos" else p_drain, column.pmos.strips_of("d")[:1], (owner.drain,))
    for reset, column in zip(latch.resets, latch.columns[0]):
        canvas.strap(p_drain, reset.strips_of("d")[:1], (column.drain,))

    # latch node tracks
    # Each latch node runs on Metal3 from its drains to the other side's latch gates and to its
    # own first buffer. The buffer nodes of a side share that side's track.
    for side, node in zip(sides, nodes):
        for net in [c.nmos.net("d") for c in side if c.drain is not None and c.nmos.net("d") not in outputs]:
            xs = links[net]
            canvas.wire("Metal3", min(xs), sense[node], max(xs), sense[node])
            for x in xs:
                canvas.via(x, sense[node], "Metal2", "Metal3")

    # outputs
    # Each output runs from its drains to the far NAND input and drops on Metal3 to the contact
    # of that gate on its own row.
    for net, (row, y) in outputs.items():
        xs = links[net]
        canvas.wire("Metal3", min(xs), y, max(xs), y)
        gate = next(x for x in xs if (x < 0) != (xs[0] < 0))
        canvas.wire("Metal3", gate, y, gate, p_pad if row == "pmos" else n_pad)
    labels = {"CLK": (0, (n_pad + p_pad) // 2)}
    labels |= {net: (0, y) for net, (_, y) in outputs.items()}
    return labels


# CELL
def comparator(sizes):
    layout, top = geometry.new_layout(TOP)
    parts = Parts(layout)
    canvas = Canvas(parts, top)
    chosen = arrange(parts, circuit.devices(sizes))
    pair, latch, well, substrate = chosen.pair, chosen.latch, chosen.well, chosen.substrate

    # rings and wells
    substrate.draw(canvas)
    well.draw(canvas)
    grow = nm(NW_e)
    canvas.box(layers.NWell, -well.half_width - grow, well.bottom - grow, well.half_width + grow, well.top + grow)
    implants = []
    for placed in latch.devices:
        if placed.kind == "pmos":
            box = placed.footprint.implant
            x0, x1 = placed.span((box.left, box.right))
            implants.append(db.Box(x0, placed.y + box.bottom, x1, placed.y + box.top))
    region = db.Region(implants).bbox()
    canvas.box(layers.pSD, region.left, region.bottom, region.right, region.top)

    # VSS rail
    edge = substrate.half_width - substrate.inset[0]
    canvas.box(layers.Metal1, -edge, chosen.rail, edge, chosen.rail + RAIL)

    # devices and nets
    strap = latch.n_bottom + STRAP_RISE
    spine = pair.spine
    labels = draw_pair(canvas, pair, chosen.rail, strap)
    labels |= draw_latch(canvas, latch, chosen.rail, well, {"dip": -spine, "din": spine})

    # ports
    metals = {"INP": "Metal2", "INN": "Metal2", "CLK": "Metal2", "OUTP": "Metal3", "OUTN": "Metal3"}
    for net, (x, y) in labels.items():
        half_x, half_y = (TRACK // 2, 3 * TRACK) if net == "CLK" else (2 * TRACK, TRACK // 2)
        canvas.label(net, metals[net], x, y, half_x, half_y)
    for net, ring in (("VSS", substrate), ("VDD", well)):
        half = ring.width // 2 - ring.inset[0]
        canvas.label(net, "Metal1", -ring.half_width + ring.width // 2, ring.bottom + ring.height // 2, half, 5 * TRACK)
    return layout


def write(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    comparator(sizes).write(str(path))
    return path
