import dataclasses
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout_trace import conductors
from pilar import comparator as circuit
from pilar import sizing
from pilar.layout import comparator as drawing
from pilar.layout import kit, layers, rules
from pilar.rules import guard_ring

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/sizing_record.json"

# Both ends of the four input rows and of the two latch rows.
DUMMIES = 12
TEXT_LAYERS = (layers.Metal1_text, layers.Metal2_text, layers.Metal3_text)


def sizes():
    return sizing.comparator_sizes(sizing.load(RECORD), str(RECORD))


def read(path):
    kit.library()
    layout = db.Layout()
    layout.read(str(path))
    return layout


def pcells(layout, *names):
    top = layout.cell(drawing.TOP)
    out = []
    for instance in top.each_inst():
        if instance.is_pcell() and instance.pcell_declaration().name() in names:
            out.append((instance.pcell_declaration().name(), instance.pcell_parameters_by_name(), instance.bbox()))
    return out


def transistors(layout):
    return pcells(layout, "nmos", "pmos")


def is_input(params, size):
    return params["l"] == f"{size.length_um:g}u" and params["w"] == f"{size.width_um:g}u" \
        and params["ng"] == str(size.fingers)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return drawing.write(sizes(), tmp_path_factory.mktemp("gds") / "comparator.gds")


def test_gds_is_written_with_its_top_cell(gds):
    assert gds.is_file() and gds.stat().st_size > 0
    layout = read(gds)
    assert layout.cell(drawing.TOP) is not None
    assert [cell.name for cell in layout.top_cells()] == [drawing.TOP]


def test_every_port_is_labelled_once_over_its_metal(gds):
    layout = read(gds)
    top = layout.cell(drawing.TOP)
    found = {}
    for text_layer in TEXT_LAYERS:
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(text_layer[0], 0)))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            found.setdefault(shape.text.string, []).append(not under.is_empty())
    assert sorted(found) == sorted(circuit.PORTS)
    for port in circuit.PORTS:
        assert found[port] == [True], port


def test_every_device_is_drawn_once_plus_the_dummies(gds):
    expected = Counter((d.size.type, f"{d.size.width_um:g}u", f"{d.size.length_um:g}u", str(d.size.fingers))
                       for d in circuit.devices(sizes()))
    drawn = Counter((name, params["w"], params["l"], params["ng"]) for name, params, _ in transistors(read(gds)))
    assert sum(drawn.values()) == sum(expected.values()) + DUMMIES
    assert not expected - drawn
    extra = drawn - expected
    assert sum(extra.values()) == DUMMIES
    assert all(ng == "1" for _, _, _, ng in extra)
    assert {kind for kind, _, _, _ in extra} == {"nmos", "pmos"}


def test_input_pair_is_symmetric_about_the_axis(gds):
    size = sizes()["input"]
    boxes = [box for _, params, box in transistors(read(gds)) if is_input(params, size)]
    xs = sorted(box.center().x for box in boxes)
    assert len(xs) == 2 * size.instances
    assert xs == sorted(-x for x in xs)
    assert len({box.center().y for box in boxes}) == size.instances


def test_input_pair_has_a_common_centroid():
    rows = drawing.plan(sizes()).pair.rows
    centres = {}
    for left, right in rows:
        assert left.device.g != right.device.g
        assert (left.centre, left.y) == (-right.centre, right.y)
        for placed in (left, right):
            centres.setdefault(placed.device.g, []).append((placed.centre, placed.y))
    assert sorted(centres) == ["INN", "INP"]
    sums = {net: tuple(sum(axis) for axis in zip(*points)) for net, points in centres.items()}
    assert sums["INP"] == sums["INN"]
    assert sums["INP"][0] == 0


def test_an_odd_instance_count_is_refused():
    table = dict(sizes())
    table["input"] = dataclasses.replace(table["input"], instances=3)
    with pytest.raises(ValueError, match="even number"):
        drawing.plan(table)


def test_tie_rings_are_kit_pcells_and_pass_the_guard_ring_rule(gds):
    layout = read(gds)
    ties = pcells(layout, "ptap1", "ntap1")
    assert sorted(name for name, _, _ in ties) == ["ntap1"] * 4 + ["ptap1"] * 4
    for name, params, _ in ties:
        if name == "ntap1":
            assert min(float(params["w"][:-1]), float(params["l"][:-1])) >= rules.NBL_a
    result = guard_ring.check(gds)
    assert result.ok, result.findings


def test_contacts_and_vias_come_from_pcells(gds):
    layout = read(gds)
    top = layout.cell(drawing.TOP)
    for layer in (layers.Cont, layers.Via1, layers.Via2):
        index = layout.find_layer(*layer)
        assert index is not None, layer
        assert top.shapes(index).is_empty(), layer
        assert not db.Region(top.begin_shapes_rec(index)).is_empty(), layer
    assert pcells(layout, "via_stack")


def test_devices_and_contacts_mirror_about_the_axis(gds):
    layout = read(gds)
    top = layout.cell(drawing.TOP)
    for layer in (layers.Activ, layers.GatPoly, layers.Cont, layers.NWell, layers.pSD):
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()
        mirrored = region.transformed(db.Trans(db.Trans.M90, 0, 0))
        assert (region ^ mirrored).is_empty(), layer


def test_a_narrower_input_device_is_drawn_narrower(tmp_path, monkeypatch):
    original = circuit.devices

    def halved(table):
        out = original(table)
        index = next(k for k, device in enumerate(out) if device.g == "INP")
        size = out[index].size
        out[index] = dataclasses.replace(out[index], size=dataclasses.replace(size, finger_um=size.finger_um / 2))
        return out

    monkeypatch.setattr(circuit, "devices", halved)
    layout = read(drawing.write(sizes(), tmp_path / "comparator.gds"))
    size = sizes()["input"]
    narrow = dataclasses.replace(size, finger_um=size.finger_um / 2)
    drawn = transistors(layout)
    assert sum(1 for _, params, _ in drawn if is_input(params, narrow)) == 1
    assert sum(1 for _, params, _ in drawn if is_input(params, size)) == 2 * size.instances - 1


def port_nets(path):
    """The net under each port label, traced through poly, contacts, metals and vias."""
    layout = read(path)
    top = layout.cell(drawing.TOP)
    stack = (layers.GatPoly, layers.Cont, layers.Metal1, layers.Via1, layers.Metal2, layers.Via2, layers.Metal3)
    probe = conductors(layout, top, stack)
    nets = {}
    for text_layer, metal in ((layers.Metal1_text, "Metal1"), (layers.Metal2_text, "Metal2"),
                              (layers.Metal3_text, "Metal3")):
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if shape.is_text():
                position = shape.text.trans.disp
                nets[shape.text_string] = probe(metal, position.x, position.y)
    return nets


@pytest.mark.parametrize("fingers", [4, 6, 8, 12])
def test_inputs_stay_apart_at_every_even_finger_count(tmp_path, fingers):
    # At four fingers the lower and upper gate contacts once took the same drain column, so the
    # two inputs' climbs through the channel fell on one another and shorted INP to INN.
    table = dict(sizes())
    table["input"] = dataclasses.replace(table["input"], fingers=fingers)
    nets = port_nets(drawing.write(table, tmp_path / "comparator.gds"))
    assert nets.get("INP") is not None and nets.get("INN") is not None, nets
    assert nets["INP"] != nets["INN"]
    assert len({nets[port] for port in ("INP", "INN", "CLK", "OUTP", "OUTN")}) == 5


def test_rule_values_are_the_kit_deck_values():
    deck = kit.drc_rules()
    names = [name for name in vars(rules) if not name.startswith("_")]
    assert names
    for name in names:
        assert getattr(rules, name) == pytest.approx(float(deck[name])), name


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.klayout_root()


# KIT PCELL LIBRARY
def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    # A folder in place of a module that the library preprocesses into the temporary folder
    # makes its write fail, as another build deleting the file under it would.
    (tmp_path / "via_stack_code_pre.py").mkdir()
    script = "from pilar.layout import kit; kit.library(); print('registered')"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=str(tmp_path)), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "registered" in done.stdout
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
