from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import vcm_network as circuit
from . import geometry, layers
from .geometry import Canvas, Cells, nm, ring_size, snap
from .rules import Mim_c, TM1_a

TOP = "vcm_network"
TIE = 1000  # substrate ring pieces
RING_SPACE = 1000  # ring to the plate, the resistor's implants and the VCM stack
STACK_SPACE = 1000  # the VCM stack's Metal5 to the plate
TIE_STACK_PITCH = 10000  # stacks from the plate down to the ring
LINE = 300  # Metal2 of VREF and VCM
TIE_CLEAR = 500  # the port lines stop short of the ring
LABEL_HALF = 200
PLATE_OVER = nm(Mim_c)  # Metal5 and TopMetal1 past the MIM


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Head:
    """Metal1 of a segment's contact head, in the segment's own coordinates."""
    left: int
    right: int
    bottom: int
    top: int

    @property
    def middle(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)


def segment_cell(cells, divider):
    cell = cells.cell("rhigh", w=f"{divider.width_um:g}u", l=f"{divider.length_um:g}u")
    layout = cells.layout
    body = geometry.bbox(cell, layout, (128, 0))  # PolyRes
    if body.left != 0 or body.bottom != 0 or body.width() != nm(divider.width_um) \
            or body.height() != nm(divider.length_um):
        raise LayoutError(f"the rhigh PCell drew its body at {body}, not at (0,0;{nm(divider.width_um)},"
                          f"{nm(divider.length_um)})")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers.Metal1))).merged()
    boxes = sorted((box.bbox() for box in metal.each()), key=lambda box: box.bottom)
    if len(boxes) != 2 or boxes[0].top > 0 or boxes[1].bottom < body.top:
        raise LayoutError("the rhigh PCell's Metal1 is not one head at each end")
    heads = [Head(box.left, box.right, box.bottom, box.top) for box in boxes]
    return cell, heads, geometry.bbox(cell, layout, layers.pSD)


def decap_cell(cells, decap):
    side = nm(decap.side_um)
    cell = cells.cell("cmim", w=f"{decap.side_um:g}u", l=f"{decap.side_um:g}u")
    mim = geometry.bbox(cell, cells.layout, layers.MIM)
    if mim.left != 0 or mim.bottom != 0 or mim.width() != side or mim.height() != side:
        raise LayoutError(f"the cmim PCell drew its MIM at {mim}, not at (0,0;{side},{side})")
    return cell


def vcm_network(network):
    return build(network)[0]


