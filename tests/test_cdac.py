import copy
import json
import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pilar import cdac, netlist, sizing
from pilar.layout import cdac as drawing
from pilar.layout import geometry, kit, layers, rules
from pilar.netlist import cdac as schematic
from pilar.sizing.worst import SizingError

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "sizing_record.json"
BITS = 8
SIDE = 1.925


def record():
    return sizing.load(RECORD)


def cells_of(placed, net):
    return [(row, column) for row, column, name in placed.cells() if name == net]


def with_cells(placed, changes):
    """A copy of placed with the nets of some cells replaced."""
    grid = [list(line) for line in placed.grid]
    for (row, column), net in changes.items():
        grid[row][column] = net
    return cdac.Placement(tuple(tuple(line) for line in grid))


def swapped(placed, first, second):
    return with_cells(placed, {first: placed.at(*second), second: placed.at(*first)})


def mirror(placed, cell):
    return placed.size - 1 - cell[0], placed.size - 1 - cell[1]


def centroid_offset(placed, net):
    cells = cells_of(placed, net)
    centre = (placed.size - 1) / 2
    row = sum(r for r, _ in cells) / len(cells) - centre
    column = sum(c for _, c in cells) / len(cells) - centre
    return math.hypot(row, column)


def msb_swap(placed, offset, from_top=False):
    """A bit-7 unit and a unit of a lower bit placed offset (rows, columns) from it."""
    candidates = cells_of(placed, "B7")
    for row, column in reversed(candidates) if from_top else candidates:
        target = (row + offset[0], column + offset[1])
        if all(1 <= index < placed.size - 1 for index in target) and placed.at(*target) != "B7":
            return (row, column), target
    raise AssertionError(f"no bit-7 unit with another bit at {offset}")


def named(faults, prefix):
    return [fault for fault in faults if fault.startswith(prefix)]


# PLACEMENT
def test_placement_passes_its_own_check():
    assert cdac.check(cdac.placement(BITS), BITS) == []


def test_every_unit_is_placed_once():
    placed = cdac.placement(BITS)
    counts = Counter(net for _, _, net in placed.cells())
    assert placed.size == 18
    assert {net: counts[net] for net in cdac.nets(BITS)} == \
        {"B7": 128, "B6": 64, "B5": 32, "B4": 16, "B3": 8, "B2": 4, "B1": 2, "B0": 1, "BT": 1}
    assert counts["D"] == 18 * 18 - 256


def test_outer_ring_is_all_dummies():
    placed = cdac.placement(BITS)
    last = placed.size - 1
    for row, column, net in placed.cells():
        edge = row in (0, last) or column in (0, last)
        assert (net == "D") == edge, (row, column, net)


def test_smallest_units_sit_in_the_centre():
    placed = cdac.placement(BITS)
    centre = {(row, column): placed.at(row, column) for row in (8, 9) for column in (8, 9)}
    assert sorted(centre.values()) == ["B0", "B1", "B1", "BT"]
    assert centre[(8, 8)] == centre[(9, 9)] == "B1"


def test_four_bit_placement_matches_its_map():
    text = (CASES / "cdac_placement_4bit.txt").read_text()
    assert cdac.read_map(text, 4) == cdac.placement(4)
    assert cdac.check(cdac.placement(4), 4) == []


@pytest.mark.parametrize("bits", [3, 7])
def test_odd_or_small_resolution_is_refused(bits):
    with pytest.raises(cdac.PlacementError):
        cdac.side(bits)
    with pytest.raises(cdac.PlacementError):
        cdac.placement(bits)


