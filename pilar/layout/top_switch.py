import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..netlist import switches as circuit
from . import geometry, layers
from .comparator import DEVICE_GAP, PAD_OFFSET, PAD_X, PAD_Y, POLY_PAD, TRACK, TRACK_PITCH
from .comparator import Canvas, Parts, Placed, gate_contact
from .geometry import nm, ring_size, snap, snap_up
from .rules import Gat_b, M1_b, Mim_c, Mn_b, Mn_d, NBL_a, NBL_c, NBL_f, NW_b1, NW_e, TM1_a


class LayoutError(ValueError):
    pass


TOP = "top_switch"

# SIZES IN NM
PTAP = 360  # substrate ring pieces
NTAP = nm(NBL_a)  # N-well tie rows, 1 um for NBL.a
RING_SPACE = max(600, nm(NBL_f) + 100)  # ring to the wells' nBuLay and to every device
PORT_REACH = 1200  # port area between the ring and the devices, free of Metal3
PORT_GAP = 600  # devices to the ports at the right
CHANNEL_SPACE = 400  # diffusion edge to the nearest track's via
WELL_OVER = 310  # the PMOS PCells' own N-well past their diffusion
TIE_WELL = nm(NW_e)  # the ntap PCell's N-well and nBuLay past its diffusion
WELL_GAP = max(nm(NW_b1), nm(NBL_c))  # between the VDD and the boot_top wells, nBuLay to nBuLay
STUB_CLEAR = 2 * PAD_X + nm(M1_b) + 40  # x between gate stubs that share a stretch of y
SHIFT_STEP = 50
SHIFT_MAX = 600  # of a PMOS gate contact from the middle of its fingers
RISER_PITCH = 2 * PAD_X + nm(Mn_b) + 80
RISER_SPACE = 800  # devices and wells to the first riser
TAB = 1200  # bottom-plate stack to the MIM
TOP_CLEAR = nm(Mim_c) + 210 + 310 + 50  # MIM to the top-plate stack, past the plate's Metal5
TM1_WIDTH = nm(TM1_a)
LABEL_HALF = 2 * TRACK
CARRY = 300  # Metal1 from the boot_top rail to the capacitor's stack
PATCH = (480, 320)  # metal around a lone via stack's landing, for Mn.d
SHORTEST = geometry.GRID * math.ceil(1e6 * Mn_d / TRACK / geometry.GRID) - 2 * PAD_X  # track between landings

# NETS AND ORDERS
# Tracks from the row outward in the lower and upper channels and from the NMOS contacts upward in
# the middle one. VX takes the track next to the NMOS row, from mtop's drain at the row's end to its
# port, where only VCM runs beside it.
NMOS_ORDER = ("mboot_sample_n", "mboot_hold_n", "mboot_lift_n", "mboot_gate_n", "mboot_charge_n", "mboot_cascode_n",
              "mboot_input_n", "mtop")
VDD_WELL = ("mboot_sample_p", "mboot_hold_p", "mboot_lift_p")
BOOT_WELL = ("mboot_gate_p", "mboot_charge_p")
LOWER = ("VX", "VCM", "boot_bottom", "pull", "gate", "lift", "hold", "sample")
MIDDLE = ("hold", "gate", "VDD", "sample", "PHI_B", "lift")
UPPER = ("VDD", "gate", "lift", "hold", "sample")
RISERS = ("VDD", "gate", "lift", "hold", "sample")
RAILS = {"lower": "VSS", "vdd_well": "VDD", "boot_well": "boot_top"}
PORTS = {"VX": ("lower", "right"), "VCM": ("lower", "right"), "PHI_B": ("middle", "left")}


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)


@dataclass
class Well:
    net: str
    x0: int
    x1: int
    devices: tuple


@dataclass
class Plan:
    placed: dict  # device name -> Placed
    wells: dict  # key of RAILS -> Well
    contacts: dict  # device name -> x of its gate contact
    channels: dict  # lower, middle, upper -> {net: Track}
    n_contact: int
    p_contact: int
    ntap_bottom: int
    risers: dict  # net -> x
    ports: dict  # net -> x of its label
    mim: tuple  # x0, y0 of the MIM
    side: int
    width: int
    height: int


def sizes_of(entry):
    """The record's sizes and capacitor side, refused where the layout cannot draw them."""
    sizes = circuit.role_sizes(entry.get("sizes") if isinstance(entry, dict) else None, circuit.TOP_ROLES,
                               "top_switch")
    side = circuit.capacitor_side(entry.get("bootstrap_capacitor"))
    for role, size in sizes.items():
        if size.instances != 1:
            raise LayoutError(f"top_switch: {role} has {size.instances} instances; the layout draws one")
    side_nm = nm(side)
    if abs(1000 * side - side_nm) > 1e-6 or side_nm % geometry.GRID:
        raise LayoutError(f"top_switch: capacitor side {side} um is off the {geometry.GRID} nm grid")
    return sizes, side_nm