def build(network):
    """The layout, and the places of its segments and its ports. The segments stand side by side
    under the capacitor, joined at alternate ends by Metal1, and the plate on VSS lies between them
    and the top plate on VCM."""
    chain, decap = network.divider, network.decap
    layout, top = geometry.new_layout(TOP)
    cells = Cells(layout)
    canvas = Canvas(cells, top)
    segment, heads, implant = segment_cell(cells, chain)
    square = decap_cell(cells, decap)
    via = cells.cell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
    tie_stack = cells.cell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    vcm_stack = cells.cell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    stack_metal5 = geometry.bbox(vcm_stack, layout, layers.Metal5)
    stack_top = geometry.bbox(vcm_stack, layout, layers.TopMetal1)

    # PLAN
    side, span = nm(decap.side_um), nm(decap.span_um)
    pitch, length = nm(chain.pitch_um), nm(chain.length_um)
    gap = nm(circuit.MIM_GAP_UM)
    below = max(PLATE_OVER, -implant.bottom - snap((span - length) / 2))
    mim_x = TIE + RING_SPACE + PLATE_OVER
    mim_y = TIE + RING_SPACE + below
    plate = db.Box(mim_x - PLATE_OVER, mim_y - PLATE_OVER, mim_x + span + PLATE_OVER, mim_y + span + PLATE_OVER)
    row = (chain.count - 1) * pitch + nm(chain.width_um)
    if row > span or length > span:
        raise LayoutError(f"{chain.count} segments of {chain.length_um:g} um do not fit under the capacitor")
    first_x = mim_x + snap((span - row) / 2)
    body_y = mim_y + snap((span - length) / 2)
    xs = [first_x + index * pitch for index in range(chain.count)]
    half = chain.half
    vcm_x = (xs[half - 1] + heads[1].left + xs[half] + heads[1].right) // 2
    stack_y = plate.top + STACK_SPACE - stack_metal5.bottom
    width = ring_size(plate.right + RING_SPACE + TIE, TIE)
    height = ring_size(stack_y + stack_top.top + RING_SPACE + TIE, TIE)

    # SUBSTRATE RING
    canvas.tie("ptap1", 0, 0, width, TIE)
    canvas.tie("ptap1", 0, height - TIE, width, height)
    canvas.tie("ptap1", 0, 0, TIE, height)
    canvas.tie("ptap1", width - TIE, 0, width, height)

    # DIVIDER
    for x in xs:
        canvas.put(segment, x, body_y)
    for index in range(chain.count - 1):
        head = heads[1] if index % 2 == 0 else heads[0]
        canvas.box(layers.Metal1, xs[index] + head.left, body_y + head.bottom, xs[index + 1] + head.right,
                   body_y + head.top)

    # VREF from the first segment's free end, VSS from the last one's down to the ring
    x, y = heads[0].middle
    canvas.put(via, xs[0] + x, body_y + y)
    port_y = {"VREF": TIE + TIE_CLEAR + LABEL_HALF, "VCM": height - TIE - TIE_CLEAR - LABEL_HALF}
    canvas.box(layers.Metal2, xs[0] + x - LINE // 2, port_y["VREF"] - LABEL_HALF, xs[0] + x + LINE // 2, body_y + y)
    canvas.box(layers.Metal1, xs[-1] + heads[0].left, TIE // 2, xs[-1] + heads[0].right, body_y + heads[0].top)

    # VCM from the middle joint up to the top plate
    y = body_y + heads[1].middle[1]
    canvas.put(via, vcm_x, y)
    canvas.box(layers.Metal2, vcm_x - LINE // 2, y, vcm_x + LINE // 2, port_y["VCM"] + LABEL_HALF)
    canvas.put(vcm_stack, vcm_x, stack_y)

    # DECOUPLING
    # The TopMetal1 sheet covers every MIM and its plate's margin, so no MIM edge crosses it.
    for row_index in range(decap.squares):
        for column in range(decap.squares):
            canvas.put(square, mim_x + column * (side + gap), mim_y + row_index * (side + gap))
    canvas.box(layers.TopMetal1, plate.left, plate.bottom, plate.right, plate.top)
    tab = max(nm(TM1_a), stack_top.width()) // 2
    canvas.box(layers.TopMetal1, vcm_x - tab, plate.top - tab, vcm_x + tab, stack_y + stack_top.top)

    # the plate on VSS, spread over both sides of the ring and tied down to it
    canvas.box(layers.Metal5, 0, plate.bottom, width, plate.top)
    count = max(2, (plate.height() - TIE) // TIE_STACK_PITCH + 1)
    for index in range(count):
        y = plate.bottom + TIE // 2 + (plate.height() - TIE) * index // (count - 1)
        canvas.put(tie_stack, TIE // 2, y)
        canvas.put(tie_stack, width - TIE // 2, y)

    # PORTS
    # Both lines stop short of the ring. Each tie piece carries a sub! text that Magic moves to the
    # topmost metal under it, which would give a port over it the substrate's name.
    x = xs[0] + heads[0].middle[0]
    canvas.label("VREF", "Metal2", x, port_y["VREF"], LINE // 2, LABEL_HALF)
    canvas.label("VCM", "Metal2", vcm_x, port_y["VCM"], LINE // 2, LABEL_HALF)
    inset = geometry.tie_inset(cells, "ptap1", TIE)[0]
    canvas.label("VSS", "Metal1", TIE // 2, height // 2, TIE // 2 - inset, 5 * LABEL_HALF)
    places = {"segments": [(x, body_y) for x in xs], "width": width, "height": height, "vcm_x": vcm_x,
              "stack_y": stack_y, "plate": plate}
    return layout, places


def write(record, out_dir):
    """vcm_network.gds under out_dir from the record's vcm entry; returns its path in a list."""
    network, _ = circuit.network(record)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{TOP}.gds"
    vcm_network(network).write(str(path))
    return [path]