def test_ports_and_units():
    assert cdac.ports(BITS) == ("VX", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BT", "VSS")
    assert cdac.REPLICA_PORTS == ("VXR", "BOT", "VSS")
    assert sum(cdac.units(BITS).values()) == 2 ** BITS


# MIRROR AND CENTROID
def test_bit_2_unit_swapped_with_a_neighbour_fails():
    placed = cdac.placement(BITS)
    pairs = [(cell, (cell[0] + dr, cell[1] + dc)) for cell in cells_of(placed, "B2")
             for dr, dc in ((0, 1), (0, -1), (1, 0), (-1, 0))]
    first, second = next((a, b) for a, b in pairs if placed.at(*b) == "B7")
    faults = cdac.check(swapped(placed, first, second), BITS)
    assert named(faults, "B2's centroid")
    assert named(faults, "B2 at row")


def test_msb_unit_off_its_mirror_fails_with_its_centroid_inside():
    placed = cdac.placement(BITS)
    first, second = msb_swap(placed, (9, 0))
    moved = swapped(placed, first, second)
    assert centroid_offset(moved, "B7") < cdac.CENTROID_LIMIT
    faults = cdac.check(moved, BITS)
    assert not named(faults, "B7's centroid")
    assert named(faults, "B7 at row")


# Moving a bit-7 unit leaves two lone units of bit 7: the moved one and the mirror of its old
# cell. Either can be the lower.
@pytest.mark.parametrize("from_top", [False, True])
def test_mirror_fault_names_the_lowest_lone_unit(from_top):
    placed = cdac.placement(BITS)
    first, second = msb_swap(placed, (-9, 0) if from_top else (9, 0), from_top)
    lone = mirror(placed, first) if from_top else second
    assert lone == min(second, mirror(placed, first))
    faults = cdac.check(swapped(placed, first, second), BITS)
    assert f"B7 at row {lone[0]}, column {lone[1]} has no unit at its mirror position" in faults


# A bit-7 unit moved by (9, 9) shifts the centroid by 0.0994 pitches and one moved by (8, 10) by
# 0.10005. Whole cells reach no closer to the 0.1 limit on either side.
@pytest.mark.parametrize("offset, fails", [((9, 9), False), ((8, 10), True), ((10, 8), True)])
def test_centroid_limit(offset, fails):
    placed = cdac.placement(BITS)
    moved = swapped(placed, *msb_swap(placed, offset))
    shift = centroid_offset(moved, "B7")
    assert (shift > cdac.CENTROID_LIMIT) == fails
    assert abs(shift - cdac.CENTROID_LIMIT) < 0.001
    assert bool(named(cdac.check(moved, BITS), "B7's centroid")) == fails


# FAULTS
def test_open_dummy_ring_fails():
    placed = cdac.placement(BITS)
    faults = cdac.check(with_cells(placed, {(0, 5): "B7"}), BITS)
    assert faults == ["the dummy ring is open at row 0, column 5 (B7)"]


def test_dummy_inside_fails():
    placed = cdac.placement(BITS)
    cell = cells_of(placed, "B7")[0]
    faults = cdac.check(with_cells(placed, {cell: "D"}), BITS)
    assert f"a dummy at row {cell[0]}, column {cell[1]} inside the array" in faults
    assert "B7 has 127 units, not 128" in faults


def test_doubled_and_missing_units_fail():
    placed = cdac.placement(BITS)
    (cell,) = cells_of(placed, "BT")
    faults = cdac.check(with_cells(placed, {cell: "B0"}), BITS)
    assert "B0 has 2 units, not 1" in faults
    assert "BT has 0 units, not 1" in faults


def test_unknown_net_fails():
    placed = cdac.placement(BITS)
    (cell,) = cells_of(placed, "B0")
    faults = cdac.check(with_cells(placed, {cell: "B8"}), BITS)
    assert f"unknown net 'B8' at row {cell[0]}, column {cell[1]}" in faults


def test_wrong_grid_size_fails():
    assert cdac.check(cdac.placement(6), BITS) == ["the grid is not 18 x 18"]
    placed = cdac.placement(BITS)
    ragged = cdac.Placement(placed.grid[:-1] + (placed.grid[-1][:-1],))
    assert cdac.check(ragged, BITS) == ["the grid is not 18 x 18"]


# MAP VIEW
def test_map_round_trip(tmp_path):
    placed = cdac.placement(BITS)
    assert cdac.read_map(cdac.map_text(placed, "test"), BITS) == placed
    path = cdac.write_map(placed, tmp_path / "views" / "cdac_placement.txt", "test")
    assert cdac.read_map(path.read_text(), BITS) == placed


def test_garbled_map_is_refused():
    text = (CASES / "garbled_cdac_placement.txt").read_text()
    with pytest.raises(cdac.PlacementError, match="line 5: unknown label 'l'"):
        cdac.read_map(text, 4)


def test_label_outside_the_resolution_is_refused():
    text = cdac.map_text(cdac.placement(BITS), "test")
    with pytest.raises(cdac.PlacementError, match="'7'"):
        cdac.read_map(text, 6)


@pytest.mark.parametrize("text", ["", cdac.MAP_HEADER + "\n\n"])
def test_empty_map_is_refused(text):
    with pytest.raises(cdac.PlacementError):
        cdac.read_map(text, BITS)


# NETLISTS
def cards(module):
    text = netlist.spice(module)
    return text, re.findall(r"\n(x\w+)\n\+ ([^\n]+)\n\+ (\w+)\n\+ ([^\n]+)", text)


def subckt_ports(text, name):
    header = re.search(rf"\.SUBCKT {name}\s*\n\+\s*([^\n]+)", text)
    return header.group(1).split()


def test_cdac_netlist_has_one_instance_a_unit():
    text, found = cards(schematic.cdac(SIDE, BITS))
    assert subckt_ports(text, "cdac") == list(cdac.ports(BITS))
    assert len(found) == 256
    assert len({name for name, _, _, _ in found}) == 256
    assert sum(1 for line in text.splitlines() if line.startswith("x")) == 256
    for name, nodes, model, params in found:
        assert model == "cap_cmim", name
        assert nodes.split()[0] == "VX", name
        assert params.split() == [f"w='{SIDE}u'", f"l='{SIDE}u'", "m='1'"], name
    bottoms = Counter(nodes.split()[1] for _, nodes, _, _ in found)
    assert bottoms == Counter(cdac.units(BITS))


def test_replica_netlist_joins_every_bottom_plate():
    text, found = cards(schematic.replica(SIDE, BITS))
    assert subckt_ports(text, "cdac_replica") == ["VXR", "BOT", "VSS"]
    assert len(found) == 256
    assert {tuple(nodes.split()) for _, nodes, _, _ in found} == {("VXR", "BOT")}
    assert {model for _, _, model, _ in found} == {"cap_cmim"}
    assert all(f"w='{SIDE}u'" in params and "m='1'" in params for _, _, _, params in found)


def test_no_multiplier_in_the_netlists():
    for module in (schematic.cdac(SIDE, BITS), schematic.replica(SIDE, BITS)):
        multipliers = re.findall(r"\bm='?([^'\s]+)", netlist.spice(module))
        assert set(multipliers) == {"1"}


# LAYOUT
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    placed = cdac.placement(BITS)
    paths = drawing.write(placed, SIDE, BITS, tmp_path_factory.mktemp("cdac"))
    return dict(zip(("cdac", "cdac_replica"), paths))


def read(path):
    kit.library()
    layout = db.Layout()
    layout.read(str(path))
    return layout


def top_of(path):
    """The layout and its top cell; keep the layout referenced, or the cell goes with it."""
    layout = read(path)
    (top,) = layout.top_cells()
    return layout, top


def units_drawn(top):
    return [instance for instance in top.each_inst()
            if instance.is_pcell() and instance.pcell_declaration().name() == "cmim"]


def labels(layout, top):
    """Port labels by name, each with its layer and whether its metal lies under it."""
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(info.layer, 0)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                out.setdefault(shape.text.string, []).append(((info.layer, info.datatype), not under.is_empty()))
    return out


@pytest.mark.parametrize("name", ["cdac", "cdac_replica"])
def test_gds_has_one_top_cell(gds, name):
    layout = read(gds[name])
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", ["cdac", "cdac_replica"])
def test_every_unit_and_dummy_is_a_cmim_of_the_unit_side(gds, name):
    _, top = top_of(gds[name])
    drawn = units_drawn(top)
    assert len(drawn) == 18 * 18
    for instance in drawn:
        params = instance.pcell_parameters_by_name()
        assert (params["w"], params["l"]) == (f"{SIDE}u", f"{SIDE}u")


def test_units_sit_on_a_square_grid_about_the_origin(gds):
    _, top = top_of(gds["cdac"])
    side = round(SIDE * 1000)
    xs = sorted({instance.trans.disp.x for instance in units_drawn(top)})
    ys = sorted({instance.trans.disp.y for instance in units_drawn(top)})
    assert xs == ys and len(xs) == 18
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert abs(xs[0] + xs[-1] + side) <= 5  # the MIM's own half is snapped to the grid


def test_cdac_ports_are_labelled_on_their_metal(gds):
    found = labels(*top_of(gds["cdac"]))
    expected = {"VX": layers.TopMetal2_text, "VSS": layers.Metal5_text}
    expected |= {net: layers.Metal2_text for net in cdac.nets(BITS)}
    assert {name: [layer for layer, _ in entries] for name, entries in found.items()} == \
        {name: [layer] for name, layer in expected.items()}
    assert all(over for entries in found.values() for _, over in entries)


def test_replica_ports_are_labelled_on_their_metal(gds):
    found = labels(*top_of(gds["cdac_replica"]))
    assert found == {"VXR": [((134, 25), True)], "BOT": [((10, 25), True)], "VSS": [((67, 25), True)]}


@pytest.mark.parametrize("name", ["cdac", "cdac_replica"])
def test_no_substrate_text_lies_under_the_top_plate_strap(gds, name):
    # Magic moves a text on a layer it does not know to the topmost metal under it, so a tie
    # PCell's sub! under the TopMetal2 strap would name the top plate after the substrate.
    layout, top = top_of(gds[name])
    strap = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.TopMetal2)))
    texts = []
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string == "sub!":
                text = shape.text.transformed(iterator.trans())
                texts.append(db.Point(text.x, text.y))
            iterator.next()
    assert texts  # the ring's pieces carry them
    assert not [point for point in texts if strap.interacting(db.Region(db.Box(point, point).enlarged(1))).count()]


