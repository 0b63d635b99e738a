from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..netlist import switches as circuit
from . import geometry, layers
from .comparator import DEVICE_GAP, LINK_PITCH, M1_PATCH, PAD_OFFSET, PAD_Y, POLY_PAD, TRACK, TRACK_PITCH
from .comparator import Canvas, Parts, Placed, gate_contact
from .geometry import nm, snap_up
from .rules import Gat_b, M1_b, M1_e, NBL_a, NW_c, NW_d, pSD_d


class LayoutError(ValueError):
    pass


# SIZES IN NM
EDGE = 350  # outer control line from the cell's side
PTAP = 460  # substrate tie row
PTAP_BOTTOM = 30  # its pSD reaches the cell's bottom
NTAP = nm(NBL_a)  # N-well tie row, 1 um for NBL.a in the sign-off DRC
ENDCAP = 180  # the PCells' poly past the diffusion
GAP = 2 * (PAD_OFFSET + POLY_PAD) + nm(Gat_b)  # NMOS to PMOS diffusion, two gate bars between
STRAP_RISE = 200  # first strap over the top of the PMOS diffusion
CONTROL_LABEL = 200  # half length of a control pin

ROWS = {"nmos": ("mvin_n", "mref_n"), "pmos": ("mvin_p", "mref_p")}
STRAPS = ("VIN", "VREF", "PLATE")  # bottom to top above the PMOS row
FULL_WIDTH = ("VIN", "VREF")  # straps that run edge to edge, to join in a row of cells


@dataclass
class Plan:
    name: str
    placed: dict  # device name -> Placed
    controls: dict  # device name -> x of its gate contact and control line
    n_top: int
    p_bottom: int
    p_top: int
    straps: dict  # net -> y
    plate_span: tuple  # x0, x1 of the PLATE strap
    ntap_bottom: int
    width: int
    height: int

    def strips(self):
        """(x, net, placed) of every source and drain strip. Even strips are the PCell's sources."""
        out = []
        for placed in self.placed.values():
            for index in range(len(placed.footprint.strips)):
                x = sum(placed.strip(index)) // 2
                out.append((x, placed.net("s" if index % 2 == 0 else "d"), placed))
        return out


def sizes_of(cell):
    """The record's sizes of one cell, refused where the layout cannot draw them as they are."""
    name = circuit.cell_name(cell)
    sizes = circuit.role_sizes(cell.get("sizes"), circuit.BOTTOM_ROLES, name)
    for role, size in sizes.items():
        if size.instances != 1:
            raise LayoutError(f"{name}: {role} has {size.instances} instances; the layout draws one")

    # Strips of a column line up only when both devices have the same length.
    for n_role, p_role in (("vin_n", "vin_p"), ("ref_n", "ref_p")):
        if sizes[n_role].length_um != sizes[p_role].length_um:
            raise LayoutError(f"{name}: {n_role} and {p_role} differ in length, so their strips do not line up")
    return name, sizes


def arrange(parts, name, sizes):
    devices = {device.name: device for device in circuit.bottom_devices(sizes)}
    prints = {key: parts.footprint(device.size) for key, device in devices.items()}

    # columns
    x_sample_b = EDGE
    x_sample = x_sample_b + LINK_PITCH
    inset = min(prints[key].strips[0][0] for key in ("mvin_n", "mvin_p"))
    switch_x = snap_up(x_sample + M1_PATCH + nm(M1_b) - inset)
    switch_width = max(prints["mvin_n"].width, prints["mvin_p"].width)
    reference_x = switch_x + switch_width + DEVICE_GAP
    reference_right = reference_x + max(prints["mref_n"].width, prints["mref_p"].width)
    outset = min(prints[key].width - prints[key].strips[-1][1] for key in ("mref_n", "mref_p"))
    x_zero = snap_up(reference_right - outset + nm(M1_b) + M1_PATCH)
    x_ref_b = x_zero + LINK_PITCH
    width = x_ref_b + EDGE

    # rows
    # The NMOS row hangs from its top and the PMOS row stands on its bottom, so that the gate
    # bars between them are straight.
    # The NMOS poly end caps keep pSD.d from the tie row's implant too, a margin of our own.
    n_bottom = snap_up(PTAP + 2 * PTAP_BOTTOM + ENDCAP + nm(pSD_d))
    n_top = n_bottom + max(prints[key].height for key in ROWS["nmos"])
    p_bottom = n_top + max(GAP, nm(NW_c) + nm(NW_d))
    p_top = p_bottom + max(prints[key].height for key in ROWS["pmos"])
    placed = {}
    for key, x in (("mvin_n", switch_x), ("mref_n", reference_x)):
        placed[key] = Placed(devices[key], "nmos", prints[key], x, n_top - prints[key].height, False)
    for key, x in (("mvin_p", switch_x), ("mref_p", reference_x)):
        placed[key] = Placed(devices[key], "pmos", prints[key], x, p_bottom, False)

    # straps and the N-well tie row
    first = p_top + STRAP_RISE
    straps = {net: first + index * TRACK_PITCH for index, net in enumerate(STRAPS)}
    ntap = tie_row(parts, "ntap1", NTAP)
    ntap_bottom = snap_up(max(straps.values()) + PAD_Y + nm(M1_e) - ntap.metal.bottom)
    height = ntap_bottom + NTAP + ntap.well_over
    controls = {"mvin_p": x_sample_b, "mvin_n": x_sample, "mref_n": x_zero, "mref_p": x_ref_b}
    return Plan(name, placed, controls, n_top, p_bottom, p_top, straps, (switch_x, reference_right), ntap_bottom,
                width, height)


