from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import comparator as circuit
from . import kit, layers
from .rules import (
    Act_b, Cnt_a, Cnt_b, Cnt_c, Cnt_d, Cnt_e, Gat_d, M1_b, Mn_a, Mn_b, Mn_d, NW_c, V1_a,
    V1_c, V1_c1, Vn_c1, pSD_c,
)

TOP = "comparator"
GRID = 5  # nm


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value):
    return GRID * round(value / GRID)


# SIZES IN NM
VIA_HALF = nm(V1_a) // 2
VIA_PAD_X = VIA_HALF + nm(V1_c)
VIA_PAD_Y = VIA_HALF + nm(V1_c1)
TRACK = nm(Mn_a)
TRACK_PITCH = nm(Mn_a + Mn_b)
TRACK_END = VIA_HALF + nm(Vn_c1)
TRACK_MIN_LENGTH = snap(1000 * Mn_d / Mn_a + GRID)
CONTACT_HALF = nm(Cnt_a) // 2
GATE_PAD_X = 150
GATE_PAD_Y = 100  # M1 past the gate contact at each end
DEVICE_GAP = 2 * nm(Act_b)
SD_FIRST = 300  # row to its first source/drain track
GROUP_GAP = 500  # last track of one group to the first of the next
RING_ACTIV = 360
RING_METAL = 300
RING_SPACE = 500  # substrate ring to NMOS diffusion
RAIL_SPACE = 250  # tie ring metal to track metal
WELL_SPACE = 700  # PMOS diffusion to its N-well tie
WELL_TO_NMOS = 500  # N-well edge to NMOS diffusion or to the substrate ring
PSD_MARGIN = 300
PSD_RING = 100  # pSD past the substrate ring diffusion
STRIP_OVERLAP = 100  # strip extension into the PCell strip
PIN_LENGTH = 1000

# NET PAIRS
# The INP half is drawn left of the axis and the INN half right of it.
MIRROR_PAIRS = (
    ("dip", "din"),
    ("INP", "INN"),
    ("sa_n", "sa_p"),
    ("sa_n_b", "sa_p_b"),
    ("sa_n_bb", "sa_p_bb"),
    ("OUTP", "OUTN"),
    ("outp_stack", "outn_stack"),
)
MIRROR = {a: b for a, b in MIRROR_PAIRS} | {b: a for a, b in MIRROR_PAIRS}
LEFT_NETS = {a for a, _ in MIRROR_PAIRS}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# BANDS
# Bottom to top. A band holds rows side by side: the first is centred on the
# axis and each further row is split into two islands outside it. A row lists
# its left half from the axis outward; the right half is its mirror image.
# The input row is interleaved instead (order None).
BANDS = (
    (("input", "nmos", None),),
    (
        ("latch_n", "nmos", ("mtail", "mlatch_np", "mbuf1_n_n", "mbuf2_n_n", "mnand_p_na", "mnand_p_nb")),
        ("latch_p", "pmos", ("mlatch_pp", "mreset_n", "mbuf1_n_p", "mbuf2_n_p", "mnand_p_pa", "mnand_p_pb")),
    ),
)


def mirror_net(net):
    return MIRROR.get(net, net)


def mirror_device(device, devices, taken=()):
    want = tuple(mirror_net(net) for net in (device.d, device.g, device.s, device.b))
    for other in devices:
        if other.name not in taken and other.size.type == device.size.type \
                and (other.d, other.g, other.s, other.b) == want:
            return other
    raise ValueError(f"{device.name} has no mirror device")


# PCELL FOOTPRINTS
@dataclass
class Footprint:
    cell: db.Cell
    width: int
    activ_top: int
    strips: list  # (x0, x1) of each source/drain M1 strip, left to right
    strip_bottom: int
    strip_top: int
    gates: list  # (x0, x1) of each gate finger

    @property
    def contact_y(self):
        # Lowest gate contact clear of the diffusion (Cnt.e) whose M1 pad
        # clears the source and drain strips (M1.b).
        return max(self.strip_top + nm(M1_b) + GATE_PAD_Y, self.activ_top + nm(Cnt_e)) + CONTACT_HALF

    @property
    def gate_span(self):
        return self.gates[0][0], self.gates[-1][1]


def merged_boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    return sorted((b.left, b.right, b.bottom, b.top) for b in (polygon.bbox() for polygon in region.each()))


def footprint(layout, kind, size, fingers, cache):
    key = (kind, size.finger_um, fingers, size.length_um)
    if key not in cache:
        cell = layout.create_cell(kind, kit.LIBRARY, {
            "w": f"{round(size.finger_um * fingers, 4):g}u",
            "ws": f"{size.finger_um:g}u",
            "l": f"{size.length_um:g}u",
            "ng": str(fingers),
        })
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*layers.Activ))).bbox()
        strips = merged_boxes(cell, layers.Metal1)
        gates = merged_boxes(cell, layers.GatPoly)
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise ValueError(f"{kind} {key}: the PCell drew {len(strips)} contact rows and {len(gates)} gates")
        cache[key] = Footprint(
            cell=cell,
            width=activ.right,
            activ_top=activ.top,
            strips=[(x0, x1) for x0, x1, _, _ in strips],
            strip_bottom=min(strip[2] for strip in strips),
            strip_top=max(strip[3] for strip in strips),
            gates=[(x0, x1) for x0, x1, _, _ in gates],
        )
    return cache[key]


# PLACEMENT
@dataclass
class Slot:
    device: object  # circuit.Device, or None for a dummy
    kind: str
    footprint: Footprint
    x: int  # left edge of the diffusion
    flip: bool

    @property
    def right(self):
        return self.x + self.footprint.width

    def to_global(self, local_x):
        return self.x + (self.footprint.width - local_x if self.flip else local_x)

    def net(self, terminal):
        if self.device is None:
            return RAILS[self.kind]
        return getattr(self.device, terminal)

    @property
    def strips(self):
        """(centre x, net) of each source/drain strip."""
        return [(self.to_global((x0 + x1) // 2), self.net("s" if index % 2 == 0 else "d"))
                for index, (x0, x1) in enumerate(self.footprint.strips)]

    @property
    def gate_x(self):
        x0, x1 = self.footprint.gate_span
        return snap(self.to_global((x0 + x1) / 2))


@dataclass
class Row:
    name: str
    kind: str
    slots: list
    y: int = 0  # bottom of the diffusion

    @property
    def devices(self):
        return [slot for slot in self.slots if slot.device is not None]

    @property
    def half_width(self):
        return max(max(-slot.x, slot.right) for slot in self.slots)

    @property
    def inner(self):
        return min(slot.x for slot in self.slots if slot.x >= 0)


@dataclass
class Band:
    rows: list
    y: int = 0

    @property
    def gate_base(self):
        return max(slot.footprint.contact_y for row in self.rows for slot in row.slots)


def interleave(count):
    """Positions of one side's instances in a row of 2 x count, common-centroid with the other side's."""
    return sorted(pair if pair % 4 in (1, 2) else 2 * count - 1 - pair for pair in range(count))


def place_row(name, kind, pairs, centre, edge, island, layout, cache):
    """Slots outward from edge: an optional centre device, each (left, right) pair, dummies at the ends."""
    slots = []
    if centre is not None:
        print_ = footprint(layout, kind, centre.size, centre.size.fingers, cache)
        half = snap(print_.width / 2)
        slots.append(Slot(centre, kind, print_, -half, False))
        edge = half + DEVICE_GAP

    def dummy_pair(neighbour):
        print_ = footprint(layout, kind, neighbour.size, 1, cache)
        return [(None, print_), (None, print_)]

    sequence = [[(d, footprint(layout, kind, d.size, d.size.fingers, cache)) for d in pair] for pair in pairs]
    if island:
        sequence.insert(0, dummy_pair(pairs[0][0]))
    sequence.append(dummy_pair(pairs[-1][0]))

    for (left, left_print), (right, right_print) in sequence:
        width = max(left_print.width, right_print.width)
        left_x = -(edge + snap((width - left_print.width) / 2) + left_print.width)
        right_x = edge + snap((width - right_print.width) / 2)
        slots += [Slot(left, kind, left_print, left_x, False), Slot(right, kind, right_print, right_x, True)]
        edge += width + DEVICE_GAP
    return Row(name, kind, sorted(slots, key=lambda slot: slot.x))


def input_pairs(devices):
    left = [device for device in devices if device.g == "INP"]
    taken = {device.name for device in left}
    right = []
    for device in left:
        twin = mirror_device(device, devices, taken)
        taken.add(twin.name)
        right.append(twin)
    count = len(left)
    order = [None] * (2 * count)
    for index, position in enumerate(interleave(count)):
        order[position] = left[index]
        order[2 * count - 1 - position] = right[index]
    return [(order[count - 1 - k], order[count + k]) for k in range(count)]


def arrange(layout, devices):
    by_name = {device.name: device for device in devices}
    cache = {}
    bands = []
    for band_rows in BANDS:
        rows = []
        edge = DEVICE_GAP // 2
        for name, kind, order in band_rows:
            centre = None
            if order is None:
                pairs = input_pairs(devices)
            else:
                pairs = []
                for device_name in order:
                    device = by_name[device_name]
                    twin = mirror_device(device, devices)
                    if twin is device:
                        centre = device
                    else:
                        pairs.append((device, twin))
            if rows and centre is not None:
                raise ValueError(f"{centre.name} would sit on the axis of an island row")
            row = place_row(name, kind, pairs, centre, edge, bool(rows), layout, cache)
            rows.append(row)
            edge = row.half_width + island_gap()
        bands.append(Band(rows))

    placed = [slot.device.name for band in bands for row in band.rows for slot in row.devices]
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    missing = [device.name for device in devices if device.name not in placed]
    if doubled or missing:
        raise ValueError(f"placement: doubled {doubled}, missing {missing}")
    return bands


def island_gap():
    """NMOS diffusion to the first PMOS diffusion of an island."""
    return WELL_TO_NMOS + nm(NW_c) + RING_ACTIV + WELL_SPACE


# ROUTING PLAN
@dataclass
class Group:
    step: int  # -1 for the source/drain tracks under a band, +1 for the gate tracks over it
    pins: dict = field(default_factory=dict)  # net -> via x list
    spans: dict = field(default_factory=dict)  # net -> (x0, x1) of its track
    levels: dict = field(default_factory=dict)  # net -> track, 0 next to the band
    shields: list = field(default_factory=list)  # VSS tracks with no pins
    count: int = 0
    base: int = 0  # y of track 0

    def y(self, net):
        return self.base + self.step * self.levels[net] * TRACK_PITCH


@dataclass
class Column:
    net: str
    x: int
    groups: list  # indices of the groups it lands on


def overlap(a, b, space):
    return a[0] < b[1] + space and b[0] < a[1] + space


def widen(x0, x1):
    if x1 - x0 < TRACK_MIN_LENGTH:
        middle = (x0 + x1) / 2
        x0, x1 = snap(middle - TRACK_MIN_LENGTH / 2), snap(middle + TRACK_MIN_LENGTH / 2)
    return x0, x1


@dataclass
class Pin:
    net: str
    x: int
    slot: Slot
    band: Band
    group: int  # index into the groups
    gate: bool


def collect_pins(bands):
    groups, pins = [], []
    for index, band in enumerate(bands):
        sd, gate = 2 * index, 2 * index + 1
        groups += [Group(-1), Group(1)]
        for row in band.rows:
            for slot in row.slots:
                for x, net in slot.strips:
                    pins.append(Pin(net, x, slot, band, sd, False))
                if slot.device is not None:
                    pins.append(Pin(slot.net("g"), slot.gate_x, slot, band, gate, True))
    for pin in pins:
        groups[pin.group].pins.setdefault(pin.net, []).append(pin.x)
    return groups, pins


def choose_columns(groups):
    where = {}
    for index, group in enumerate(groups):
        for net in group.pins:
            where.setdefault(net, []).append(index)
    columns = []

    def free(x, span):
        return all(abs(x - column.x) >= TRACK_PITCH for column in columns
                   if overlap(span, (column.groups[0], column.groups[-1]), 1))

    def candidates(start):
        yield start
        for step in range(1, 400):
            yield start - step * TRACK_PITCH // 2
            yield start + step * TRACK_PITCH // 2

    nets = sorted((net for net in where if len(where[net]) > 1 and net not in RAILS.values()),
                  key=lambda net: (-len(where[net]), net))
    done = set()
    for net in nets:
        if net in done:
            continue
        span = (where[net][0], where[net][-1])
        twin = mirror_net(net)
        if twin == net:
            if free(0, span):
                columns.append(Column(net, 0, where[net]))
            else:
                x = next(x for x in candidates(TRACK_PITCH) if x > 0 and free(x, span) and free(-x, span))
                columns += [Column(net, -x, where[net]), Column(net, x, where[net])]
        else:
            left, right = (net, twin) if net in LEFT_NETS else (twin, net)
            narrow = min(where[left], key=lambda g: max(groups[g].pins[left]) - min(groups[g].pins[left]))
            xs = sorted(groups[narrow].pins[left])
            start = -abs(snap(xs[len(xs) // 2])) or -TRACK_PITCH
            x = next(x for x in candidates(start) if x <= -TRACK_PITCH // 2 and free(x, span) and free(-x, span))
            columns += [Column(left, x, where[left]), Column(right, -x, where[right])]
        done.update((net, twin))
    return columns


def assign_levels(group):
    levels = []  # per track: spans taken
    full = (-10 ** 9, 10 ** 9)

    def fits(level, span):
        return all(not overlap(span, taken, nm(Mn_b)) for taken in levels[level])

    def lowest(*spans):
        level = 0
        while level < len(levels) and not all(fits(level, span) for span in spans):
            level += 1
        if level == len(levels):
            levels.append([])
        return level

    def length(net):
        x0, x1 = group.spans[net]
        return x1 - x0

    def pair(net):
        twin = mirror_net(net)
        if twin == net or twin not in group.spans:
            return None
        return (net, twin) if net in LEFT_NETS else (twin, net)

    # CROSSING PAIRS
    # Pairs whose mirror spans overlap cannot share a track. They are nested
    # next to the band as a1 b1 .. b2 a2 between two VSS shields, so that each
    # net of a pair has the mirror image of its twin's neighbours.
    crossing = sorted({pair(net) for net in group.spans if pair(net) and overlap(
        group.spans[pair(net)[0]], group.spans[pair(net)[1]], nm(Mn_b))})
    if crossing:
        order = [left for left, _ in crossing] + [right for _, right in reversed(crossing)]
        levels.append([full])
        group.shields.append(0)
        for net in order:
            group.levels[net] = len(levels)
            levels.append([full])
        group.shields.append(len(levels))
        levels.append([full])

    done = set(group.levels)
    for net in sorted(group.spans, key=lambda net: (net not in RAILS.values(), -length(net), net)):
        if net in done:
            continue
        if pair(net) is None:
            if net == "VSS" and group.shields:
                group.levels[net] = group.shields.pop(0)
            else:
                level = lowest(group.spans[net])
                levels[level].append(group.spans[net])
                group.levels[net] = level
            done.add(net)
            continue
        left, right = pair(net)
        level = lowest(group.spans[left], group.spans[right])
        levels[level] += [group.spans[left], group.spans[right]]
        group.levels[left] = group.levels[right] = level
        done.update((left, right))
    group.count = len(levels)


def plan(bands, rails):
    groups, pins = collect_pins(bands)
    columns = choose_columns(groups)
    for index, group in enumerate(groups):
        for net, xs in group.pins.items():
            xs = xs + [column.x for column in columns if column.net == net and index in column.groups]
            xs += rails.get(net, [])
            group.spans[net] = widen(min(xs) - TRACK_END, max(xs) + TRACK_END)
        assign_levels(group)
    return groups, pins, columns


def stack(bands, groups):
    """Heights from the bottom up. Returns the N-well tie rings' y spans by band and the cell height."""
    y = RING_ACTIV + RAIL_SPACE + VIA_PAD_Y
    wells = {}
    for index, band in enumerate(bands):
        sd, gate = groups[2 * index], groups[2 * index + 1]
        has_well = any(row.kind == "pmos" for row in band.rows)
        if has_well:
            bottom = y - GROUP_GAP + VIA_PAD_Y + RAIL_SPACE
            y = bottom + RING_ACTIV + RAIL_SPACE + VIA_PAD_Y
        sd.base = y + (sd.count - 1) * TRACK_PITCH
        band.y = sd.base + SD_FIRST
        for row in band.rows:
            row.y = band.y
        gate.base = band.y + band.gate_base
        y = gate.base + (gate.count - 1) * TRACK_PITCH + GROUP_GAP
        if has_well:
            top = y - GROUP_GAP + VIA_PAD_Y + RAIL_SPACE + RING_ACTIV
            wells[index] = (bottom, top)
            y = top + nm(NW_c) + WELL_TO_NMOS + RAIL_SPACE + VIA_PAD_Y
    return wells, y - GROUP_GAP + VIA_PAD_Y + RAIL_SPACE + RING_ACTIV


# DRAWING
class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def contact(self, x, y):
        self.box(layers.Cont, x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)

    def via1(self, x, y):
        self.box(layers.Via1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.box(layers.Metal1, x - VIA_PAD_X, y - VIA_PAD_Y, x + VIA_PAD_X, y + VIA_PAD_Y)

    def via2(self, x, y):
        self.box(layers.Via2, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def label(self, net, pin, text, box):
        self.box(pin, *box)
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        self.cell.shapes(self.layout.layer(*text)).insert(db.Text(net, db.Trans(x, y)))


def frame(x0, y0, x1, y1, width):
    return db.Region(db.Box(x0, y0, x1, y1)) - db.Region(db.Box(x0 + width, y0 + width, x1 - width, y1 - width))


def draw_tie_ring(canvas, x0, y0, x1, y1, implant):
    canvas.region(layers.Activ, frame(x0, y0, x1, y1, RING_ACTIV))
    inset = (RING_ACTIV - RING_METAL) // 2
    canvas.region(layers.Metal1, frame(x0 + inset, y0 + inset, x1 - inset, y1 - inset, RING_METAL))
    if implant:
        grow = PSD_RING
        canvas.region(layers.pSD, frame(x0 - grow, y0 - grow, x1 + grow, y1 + grow, RING_ACTIV + 2 * grow))

    pitch = nm(Cnt_a + Cnt_b)
    middle = RING_ACTIV // 2
    for y in (y0 + middle, y1 - middle):
        count = (x1 - x0 - 2 * (nm(Cnt_c) + CONTACT_HALF)) // pitch + 1
        start = (x0 + x1) // 2 - (count - 1) * pitch // 2
        for k in range(count):
            canvas.contact(snap(start + k * pitch), y)
    for x in (x0 + middle, x1 - middle):
        count = (y1 - y0 - 2 * RING_ACTIV - 2 * nm(Cnt_b)) // pitch
        start = (y0 + y1) // 2 - (count - 1) * pitch // 2
        for k in range(count):
            canvas.contact(x, snap(start + k * pitch))


def draw_device(canvas, slot, y):
    print_ = slot.footprint
    trans = db.Trans(db.Trans.M90, slot.right, y) if slot.flip else db.Trans(slot.x, y)
    canvas.cell.insert(db.CellInstArray(print_.cell.cell_index(), trans))

    # gate contact over the fingers
    x = slot.gate_x
    contact_y = y + print_.contact_y
    x0, x1 = sorted(slot.to_global(v) for v in print_.gate_span)
    canvas.box(layers.GatPoly, min(x0, x - GATE_PAD_X), y + print_.activ_top + nm(Gat_d),
               max(x1, x + GATE_PAD_X), contact_y + CONTACT_HALF + nm(Cnt_d))
    canvas.contact(x, contact_y)
    pad_top = contact_y + CONTACT_HALF + GATE_PAD_Y
    canvas.box(layers.Metal1, x - GATE_PAD_X, contact_y - CONTACT_HALF - GATE_PAD_Y, x + GATE_PAD_X, pad_top)

    # dummy gate, source and drain shorted
    if slot.device is None:
        xs = [slot.to_global(v) for strip in print_.strips for v in strip]
        canvas.box(layers.Metal1, min(xs), y + print_.strip_bottom, max(xs), pad_top)


def draw_net(canvas, net, pins, groups, columns, rails):
    # pins to their tracks
    for pin in pins:
        group = groups[pin.group]
        track = group.y(net)
        # The shorter net of a crossing pair runs its M1 on to its twin's
        # track, so both carry the same M1 and cross each other alike.
        twin = mirror_net(net)
        reach = track
        if twin in group.levels:
            reach = group.y(twin) if abs(group.y(twin) - pin.band.y) > abs(track - pin.band.y) else track
        print_ = pin.slot.footprint
        if pin.gate:
            start = pin.band.y + print_.contact_y
            end = reach + VIA_PAD_Y
            half = GATE_PAD_X
        else:
            start = pin.band.y + print_.strip_bottom + STRIP_OVERLAP
            end = reach - VIA_PAD_Y
            half = VIA_PAD_X
        canvas.box(layers.Metal1, pin.x - half, start, pin.x + half, end)
        canvas.via1(pin.x, track)

    # tracks
    for group in groups:
        ys = [group.y(net)] if net in group.spans else []
        if net == "VSS":
            ys += [group.base + group.step * level * TRACK_PITCH for level in group.shields]
        for y in ys:
            x0, x1 = group.spans[net] if net in group.spans else (min(rails[net]) - TRACK_END, max(rails[net]) + TRACK_END)
            canvas.box(layers.Metal2, x0, y - TRACK // 2, x1, y + TRACK // 2)
            for x in rails.get(net, []):
                canvas.via1(x, y)

    # columns between groups
    for column in columns:
        if column.net != net:
            continue
        ys = [groups[g].y(net) for g in column.groups]
        y0, y1 = min(ys) - TRACK_END, max(ys) + TRACK_END
        y1 = max(y1, y0 + TRACK_MIN_LENGTH)
        canvas.box(layers.Metal3, column.x - TRACK // 2, y0, column.x + TRACK // 2, y1)
        for y in ys:
            canvas.via2(column.x, y)


def draw_wells(canvas, bands, wells):
    for index, band in enumerate(bands):
        for row in band.rows:
            if row.kind != "pmos":
                continue
            bottom, top = wells[index]
            for x0, x1 in islands(row):
                draw_tie_ring(canvas, x0, bottom, x1, top, implant=False)
                grow = nm(NW_c)
                canvas.box(layers.NWell, x0 - grow, bottom - grow, x1 + grow, top + grow)
            activ_top = max(slot.footprint.activ_top for slot in row.slots)
            x0, x1 = row.inner - nm(pSD_c) - PSD_MARGIN, row.half_width + nm(pSD_c) + PSD_MARGIN
            for sign in (-1, 1):
                canvas.box(layers.pSD, sign * x0, row.y - PSD_MARGIN, sign * x1, row.y + activ_top + PSD_MARGIN)


def islands(row):
    """(x0, x1) of the N-well tie ring round each half of an island row."""
    outer = row.half_width + WELL_SPACE + RING_ACTIV
    inner = row.inner - WELL_SPACE - RING_ACTIV
    return [(-outer, -inner), (inner, outer)]


def draw_ports(canvas, groups, ring_outer, height, well_ring, well):
    inset = (RING_ACTIV - RING_METAL) // 2
    for net, x, middle in (("VSS", -ring_outer, height // 2), ("VDD", well_ring, sum(well) // 2)):
        canvas.label(net, layers.Metal1_pin, layers.Metal1_text,
                     (x + inset, middle - PIN_LENGTH // 2, x + inset + RING_METAL, middle + PIN_LENGTH // 2))
    for net in circuit.PORTS:
        if net in RAILS.values():
            continue
        group = next(group for group in groups if net in group.spans)
        x0, x1 = group.spans[net]
        y = group.y(net)
        canvas.label(net, layers.Metal2_pin, layers.Metal2_text, (x0, y - TRACK // 2, x1, y + TRACK // 2))


def comparator(sizes):
    kit.library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.technology().name
    top = layout.create_cell(TOP)
    canvas = Canvas(top)
    devices = circuit.devices(sizes)

    # placement and ring sizes
    bands = arrange(layout, devices)
    rows = [row for band in bands for row in band.rows]
    well_rows = [row for row in rows if row.kind == "pmos"]
    nmos_half = max(row.half_width for row in rows if row.kind == "nmos")
    well_half = max(islands(row)[1][1] for row in well_rows)
    ring_inner = max(nmos_half + RING_SPACE, well_half + nm(NW_c) + WELL_TO_NMOS)
    ring_outer = ring_inner + RING_ACTIV
    rails = {
        "VSS": [-ring_inner - RING_ACTIV // 2, ring_inner + RING_ACTIV // 2],
        "VDD": [x for row in well_rows for x0, x1 in islands(row) for x in (x0 + RING_ACTIV // 2, x1 - RING_ACTIV // 2)],
    }

    # routing plan and heights
    groups, pins, columns = plan(bands, rails)
    wells, height = stack(bands, groups)

    # devices
    for band in bands:
        for row in band.rows:
            for slot in row.slots:
                draw_device(canvas, slot, band.y)

    # substrate ring, N-wells and their ties
    draw_tie_ring(canvas, -ring_outer, 0, ring_outer, height, implant=True)
    draw_wells(canvas, bands, wells)

    # nets
    for net in sorted({pin.net for pin in pins}):
        draw_net(canvas, net, [pin for pin in pins if pin.net == net], groups, columns, rails)

    # ports
    well_band = next(index for index, band in enumerate(bands) if any(row in well_rows for row in band.rows))
    draw_ports(canvas, groups, ring_outer, height, islands(well_rows[0])[0][0], wells[well_band])
    return layout


def write(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    comparator(sizes).write(str(path))
    return path