def test_cdac_and_replica_have_the_same_outline(gds):
    tops = [top_of(path) for path in gds.values()]
    boxes = [top.bbox() for _, top in tops]
    assert boxes[0] == boxes[1] and not boxes[0].empty()


def test_lanes_follow_the_placement(gds):
    """Each net of a column has one Metal3 lane in its own slot, reaching up to its highest unit."""
    placed = cdac.placement(BITS)
    layout, top = top_of(gds["cdac"])
    array = drawing.Array(placed, SIDE, "probe", cdac.TOP, {net: net for net in cdac.nets(BITS)})
    grid, slots = array.grid, len(array.lane_nets)
    drawn = set()
    for shape in top.shapes(layout.find_layer(*layers.Metal3)).each():
        box = shape.bbox()
        x = box.center().x
        column = round(x / grid.pitch + (grid.size - 1) / 2)
        slot = round(((x - grid.centre(column)) * 2 / drawing.LANE_PITCH + slots - 1) / 2)
        row = min(index for index in range(grid.size) if grid.centre(index) > box.top)
        drawn.add((column, array.lane_nets[slot], row))
    expected = set()
    for column in range(1, placed.size - 1):
        for net in set(placed.at(row, column) for row in range(1, placed.size - 1)):
            rows = [row for row in range(1, placed.size - 1) if placed.at(row, column) == net]
            expected.add((column, net, max(rows)))
    assert drawn == expected