@dataclass
class TieRow:
    metal: db.Box  # Metal1 of a sample piece
    well_over: int  # its own N-well past the diffusion


def tie_row(parts, name, height):
    """A horizontal tie piece of the kit. Its Metal1 inset differs from that of an upright piece."""
    cell = parts.cell(name, w=f"{8 * height / 1000:g}u", l=f"{height / 1000:g}u")
    well = geometry.bbox(cell, parts.layout, layers.NWell)
    return TieRow(geometry.bbox(cell, parts.layout, layers.Metal1), 0 if well.empty() else -well.bottom)


def plan(cell):
    name, sizes = sizes_of(cell)
    layout, _ = geometry.new_layout(name)
    return arrange(Parts(layout), name, sizes)


# DRAWING
def draw_strips(canvas, chosen):
    """Every strip runs to its own net: VSS down to the rail, the others up to their strap. An
    NMOS strip that meets a PMOS strip of the same net joins it across the gate bars."""
    rail_top = PTAP_BOTTOM + PTAP
    half = (chosen.placed["mvin_n"].strip(0)[1] - chosen.placed["mvin_n"].strip(0)[0]) // 2
    upper = {}
    for x, net, placed in chosen.strips():
        if placed.kind == "pmos":
            upper[x] = net
    for x, net, placed in chosen.strips():
        if net == "VSS":
            canvas.box(layers.Metal1, x - half, rail_top - PTAP // 2, x + half, placed.y)
            continue
        if placed.kind == "nmos":
            if x in upper and upper[x] != net:
                raise LayoutError(f"{chosen.name}: a {net} strip of {placed.device.name} meets a {upper[x]} strip")
            if x in upper:
                canvas.box(layers.Metal1, x - half, placed.top, x + half, chosen.p_bottom)
                continue
        y = chosen.straps.get(net)
        if y is None:
            raise LayoutError(f"{chosen.name}: {placed.device.name} has a strip on {net}, which has no strap")
        canvas.box(layers.Metal1, x - half, placed.top, x + half, y)
        canvas.via(x, y, "Metal1", "Metal2")


def draw_controls(canvas, chosen):
    """A gate bar for each device with its contact beside the row, and a Metal2 line from the
    contact down to the cell's bottom edge. Returns the label points."""
    labels = {}
    for key, x in chosen.controls.items():
        placed = chosen.placed[key]
        y = gate_contact(canvas, placed, 1 if placed.kind == "nmos" else -1, x, "Metal2")
        canvas.box(layers.Metal2, x - TRACK // 2, 0, x + TRACK // 2, y)
        labels[placed.net("g")] = (x, PTAP_BOTTOM + PTAP // 2)
    return labels


def bottom_switch(cell):
    name, sizes = sizes_of(cell)
    layout, top = geometry.new_layout(name)
    parts = Parts(layout)
    canvas = Canvas(parts, top)
    chosen = arrange(parts, name, sizes)
    width, height = chosen.width, chosen.height

    # substrate tie row on VSS
    rail = tie_row(parts, "ptap1", PTAP).metal.bottom
    canvas.tie("ptap1", EDGE // 2, PTAP_BOTTOM, width - EDGE // 2, PTAP_BOTTOM + PTAP)
    canvas.box(layers.pSD, 0, 0, width, PTAP + 2 * PTAP_BOTTOM)
    rail_box = (0, PTAP_BOTTOM + rail, width, PTAP_BOTTOM + PTAP - rail)
    canvas.box(layers.Metal1, *rail_box)

    # N-well and its tie row on VDD
    well_over = height - chosen.ntap_bottom - NTAP
    ntap_inset = tie_row(parts, "ntap1", NTAP).metal.bottom
    canvas.box(layers.NWell, 0, chosen.p_bottom - nm(NW_c), width, height)
    canvas.tie("ntap1", well_over, chosen.ntap_bottom, width - well_over, chosen.ntap_bottom + NTAP)
    vdd_box = (0, chosen.ntap_bottom + ntap_inset, width, chosen.ntap_bottom + NTAP - ntap_inset)
    canvas.box(layers.Metal1, *vdd_box)

    # devices
    implants = []
    for placed in chosen.placed.values():
        canvas.device(placed)
        box = placed.footprint.implant
        if box is not None:
            implants.append(db.Box(placed.x + box.left, placed.y + box.bottom, placed.x + box.right, placed.y + box.top))
    implant = db.Region(implants).bbox()
    canvas.box(layers.pSD, implant.left, implant.bottom, implant.right, implant.top)

    # nets
    draw_strips(canvas, chosen)
    labels = draw_controls(canvas, chosen)
    half = TRACK // 2
    for net, y in chosen.straps.items():
        x0, x1 = (0, width) if net in FULL_WIDTH else chosen.plate_span
        canvas.box(layers.Metal2, x0, y - half, x1, y + half)
        labels[net] = ((x0 + x1) // 2, y)

    # ports
    for net, (x, y) in labels.items():
        if net in chosen.straps:
            canvas.label(net, "Metal2", x, y, 2 * TRACK, half)
        else:
            canvas.label(net, "Metal2", x, y, half, CONTROL_LABEL)
    for net, (x0, y0, x1, y1) in (("VSS", rail_box), ("VDD", vdd_box)):
        canvas.label(net, "Metal1", (x0 + x1) // 2, (y0 + y1) // 2, 2 * TRACK, (y1 - y0) // 2)
    return layout


def write(record, out_dir):
    """One GDS a bottom-plate switch cell of the record; returns the paths written."""
    cells = circuit.bottom_cells(record)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells:
        layout = bottom_switch(cell)
        path = out_dir / f"{circuit.cell_name(cell)}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths
