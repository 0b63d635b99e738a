import copy
from collections import Counter
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from layout_trace import conductors
from pilar import sizing
from pilar.layout import bottom_switch as drawing
from pilar.layout import kit, layers, rules
from pilar.netlist.switches import BOTTOM_PORTS, SwitchRecordError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/sizing_record.json"
KINDS = {"vin_n": "nmos", "vin_p": "pmos", "ref_p": "pmos", "ref_n": "nmos"}
TEXT_LAYERS = {"Metal1": layers.Metal1_text, "Metal2": layers.Metal2_text, "Metal3": layers.Metal3_text}
TRACE = (layers.GatPoly, layers.Cont, layers.Metal1, layers.Via1, layers.Metal2, layers.Via2, layers.Metal3)
ABOVE = ("PLATE", "VIN", "VREF")


def record():
    return sizing.load(RECORD)


def cells():
    return record()["bottom_switch_cells"]


def read(path):
    kit.library()
    layout = db.Layout()
    layout.read(str(path))
    return layout


def pcells(layout, name, *kinds):
    found = []
    for instance in layout.cell(name).each_inst():
        if instance.is_pcell() and instance.pcell_declaration().name() in kinds:
            found.append((instance.pcell_declaration().name(), instance.pcell_parameters_by_name(), instance.bbox()))
    return found


def drawn(cell, folder):
    """The GDS of one cell of the record, written alone."""
    path = Path(folder) / f"{cell['name']}.gds"
    drawing.bottom_switch(cell).write(str(path))
    return path


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    paths = drawing.write(record(), tmp_path_factory.mktemp("gds"))
    return {path.stem: path for path in paths}


def labels(layout, name):
    """(text, metal, point) of every label in the top cell."""
    top = layout.cell(name)
    found = []
    for metal, text_layer in TEXT_LAYERS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text.trans.disp))
    return found


def trace(path, name):
    """Nets traced through poly, contacts, metals and vias; probe(metal, point) in nm."""
    layout = read(path)
    probe = conductors(layout, layout.cell(name), TRACE)
    return lambda metal, point: probe(metal, point.x, point.y)


def port_nets(path, name):
    probe = trace(path, name)
    return {text: probe(metal, point) for text, metal, point in labels(read(path), name)}


def assert_ports_apart(nets):
    assert sorted(nets) == sorted(BOTTOM_PORTS)
    assert all(net is not None for net in nets.values()), nets
    shorted = [(a, b) for a, b in combinations(BOTTOM_PORTS, 2) if nets[a] == nets[b]]
    assert not shorted, shorted


# CELLS OF THE RECORD
def test_one_gds_a_cell_with_its_own_top_cell(gds):
    assert sorted(gds) == sorted(cell["name"] for cell in cells())
    for name, path in gds.items():
        layout = read(path)
        assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("index", range(5))
def test_every_device_is_drawn_once_with_the_record_fingers(gds, index):
    cell = cells()[index]
    expected = Counter()
    for role, size in cell["sizes"].items():
        width = round(size["finger_um"] * size["fingers"], 4)
        expected[(KINDS[role], f"{width:g}u", f"{size['finger_um']:g}u", f"{size['length_um']:g}u",
                  str(size["fingers"]))] += 1
    found = Counter((kind, params["w"], params["ws"], params["l"], params["ng"])
                    for kind, params, _ in pcells(read(gds[cell["name"]]), cell["name"], "nmos", "pmos"))
    assert found == expected
    assert sum(found.values()) == 4


@pytest.mark.parametrize("index", range(5))
def test_every_port_is_labelled_once_on_metal(gds, index):
    name = cells()[index]["name"]
    layout = read(gds[name])
    found = labels(layout, name)
    assert sorted(text for text, _, _ in found) == sorted(BOTTOM_PORTS)
    for text, metal, point in found:
        under = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*getattr(layers, metal))))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not under.interacting(probe).is_empty(), text
    supplies = {text: metal for text, metal, _ in found if text in ("VDD", "VSS")}
    assert supplies == {"VDD": "Metal1", "VSS": "Metal1"}


@pytest.mark.parametrize("index", range(5))
def test_no_two_ports_are_shorted(gds, index):
    name = cells()[index]["name"]
    assert_ports_apart(port_nets(gds[name], name))