def wide_metal5_spaces(layout, top, space_nm):
    """Metal5 edge pairs closer than space_nm over a run of more than M5.e's, where one side is a
    line wider than M5.e's width (the rule's words: one line wider, and the parallel run longer)."""
    deck = kit.drc_rules()
    metal5 = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.Metal5))).merged()
    half = geometry.nm(deck["Mn_e_w"]) // 2
    wide = metal5.sized(-half).sized(half)
    pairs = metal5.space_check(space_nm, False, db.Metrics.Euclidian, None, geometry.nm(deck["Mn_e_cr"]) + 1)
    return [pair for pair in pairs.each()
            if any(not wide.interacting(db.Region(edge.bbox().enlarged(1))).is_empty()
                   for edge in (pair.first, pair.second))]


@pytest.mark.parametrize("name", ["cdac", "cdac_replica"])
def test_plates_keep_the_wide_metal_space(gds, name):
    layout, top = top_of(gds[name])
    space = geometry.nm(kit.drc_rules()["Mn_e"])
    assert not wide_metal5_spaces(layout, top, space)
    # Each of the 16 x 16 plates faces its neighbours 245 nm apart (M5.e and one grid step), and
    # the outer ones face the frame at M5.e.
    assert len(wide_metal5_spaces(layout, top, space + 10)) == 2 * 16 * 15 + 4 * 16


