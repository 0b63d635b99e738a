import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from pilar.layout import layers

SUPPLY = "VSS"


@dataclass
class Result:
    findings: list[str] = field(default_factory=list)
    ok: bool = False

    @property
    def reason(self):
        kinds = []
        for finding in self.findings:
            kind = finding.split(":", 1)[0]
            if kind not in kinds:
                kinds.append(kind)
        return ", ".join(kinds)


def _at(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


class _Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def _index(self, layer):
        return self.layout.find_layer(*layer)

    def _collect(self, kind, layer_list):
        collected = kind()
        for layer in layer_list:
            index = self._index(layer)
            if index is not None:
                collected += kind(self.cell.begin_shapes_rec(index))
        return collected

    def region(self, *layer_list):
        return self._collect(db.Region, layer_list)

    def texts(self, *layer_list):
        return self._collect(db.Texts, layer_list)


def _open(gds_path, cell_name, findings):
    if not os.path.isfile(gds_path):
        findings.append(f"no input: {gds_path} not found")
        return None

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        findings.append(f"unreadable: {gds_path}: {error}")
        return None

    cell = layout.cell(cell_name)
    if cell is None:
        findings.append(f"no cell: {cell_name} not in {gds_path}")
        return None
    return _Flat(layout, cell)


def _ring_net_labels(flat, ties, contacts, ring):
    l2n = db.LayoutToNetlist(flat.cell.name, flat.layout.dbu)
    metal1 = flat.region(layers.Metal1)
    via1 = flat.region(layers.Via1)
    metal2 = flat.region(layers.Metal2)
    labels1 = flat.texts(layers.Metal1_pin, layers.Metal1_text)
    labels2 = flat.texts(layers.Metal2_pin, layers.Metal2_text)
    for region, name in ((ties, "ties"), (contacts, "cont"), (metal1, "metal1"), (via1, "via1"),
                         (metal2, "metal2"), (labels1, "labels1"), (labels2, "labels2")):
        l2n.register(region, name)

    # conductors
    for region in (ties, contacts, metal1, via1, metal2):
        l2n.connect(region)

    # stack
    l2n.connect(ties, contacts)
    l2n.connect(contacts, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels1)
    l2n.connect(metal2, labels2)
    l2n.extract_netlist()

    # net name is the sorted, comma-joined set of its labels
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            if not l2n.shapes_of_net(net, ties, True).interacting(ring).is_empty():
                return set(net.name.split(",")) if net.name else set()
    return set()


def _check(gds_path, cell_name):
    findings = []
    flat = _open(gds_path, cell_name, findings)
    if flat is None:
        return Result(findings, False)
    dbu = flat.layout.dbu

    # substrate ties
    activ = flat.region(layers.Activ)
    contacts = flat.region(layers.Cont)
    landed = contacts.interacting(flat.region(layers.Metal1))
    ties = ((activ & flat.region(layers.pSD)) - flat.region(layers.NWell)).merged()
    ties = ties.interacting(landed)
    if ties.is_empty():
        findings.append(f"no ring: no contacted Activ AND pSD NOT NWell in {cell_name}")
        return Result(findings, False)

    # Strict form. The largest tie is the ring and must hold exactly one hole. Other ties are
    # allowed but count as active area, so they must lie in the hole like any device.
    pieces = sorted(ties.each(), key=lambda polygon: (-polygon.area(), polygon.bbox().left, polygon.bbox().bottom))
    ring = pieces[0]
    ring_region = db.Region(ring)
    holes = ring.holes()
    if holes != 1:
        kind = "open ring" if holes == 0 else "ring holes"
        findings.append(f"{kind}: largest tie at {_at(ring.bbox(), dbu)} has {holes} holes, needs exactly 1")

    # devices in the hole
    if holes == 1:
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        gates = (flat.region(layers.GatPoly) & activ).not_inside(hole)
        for gate in gates.each():
            findings.append(f"outside ring: gate at {_at(gate.bbox(), dbu)}")
        for piece in (activ - ring_region).not_inside(hole).not_interacting(gates).each():
            findings.append(f"outside ring: Activ at {_at(piece.bbox(), dbu)}")

    # supply net
    labels = _ring_net_labels(flat, ties, landed, ring_region)
    found = ", ".join(sorted(labels)) if labels else "no label"
    if SUPPLY not in labels:
        findings.append(f"not on {SUPPLY}: ring net carries {found}")
    elif labels != {SUPPLY}:
        findings.append(f"shorted: ring net carries {found}")

    return Result(findings, not findings)


def check(gds_path, cell="comparator"):
    try:
        return _check(gds_path, cell)
    except Exception as error:
        return Result([f"error: {type(error).__name__}: {error}"], False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring", description="Substrate-tie guard ring of a cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="comparator")
    args = parser.parse_args(argv)

    result = check(args.gds, args.cell)
    for finding in result.findings:
        print(finding)
    if result.ok:
        print("guard_ring: PASS")
        return 0
    print(f"guard_ring: FAIL ({result.reason or 'no result'})")
    return 1


if __name__ == "__main__":
    sys.exit(main())