def tie_metal(parts, name, length, height):
    """Metal1 of a horizontal tie piece, relative to its lower left corner."""
    cell = parts.cell(name, w=f"{length / 1000:g}u", l=f"{height / 1000:g}u")
    return geometry.bbox(cell, parts.layout, layers.Metal1)


def strips(placed):
    """(x0, x1, net) of every source and drain strip; even strips are the PCell's sources."""
    return [(*placed.strip(index), placed.net("s" if index % 2 == 0 else "d"))
            for index in range(len(placed.footprint.strips))]


def well_of(name):
    return "vdd_well" if name in VDD_WELL else "boot_well"


# PLACEMENT
def arrange(parts, sizes, side):
    devices = {device.name: device for device in circuit.top_devices(sizes)}
    missing = sorted(set(devices) - set(NMOS_ORDER) - set(VDD_WELL) - set(BOOT_WELL))
    if missing:
        raise LayoutError(f"top_switch: no place for {', '.join(missing)}")
    prints = {name: parts.footprint(device.size) for name, device in devices.items()}

    # nets of each channel
    lower = {net for name in NMOS_ORDER for _, _, net in strips(Placed(devices[name], "nmos", prints[name], 0, 0, False))}
    middle = {devices[name].g for name in devices}
    upper = set()
    for name in VDD_WELL + BOOT_WELL:
        for _, _, net in strips(Placed(devices[name], "pmos", prints[name], 0, 0, False)):
            if net != RAILS[well_of(name)]:
                upper.add(net)
    lower.discard("VSS")
    chosen = {}
    for key, nets, order in (("lower", lower, LOWER), ("middle", middle, MIDDLE), ("upper", upper, UPPER)):
        extra = sorted(nets - set(order))
        if extra:
            raise LayoutError(f"top_switch: the {key} channel has no track for {', '.join(extra)}")
        chosen[key] = [net for net in order if net in nets]

    # rows
    n_height = max(prints[name].height for name in NMOS_ORDER)
    p_height = max(prints[name].height for name in VDD_WELL + BOOT_WELL)
    n_bottom = PTAP + RING_SPACE + 2 * PAD_Y + (len(chosen["lower"]) - 1) * TRACK_PITCH + CHANNEL_SPACE
    nearest = n_bottom - CHANNEL_SPACE - PAD_Y
    channels = {"lower": {net: Track(net, nearest - index * TRACK_PITCH) for index, net in enumerate(chosen["lower"])}}
    n_top = n_bottom + n_height
    n_contact = n_top + PAD_OFFSET
    channels["middle"] = {net: Track(net, n_contact + (index + 1) * TRACK_PITCH)
                          for index, net in enumerate(chosen["middle"])}
    p_contact = n_contact + (len(chosen["middle"]) + 1) * TRACK_PITCH
    p_bottom = p_contact + PAD_OFFSET
    p_top = p_bottom + p_height
    first = p_top + CHANNEL_SPACE + PAD_Y
    channels["upper"] = {net: Track(net, first + index * TRACK_PITCH) for index, net in enumerate(chosen["upper"])}
    ntap_bottom = first + (len(chosen["upper"]) - 1) * TRACK_PITCH + PAD_Y + CHANNEL_SPACE
    well_top = ntap_bottom + NTAP + TIE_WELL
    height = ring_size(well_top + RING_SPACE + PTAP, PTAP)

    # columns
    # The boot_top well stands over the gate's NMOS at the right end of the row, next to the
    # capacitor, so that the gate and boot_top, whose wiring divides the bootstrap's drive, stay short.
    start = PTAP + RING_SPACE + PORT_REACH
    placed = {}
    x = start
    for name in NMOS_ORDER:
        placed[name] = Placed(devices[name], "nmos", prints[name], x, n_bottom, False)
        x += prints[name].width + DEVICE_GAP
    right = x - DEVICE_GAP
    wells = {}
    x = start
    for key, names in (("vdd_well", VDD_WELL), ("boot_well", BOOT_WELL)):
        if key == "boot_well":
            span = sum(prints[name].width for name in names) + DEVICE_GAP * (len(names) - 1)
            x = max(x, right - span)
        x0 = x - WELL_OVER
        for name in names:
            placed[name] = Placed(devices[name], "pmos", prints[name], x, p_bottom, False)
            x += prints[name].width + DEVICE_GAP
        x1 = x - DEVICE_GAP + WELL_OVER
        wells[key] = Well(RAILS[key], x0, x1, names)
        x = x1 + WELL_GAP + WELL_OVER
    right = max(right, wells["boot_well"].x1)

    contacts = place_contacts(placed, channels, n_contact, p_contact)

    # ports, risers and the capacitor
    ports = {net: (PTAP + RING_SPACE + LABEL_HALF if side_ == "left" else right + PORT_GAP + LABEL_HALF)
             for net, (_, side_) in PORTS.items()}
    risers = place_risers(landings(placed, channels, contacts), channels, start, right)
    x = right + PORT_GAP + 2 * LABEL_HALF + RISER_SPACE
    risers["boot_bottom"] = x
    rail = ntap_bottom + NTAP // 2
    mim_x = snap_up(x + TAB)
    mim_y = snap(rail - TOP_CLEAR - side)
    if mim_y - nm(Mim_c) < PTAP + RING_SPACE:
        raise LayoutError(f"top_switch: a capacitor of {side / 1000:g} um does not fit under the tie rows")
    width = ring_size(mim_x + side + nm(Mim_c) + max(RING_SPACE, TM1_WIDTH // 2) + PTAP, PTAP)
    return Plan(placed, wells, contacts, channels, n_contact, p_contact, ntap_bottom, risers, ports, (mim_x, mim_y),
                side, width, height)


def landings(placed, channels, contacts):
    """x of every strip and gate stub on a track, by channel and net."""
    out = {key: {} for key in channels}
    for name, device in placed.items():
        key = "lower" if device.kind == "nmos" else "upper"
        for x0, x1, net in strips(device):
            if net in channels[key]:
                out[key].setdefault(net, []).append((x0 + x1) // 2)
        out["middle"].setdefault(device.net("g"), []).append(contacts[name])
    return out


def place_risers(found, channels, start, right):
    """A riser for each net with tracks in more than one channel, at one of its own landings, the
    nearest to the middle of them that keeps RISER_PITCH from every other riser, or failing that
    at the nearest free x between its landings."""
    risers = {}
    for net in RISERS:
        keys = [key for key in channels if net in channels[key]]
        if len(keys) < 2:
            continue
        xs = sorted(x for key in keys for x in found[key].get(net, []))
        middle = xs[len(xs) // 2]
        choices = set(xs) | set(range(xs[0], xs[-1] + 1, geometry.GRID * 10))
        for x in sorted(choices, key=lambda value: (value not in xs, abs(value - middle), value)):
            if start <= x <= right and all(abs(x - other) >= RISER_PITCH for other in risers.values()):
                risers[net] = x
                break
        else:
            raise LayoutError(f"top_switch: no place for the riser of {net}")
    return risers


def place_contacts(placed, channels, n_contact, p_contact):
    """Gate contacts at the middle of each device's fingers. A PMOS contact moves sideways, at most
    SHIFT_MAX, until its stub to the middle track clears every stub that shares its stretch of y,
    or meets a stub of its own net end to end.

    Two stubs of different nets in one column keep a free track between their vias: Magic reads
    Via1 cuts at the least spacing as one contact array and shorts the nets."""
    tracks = channels["middle"]
    stubs = []  # x, y0, y1, net
    contacts = {}
    for name in NMOS_ORDER:
        x0, x1 = placed[name].gate_span
        x = snap((x0 + x1) / 2)
        contacts[name] = x
        net = placed[name].net("g")
        stubs.append((x, n_contact, tracks[net].y, net))
    for name in VDD_WELL + BOOT_WELL:
        device = placed[name]
        x0, x1 = device.gate_span
        middle = snap((x0 + x1) / 2)
        net = device.net("g")
        y = tracks[net].y

        def clear(x):
            for other, y0, y1, owner in stubs:
                apart = abs(x - other) >= STUB_CLEAR or max(y0 - p_contact, y - y1) > TRACK_PITCH
                if not (apart or (owner == net and other == x)):
                    return False
            return bar_clear(placed, contacts, name, x)

        shifts = sorted(range(-SHIFT_MAX, SHIFT_MAX + 1, SHIFT_STEP), key=lambda value: (abs(value), value))
        x = next((middle + shift for shift in shifts if clear(middle + shift)), None)
        if x is None:
            raise LayoutError(f"top_switch: no place for the gate contact of {name}")
        contacts[name] = x
        stubs.append((x, y, p_contact, net))
    return contacts


def bar_extent(device, x):
    x0, x1 = device.gate_span
    return min(x0, x - POLY_PAD), max(x1, x + POLY_PAD)


def bar_clear(placed, contacts, name, x):
    """The gate bar to x keeps Gat.b from the bars of the row's other contacted devices."""
    device = placed[name]
    a0, a1 = bar_extent(device, x)
    for other, where in contacts.items():
        if placed[other].kind != device.kind:
            continue
        b0, b1 = bar_extent(placed[other], where)
        if a0 < b1 + nm(Gat_b) and b0 < a1 + nm(Gat_b):
            return False
    return True


def plan(entry):
    sizes, side = sizes_of(entry)
    layout, _ = geometry.new_layout(TOP)
    return arrange(Parts(layout), sizes, side)


# DRAWING
def ring(canvas, width, height):
    """Closed ring of ptap1 pieces along the cell's edges; each corner is drawn twice."""
    canvas.tie("ptap1", 0, 0, width, PTAP)
    canvas.tie("ptap1", 0, height - PTAP, width, height)
    canvas.tie("ptap1", 0, 0, PTAP, height)
    canvas.tie("ptap1", width - PTAP, 0, width, height)


def draw_wells(canvas, parts, chosen):
    """N-well, pSD and the tie row of each well; returns the rails' Metal1 boxes by net."""
    rails = {}
    bottom = min(device.y for device in chosen.placed.values() if device.kind == "pmos") - WELL_OVER
    top = chosen.ntap_bottom + NTAP + TIE_WELL
    for well in chosen.wells.values():
        canvas.box(layers.NWell, well.x0, bottom, well.x1, top)
        implants = []
        for name in well.devices:
            device = chosen.placed[name]
            box = device.footprint.implant
            implants.append(db.Box(device.x + box.left, device.y + box.bottom, device.x + box.right,
                                   device.y + box.top))
        implant = db.Region(implants).bbox()
        canvas.box(layers.pSD, implant.left, implant.bottom, implant.right, implant.top)
        x0, x1 = well.x0 + TIE_WELL, well.x1 - TIE_WELL
        canvas.tie("ntap1", x0, chosen.ntap_bottom, x1, chosen.ntap_bottom + NTAP)
        metal = tie_metal(parts, "ntap1", x1 - x0, NTAP)
        rails[well.net] = db.Box(x0 + metal.left, chosen.ntap_bottom + metal.bottom, x0 + metal.right,
                                 chosen.ntap_bottom + metal.top)
    return rails


def draw_strips(canvas, chosen, rails):
    """Each strip runs on Metal1 to a track of its channel, or to its rail: VSS below the NMOS row,
    the well's own net above the PMOS row. A strip that passes a track of its own net on the way
    lands on it too."""
    vss_top = PTAP // 2
    for name, device in chosen.placed.items():
        key = "lower" if device.kind == "nmos" else "upper"
        tracks = chosen.channels[key]
        rail = "VSS" if device.kind == "nmos" else RAILS[well_of(name)]
        for x0, x1, net in strips(device):
            x = (x0 + x1) // 2
            if net == rail:
                end = vss_top if net == "VSS" else rails[net].center().y
            elif net in tracks:
                end = tracks[net].y
            else:
                raise LayoutError(f"top_switch: a {net} strip of {name} has no track")
            if device.kind == "nmos":
                canvas.box(layers.Metal1, x0, end, x1, device.y)
            else:
                canvas.box(layers.Metal1, x0, device.top, x1, end)
            if net in tracks:
                canvas.via(x, tracks[net].y, "Metal1", "Metal2")
                tracks[net].xs.append(x)


def draw_gates(canvas, chosen):
    """A gate bar, contact and Metal1 stub from each device to its net's middle track."""
    tracks = chosen.channels["middle"]
    for name, device in chosen.placed.items():
        x = chosen.contacts[name]
        side = 1 if device.kind == "nmos" else -1
        y = gate_contact(canvas, device, side, x)
        track = tracks[device.net("g")]
        canvas.wire("Metal1", x, y, x, track.y)
        canvas.via(x, track.y, "Metal1", "Metal2")
        track.xs.append(x)


def draw_risers(canvas, chosen):
    """A Metal3 riser joins the tracks of a net in every channel, with a Via2 on each."""
    for net, x in chosen.risers.items():
        if net == "boot_bottom":
            continue
        ys = []
        for tracks in chosen.channels.values():
            if net in tracks:
                tracks[net].xs.append(x)
                canvas.via(x, tracks[net].y, "Metal2", "Metal3")
                ys.append(tracks[net].y)
        canvas.wire("Metal3", x, min(ys), x, max(ys))


def draw_capacitor(canvas, parts, chosen, rails):
    """The bootstrap cmim: its Metal5 bottom plate on a tab to a stack down to boot_bottom's track,
    its TopMetal1 top plate up to a stack on the boot_top rail, which is carried over to it."""
    mim_x, mim_y = chosen.mim
    side = chosen.side
    canvas.put(parts.cell("cmim", w=f"{side / 1000:g}u", l=f"{side / 1000:g}u"), mim_x, mim_y)

    # bottom plate
    # The tab meets boot_bottom's track where the plate spans the track's height, else a riser
    # climbs to the tab at the plate's lower end.
    x = chosen.risers["boot_bottom"]
    track = chosen.channels["lower"]["boot_bottom"]
    track.xs.append(x)
    low, high = mim_y - nm(Mim_c) + TRACK, mim_y + side + nm(Mim_c) - TRACK
    if low <= track.y <= high:
        y = track.y
        canvas.via(x, y, "Metal2", "Metal5")
        patch(canvas, x, y, ("Metal3", "Metal4"))
    else:
        y = low if track.y < low else high
        canvas.via(x, y, "Metal3", "Metal5")
        patch(canvas, x, y, ("Metal3", "Metal4"))
        canvas.via(x, track.y, "Metal2", "Metal3")
        patch(canvas, x, track.y, ("Metal3",))
        canvas.wire("Metal3", x, track.y, x, y)
    canvas.box(layers.Metal5, x - PAD_X - 100, y - TRACK, mim_x - nm(Mim_c) + 100, y + TRACK)

    # top plate
    rail = rails["boot_top"]
    x = mim_x + TM1_WIDTH // 2
    y = rail.center().y
    canvas.put(parts.cell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                          vt1_columns=1, vt1_rows=1), x, y)
    patch(canvas, x, y, ("Metal2", "Metal3", "Metal4"))
    canvas.box(layers.Metal1, rail.right - PAD_X, y - CARRY // 2, x + PAD_X, y + CARRY // 2)
    canvas.box(layers.TopMetal1, x - TM1_WIDTH // 2, snap(mim_y + side / 2), x + TM1_WIDTH // 2, y)


def patch(canvas, x, y, metals):
    for metal in metals:
        canvas.box(geometry.WIRE_LAYERS[metal], x - PATCH[0] // 2, y - PATCH[1] // 2, x + PATCH[0] // 2,
                   y + PATCH[1] // 2)


def draw_tracks(canvas, chosen):
    for key, tracks in chosen.channels.items():
        for net, track in tracks.items():
            xs = list(track.xs)
            if net in PORTS and PORTS[net][0] == key:
                xs += [chosen.ports[net] - LABEL_HALF + PAD_X, chosen.ports[net] + LABEL_HALF - PAD_X]
            if len(xs) < 2:
                raise LayoutError(f"top_switch: the {key} track of {net} joins nothing")
            short = max(0, SHORTEST - (max(xs) - min(xs)))
            canvas.wire("Metal2", min(xs) - short // 2, track.y, max(xs) + short - short // 2, track.y)


def top_switch(entry):
    return build(entry)[0]


def build(entry):
    """The layout and the plan it was drawn from, with every track's landings."""
    sizes, side = sizes_of(entry)
    layout, top = geometry.new_layout(TOP)
    parts = Parts(layout)
    canvas = Canvas(parts, top)
    chosen = arrange(parts, sizes, side)

    ring(canvas, chosen.width, chosen.height)
    rails = draw_wells(canvas, parts, chosen)
    for device in chosen.placed.values():
        canvas.device(device)
    draw_strips(canvas, chosen, rails)
    draw_gates(canvas, chosen)
    draw_risers(canvas, chosen)
    draw_capacitor(canvas, parts, chosen, rails)

    # ports
    draw_tracks(canvas, chosen)
    for net, (key, _) in PORTS.items():
        canvas.label(net, "Metal2", chosen.ports[net], chosen.channels[key][net].y, LABEL_HALF, TRACK // 2)
    vdd = rails["VDD"]
    canvas.label("VDD", "Metal1", vdd.left + LABEL_HALF, vdd.center().y, LABEL_HALF, vdd.height() // 2)
    inset = geometry.tie_inset(parts, "ptap1", PTAP)[0]
    canvas.label("VSS", "Metal1", PTAP // 2, chosen.height // 2, PTAP // 2 - inset, 5 * TRACK)
    return layout, chosen


def write(record, out_dir):
    """top_switch.gds under out_dir from the record's top_switch entry; returns its path in a list."""
    entry = circuit.top_entry(record)
    layout = top_switch(entry)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{TOP}.gds"
    layout.write(str(path))
    return [path]