def test_plate_gap_one_step_under_m5e_is_refused(monkeypatch):
    monkeypatch.setattr(drawing, "PLATE_GAP", geometry.nm(rules.Mn_e) - geometry.GRID)
    with pytest.raises(drawing.LayoutError, match="under M5.e"):
        drawing.Array(cdac.placement(BITS), SIDE, "probe", cdac.TOP, {net: net for net in cdac.nets(BITS)})


@pytest.mark.parametrize("side_um", [rules.Mim_a - 0.005, 1.142, 1.927])
def test_unit_under_mim_a_or_off_grid_is_refused(tmp_path, side_um):
    with pytest.raises(drawing.LayoutError):
        drawing.write(cdac.placement(BITS), side_um, BITS, tmp_path)
    assert not list(tmp_path.iterdir())


# A side rounded to whole nm would be drawn as 1.925 um while the netlist keeps w='1.9251u'.
def test_unit_a_fraction_of_a_nm_off_grid_is_refused(tmp_path):
    with pytest.raises(drawing.LayoutError):
        drawing.write(cdac.placement(BITS), 1.9251, BITS, tmp_path)


def test_unit_at_mim_a_is_accepted():
    array = drawing.Array(cdac.placement(BITS), rules.Mim_a, "probe", cdac.TOP,
                          {net: net for net in cdac.nets(BITS)})
    assert array.unit.side == 1140
    assert array.grid.pitch % 10 == 0


# SIZING RECORD
def test_array_unit_from_the_record():
    assert sizing.array_unit(record(), "record") == (SIDE, BITS)


def edited(capacitor):
    out = copy.deepcopy(record())
    for key, value in capacitor.items():
        if value is None:
            del out["capacitor"][key]
        else:
            out["capacitor"][key] = value
    return out


@pytest.mark.parametrize("capacitor", [
    {"side_um": None},
    {"side_um": 0},
    {"side_um": -1.925},
    {"side_um": float("nan")},
    {"side_um": float("inf")},
    {"side_um": True},
    {"side_um": "1.925"},
    {"units": None},
    {"units": 255},
    {"units": 257},
    {"units": 1},
    {"units": 0},
    {"units": 256.0},
    {"units": True},
])
def test_bad_capacitor_entry_is_refused(capacitor):
    with pytest.raises(SizingError):
        sizing.array_unit(edited(capacitor), "record")


def test_missing_capacitor_is_refused():
    data = json.loads(RECORD.read_text())
    del data["capacitor"]
    with pytest.raises(SizingError, match="no capacitor"):
        sizing.array_unit(data, "record")