@pytest.mark.parametrize("index", range(5))
def test_tie_rows_are_kit_pcells_on_their_supplies(gds, index):
    name = cells()[index]["name"]
    layout = read(gds[name])
    ties = pcells(layout, name, "ptap1", "ntap1")
    assert sorted(kind for kind, _, _ in ties) == ["ntap1", "ptap1"]
    probe = trace(gds[name], name)
    nets = port_nets(gds[name], name)
    for kind, params, box in ties:
        if kind == "ntap1":
            assert min(float(params["w"][:-1]), float(params["l"][:-1])) >= rules.NBL_a
        assert probe("Metal1", box.center()) == nets["VSS" if kind == "ptap1" else "VDD"], kind

    well = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*layers.NWell)))
    for kind, _, box in pcells(layout, name, "nmos", "pmos"):
        inside = (db.Region(box) - well).is_empty()
        assert inside if kind == "pmos" else not inside, kind


def test_cells_share_one_height_and_grow_in_width_with_the_fingers(gds):
    boxes = {}
    for name, path in gds.items():
        layout = read(path)
        boxes[name] = layout.cell(name).bbox()
    assert len({box.height() for box in boxes.values()}) == 1
    order = sorted(cells(), key=lambda cell: (cell["sizes"]["vin_n"]["fingers"], cell["sizes"]["ref_p"]["fingers"]))
    widths = [boxes[cell["name"]].width() for cell in order]
    assert widths == sorted(widths) and len(set(widths)) == len(widths)


@pytest.mark.parametrize("index", range(5))
def test_plate_and_supply_pins_lie_above_every_device_and_metal3_is_free(gds, index):
    name = cells()[index]["name"]
    layout = read(gds[name])
    top = layout.cell(name)
    highest = db.Region(top.begin_shapes_rec(layout.layer(*layers.GatPoly))).bbox().top
    activ = layout.layer(*layers.Activ)
    for instance in top.each_inst():
        if instance.is_pcell() and instance.pcell_declaration().name() in ("nmos", "pmos"):
            highest = max(highest, instance.cell.bbox_per_layer(activ).transformed(instance.trans).top)
    for text, metal, point in labels(layout, name):
        if text in ABOVE:
            assert metal == "Metal2" and point.y > highest, text
    for layer in (layers.Via2, layers.Metal3):
        index_ = layout.find_layer(*layer)
        assert index_ is None or db.Region(top.begin_shapes_rec(index_)).is_empty()


# OTHER SIZES
def resized(**fingers):
    cell = copy.deepcopy(cells()[0])
    for role, count in fingers.items():
        cell["sizes"][role]["fingers"] = count
    return cell


@pytest.mark.parametrize("fingers", [
    {"vin_n": 5, "vin_p": 2},
    {"vin_n": 2, "vin_p": 5},
    {"ref_n": 3, "ref_p": 1},
    {"ref_n": 1, "ref_p": 4},
    {"vin_n": 6, "vin_p": 6, "ref_n": 2, "ref_p": 2},
])
def test_unequal_finger_counts_are_drawn_exactly_and_stay_apart(tmp_path, fingers):
    cell = resized(**fingers)
    path = drawn(cell, tmp_path)
    found = {(kind, params["ng"]) for kind, params, _ in pcells(read(path), cell["name"], "nmos", "pmos")}
    expected = {(KINDS[role], str(size["fingers"])) for role, size in cell["sizes"].items()}
    assert found == expected
    assert_ports_apart(port_nets(path, cell["name"]))


def test_a_second_instance_is_refused():
    cell = copy.deepcopy(cells()[0])
    cell["sizes"]["vin_n"]["instances"] = 2
    with pytest.raises(drawing.LayoutError, match="instances"):
        drawing.bottom_switch(cell)


@pytest.mark.parametrize("roles", [("vin_n", "vin_p"), ("ref_p", "ref_n")])
def test_a_length_that_differs_across_a_column_is_refused(roles):
    cell = copy.deepcopy(cells()[0])
    cell["sizes"][roles[0]]["length_um"] = 0.26
    with pytest.raises(drawing.LayoutError, match="length"):
        drawing.bottom_switch(cell)


def test_a_missing_or_garbled_size_fails(tmp_path):
    cell = copy.deepcopy(cells()[0])
    del cell["sizes"]["ref_p"]
    with pytest.raises(SwitchRecordError, match="ref_p"):
        drawing.bottom_switch(cell)
    cell = copy.deepcopy(cells()[0])
    cell["sizes"]["vin_n"]["fingers"] = 1.5
    with pytest.raises(SwitchRecordError, match="fingers"):
        drawing.bottom_switch(cell)
    with pytest.raises(SwitchRecordError, match="bottom_switch_cells"):
        drawing.write({"format": "x"}, tmp_path / "gds")
    assert not (tmp_path / "gds").exists()
