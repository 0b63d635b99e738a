import copy
from collections import Counter
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from layout_trace import conductors
from pilar import sizing
from pilar.layout import kit, layers, rules
from pilar.layout import top_switch as drawing
from pilar.netlist.switches import ROLE_TYPES, TOP_NETS, TOP_PORTS, SwitchRecordError
from pilar.rules import guard_ring

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/sizing_record.json"
TOP = drawing.TOP
TEXT_LAYERS = {"Metal1": layers.Metal1_text, "Metal2": layers.Metal2_text, "Metal3": layers.Metal3_text}
TRACE = (layers.GatPoly, layers.Cont, layers.Metal1, layers.Via1, layers.Metal2, layers.Via2, layers.Metal3,
         layers.Via3, layers.Metal4, layers.Via4, layers.Metal5, layers.TopVia1, layers.TopMetal1)


def entry():
    return copy.deepcopy(sizing.load(RECORD)["top_switch"])


def resized(**fingers):
    found = entry()
    for role, count in fingers.items():
        found["sizes"][role]["fingers"] = count
    return found


def read(path):
    kit.library()
    layout = db.Layout()
    layout.read(str(path))
    return layout


def drawn(found, folder, name="top_switch.gds"):
    path = Path(folder) / name
    drawing.top_switch(found).write(str(path))
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    paths = drawing.write(sizing.load(RECORD), tmp_path_factory.mktemp("gds"))
    assert [path.name for path in paths] == ["top_switch.gds"]
    return paths[0]


def pcells(layout, *kinds):
    found = []
    for instance in layout.cell(TOP).each_inst():
        if instance.is_pcell() and instance.pcell_declaration().name() in kinds:
            found.append((instance.pcell_declaration().name(), instance.pcell_parameters_by_name(), instance.bbox()))
    return found


def labels(layout):
    found = []
    for metal, text_layer in TEXT_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in layout.cell(TOP).shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text.trans.disp))
    return found


def trace(layout):
    """Nets through poly, contacts, every metal and via up to TopMetal1, but not through the MIM;
    probe(metal, x, y) in nm."""
    return conductors(layout, layout.cell(TOP), TRACE)


def points(found):
    """A point on metal of every port and internal net: each track of a net in every channel, both
    rails, the capacitor's plates."""
    _, chosen = drawing.build(found)
    out = {}
    for key, tracks in chosen.channels.items():
        for net, track in tracks.items():
            out.setdefault(net, []).append(("Metal2", min(track.xs), track.y))
    rail = chosen.ntap_bottom + drawing.NTAP // 2
    for well in chosen.wells.values():
        out.setdefault(well.net, []).append(("Metal1", (well.x0 + well.x1) // 2, rail))
    mim_x, mim_y = chosen.mim
    out["boot_top"].append(("TopMetal1", mim_x + chosen.side // 2, mim_y + chosen.side // 2))
    out["boot_bottom"].append(("Metal5", mim_x - round(rules.Mim_c * 500), mim_y + chosen.side // 2))
    out.setdefault("VSS", []).append(("Metal1", drawing.PTAP // 2, chosen.height // 2))
    return out


def net_ids(layout, found):
    probe = trace(layout)
    return {net: [probe(*point) for point in spots] for net, spots in points(found).items()}


def shorts(ids):
    """Pairs of named nets that the trace finds on one net, and nets that fall apart."""
    merged = {net: set(values) for net, values in ids.items()}
    broken = sorted(net for net, values in merged.items() if len(values) != 1 or None in values)
    joined = sorted((a, b) for a, b in combinations(sorted(merged), 2) if merged[a] & merged[b])
    return joined, broken


# THE CELL OF THE RECORD
def test_gds_is_written_with_its_own_top_cell(gds):
    layout = read(gds)
    assert [cell.name for cell in layout.top_cells()] == [TOP]


def test_every_device_is_drawn_once_with_the_record_fingers(gds):
    sizes = entry()["sizes"]
    expected = Counter()
    for role, size in sizes.items():
        width = round(size["finger_um"] * size["fingers"], 4)
        expected[(ROLE_TYPES[role], f"{width:g}u", f"{size['finger_um']:g}u", f"{size['length_um']:g}u",
                  str(size["fingers"]))] += 1
    found = Counter((kind, params["w"], params["ws"], params["l"], params["ng"])
                    for kind, params, _ in pcells(read(gds), "nmos", "pmos"))
    assert found == expected
    assert sum(found.values()) == len(sizes) == 13


def test_bootstrap_capacitor_is_one_cmim_of_the_record_side(gds):
    side = entry()["bootstrap_capacitor"]["side_um"]
    layout = read(gds)
    capacitors = pcells(layout, "cmim")
    assert len(capacitors) == 1
    _, params, _ = capacitors[0]
    assert params["w"] == params["l"] == f"{side:g}u"
    mim = db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(*layers.MIM))).bbox()
    assert mim.width() == mim.height() == round(side * 1000)


def test_every_port_is_labelled_once_on_metal(gds):
    layout = read(gds)
    found = labels(layout)
    assert sorted(text for text, _, _ in found) == sorted(TOP_PORTS)
    for text, metal, point in found:
        under = db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(*getattr(layers, metal))))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not under.interacting(probe).is_empty(), text
    assert {text: metal for text, metal, _ in found} == {"VX": "Metal2", "VCM": "Metal2", "PHI_B": "Metal2",
                                                           "VDD": "Metal1", "VSS": "Metal1"}


def test_no_two_nets_are_shorted_and_none_falls_apart(gds):
    ids = net_ids(read(gds), entry())
    assert set(ids) == set(TOP_PORTS) | set(TOP_NETS)
    assert shorts(ids) == ([], [])

    # the port labels sit on the nets that the plan gives them
    probe = trace(read(gds))
    for text, metal, point in labels(read(gds)):
        assert probe(metal, point.x, point.y) == ids[text][0], text


def test_a_planted_bar_between_two_tracks_is_found(gds, tmp_path):
    layout = read(gds)
    tracks = drawing.build(entry())[1].channels["lower"]
    x = min(tracks["VX"].xs)
    layout.cell(TOP).shapes(layout.layer(*layers.Metal2)).insert(
        db.Box(x - 100, tracks["VCM"].y, x + 100, tracks["VX"].y))
    joined, broken = shorts(net_ids(layout, entry()))
    assert joined == [("VCM", "VX")] and broken == []


def test_ports_vx_vcm_and_phi_b_can_be_reached_from_above(gds):
    # no Via2 or metal above Metal2 over the port labels, so the top can land a via on them
    layout = read(gds)
    top = layout.cell(TOP)
    above = db.Region()
    for layer in (layers.Via2, layers.Metal3, layers.Via3, layers.Metal4, layers.Metal5, layers.TopMetal1):
        above += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    for text, metal, point in labels(layout):
        if metal == "Metal2":
            spot = db.Region(db.Box(point.x - 300, point.y - 100, point.x + 300, point.y + 100))
            assert above.interacting(spot).is_empty(), text


def test_substrate_ring_is_closed_around_every_device(gds):
    result = guard_ring.check(gds, TOP)
    assert result.ok, result.findings
    ties = pcells(read(gds), "ptap1", "ntap1")
    assert Counter(kind for kind, _, _ in ties) == {"ptap1": 4, "ntap1": 2}
    for kind, params, _ in ties:
        if kind == "ntap1":
            assert min(float(params["w"][:-1]), float(params["l"][:-1])) >= rules.NBL_a


def test_boot_top_well_is_apart_from_the_vdd_well(gds):
    layout = read(gds)
    top = layout.cell(TOP)
    wells = list(db.Region(top.begin_shapes_rec(layout.layer(*layers.NWell))).merged().each())
    assert len(wells) == 2
    left, right = sorted((well.bbox() for well in wells), key=lambda box: box.left)
    assert right.left - left.right >= round(1000 * max(rules.NBL_c, rules.NW_b1))

    # every PMOS lies in one well, and the boot_top well holds mboot_gate_p and mboot_charge_p
    homes = [[well.left <= box.left and box.right <= well.right for well in (left, right)]
             for _, _, box in pcells(layout, "pmos")]
    assert all(sum(flags) == 1 for flags in homes)
    assert sum(flags[1] for flags in homes) == 2


# OTHER SIZES
@pytest.mark.parametrize("fingers", [
    {"boot_charge_p": 4, "boot_charge_n": 4},
    {"top": 3, "boot_gate_p": 2},
    {"boot_input_n": 2, "boot_lift_n": 3, "boot_hold_p": 2},
])
def test_other_finger_counts_are_drawn_exactly_and_stay_apart(tmp_path, fingers):
    found = resized(**fingers)
    path = drawn(found, tmp_path)
    layout = read(path)
    drawn_counts = Counter((kind, params["ng"]) for kind, params, _ in pcells(layout, "nmos", "pmos"))
    assert drawn_counts == Counter((ROLE_TYPES[role], str(size["fingers"])) for role, size in found["sizes"].items())
    assert shorts(net_ids(layout, found)) == ([], [])


@pytest.mark.parametrize("side", [6.5, 8.195])
def test_a_larger_capacitor_is_drawn_at_its_side_on_the_grid(tmp_path, side):
    found = entry()
    found["bootstrap_capacitor"]["side_um"] = side
    layout = read(drawn(found, tmp_path))
    assert [params["w"] for _, params, _ in pcells(layout, "cmim")] == [f"{side:g}u"]
    assert shorts(net_ids(layout, found)) == ([], [])
    top = layout.cell(TOP)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), layout.get_info(index)


# REFUSALS
def test_a_second_instance_is_refused():
    found = entry()
    found["sizes"]["boot_lift_p"]["instances"] = 2
    with pytest.raises(drawing.LayoutError, match="boot_lift_p has 2 instances"):
        drawing.top_switch(found)


def test_a_capacitor_off_the_grid_is_refused():
    found = entry()
    found["bootstrap_capacitor"]["side_um"] = 5.4321
    with pytest.raises(drawing.LayoutError, match="off the 5 nm grid"):
        drawing.top_switch(found)


def test_a_capacitor_taller_than_the_rows_is_refused():
    found = entry()
    found["bootstrap_capacitor"]["side_um"] = 20.0
    with pytest.raises(drawing.LayoutError, match="does not fit"):
        drawing.top_switch(found)


def test_a_missing_or_garbled_size_fails(tmp_path):
    found = entry()
    del found["sizes"]["boot_cascode_n"]
    with pytest.raises(SwitchRecordError, match="boot_cascode_n"):
        drawing.top_switch(found)
    found = entry()
    found["sizes"]["boot_hold_n"]["fingers"] = 1.5
    with pytest.raises(SwitchRecordError, match="fingers"):
        drawing.top_switch(found)
    with pytest.raises(SwitchRecordError, match="no top_switch"):
        drawing.write({"format": 1}, tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


# MAGIC'S READING OF VIAS
# Magic reads Via1 cuts at the least spacing as one contact array, which joined gate and sample in
# a first layout while KLayout's trace kept them apart. Cuts of different nets keep 0.3 um.
VIA_GAP = 300


def via_gap(layout):
    """The least edge-to-edge gap, in x or y, between Via1 cuts on different nets."""
    probe = trace(layout)
    cuts = [polygon.bbox() for polygon in
            db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(*layers.Via1))).each()]
    nets = [probe("Metal2", box.center().x, box.center().y) for box in cuts]
    gaps = []
    for (a, net_a), (b, net_b) in combinations(zip(cuts, nets), 2):
        if net_a != net_b or net_a is None:
            dx = max(b.left - a.right, a.left - b.right, 0)
            dy = max(b.bottom - a.top, a.bottom - b.top, 0)
            gaps.append(max(dx, dy))
    return min(gaps)


def test_via1_cuts_of_different_nets_keep_apart(gds):
    assert via_gap(read(gds)) >= VIA_GAP


def test_a_cut_planted_at_the_least_spacing_is_found(gds):
    layout = read(gds)
    cut = next(db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(*layers.Via1))).each()).bbox()
    space = round(1000 * rules.V1_b)
    layout.cell(TOP).shapes(layout.layer(*layers.Via1)).insert(
        db.Box(cut.left - space - cut.width(), cut.bottom, cut.left - space, cut.top))
    assert via_gap(layout) < VIA_GAP
