import copy
import json
import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout_trace import conductors
from pilar import netlist, ngspice, vcm_check, vcm_network as circuit
from pilar.layout import kit, layers
from pilar.layout import vcm_network as drawing
from pilar.netlist import vcm_network as schematic
from pilar.rules import guard_ring
from pilar.vcm_check import NetworkCheckError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/sizing_record.json"
TOP = drawing.TOP
CARD = re.compile(r"\n(x\w+)\n\+ ([^\n]+)\n\+ (\w+)\n\+ ([^\n]+)")
TEXT_LAYERS = {"Metal1": layers.Metal1_text, "Metal2": layers.Metal2_text}
TRACE = (layers.GatPoly, layers.Cont, layers.Metal1, layers.Via1, layers.Metal2, layers.Via2, layers.Metal3,
         layers.Via3, layers.Metal4, layers.Via4, layers.Metal5, layers.TopVia1, layers.TopMetal1)

# The kit's rhigh and cmim as its model files give them, written out here so that the parse of
# those files is checked against them.
SHEET = 1360.0  # ohm a square, typical
WIDTH_LOSS = 0.08  # um, the instance's and the model's
END = 80.0  # ohm um at each contact
CMIM_AREA = 1.5e-15  # F/um2
CMIM_EDGE = 4e-17  # F/um


def record():
    return json.loads(RECORD.read_text())


def with_vcm(**values):
    found = record()
    found["vcm"].update(values)
    return found


@pytest.fixture(scope="module")
def network():
    return circuit.network(record())[0]


# SIZES
def test_the_record_carries_the_divider_width():
    assert record()["vcm"]["resistor_width_um"] == 0.5


def test_the_kit_rhigh_is_read_as_its_model_file_gives_it():
    rhigh = circuit.kit_rhigh(SHEET)
    assert rhigh.width_loss_um == pytest.approx(WIDTH_LOSS)
    assert rhigh.end_ohm_um == pytest.approx(END)
    assert rhigh.ohms(10.0, 0.5) == pytest.approx(SHEET * 10 / 0.42 + 2 * END / 0.5)


def test_segments_add_up_to_the_record_divider(network):
    chain = network.divider
    assert chain.count % 4 == 2 and chain.half % 2 == 1
    assert chain.width_um == 0.5

    # by hand: each segment's body over 0.42 um of width and two ends of 80 ohm um over 0.5 um
    by_hand = chain.count * (SHEET * chain.length_um / (0.5 - WIDTH_LOSS) + 2 * END / 0.5)
    assert by_hand == pytest.approx(12e6, rel=1e-4)
    assert network.divider_ohm() == pytest.approx(by_hand, rel=1e-9)

    # the least count whose segments fit under the capacitor
    assert chain.length_um <= network.decap.span_um
    shorter = (12e6 / (chain.count - 4) - 2 * END / 0.5) * (0.5 - WIDTH_LOSS) / SHEET
    assert shorter > network.decap.span_um


def test_the_capacitor_with_the_divider_share_gives_the_record_decap(network):
    side = network.decap.side_um
    assert network.decap.count == 1 and side ** 2 <= 5625

    # by hand: the cmim alone is short of the record by the divider's share, under 3 %
    cmim = CMIM_AREA * side ** 2 + CMIM_EDGE * 4 * side
    assert cmim == pytest.approx(6.5e-12, rel=0.03) and cmim < 6.5e-12
    assert cmim + network.resistor_share_farad() == pytest.approx(6.5e-12, rel=1e-3)


def test_a_larger_capacitor_is_split_into_equal_squares():
    found = circuit.network(with_vcm(decap_pf=12.0))[0]
    assert found.decap.squares == 2
    assert found.decap.side_um ** 2 <= 5625
    assert found.decap.farad(CMIM_AREA, CMIM_EDGE) + found.resistor_share_farad() == pytest.approx(12e-12, rel=1e-3)


@pytest.mark.parametrize("key, value", [("divider_ohm", 0), ("decap_pf", -1.0), ("resistor_width_um", None),
                                        ("rhigh_sheet_ohm", "1360"), ("resistor_width_um", 0.45),
                                        ("divider_ohm", math.nan)])
def test_a_missing_or_garbled_record_value_is_refused(key, value):
    found = record()
    if value is None:
        del found["vcm"][key]
    else:
        found["vcm"][key] = value
    with pytest.raises(circuit.NetworkError, match=key):
        circuit.network(found)


def test_a_divider_that_does_not_fit_under_its_capacitor_is_refused():
    with pytest.raises(circuit.NetworkError, match="side by side"):
        circuit.network(with_vcm(divider_ohm=1e9))


def test_an_rhigh_model_of_another_form_is_refused(tmp_path, monkeypatch):
    models = tmp_path / "models"
    models.mkdir()
    text = (ngspice.models_path() / "resistors_mod.lib").read_text()
    (models / "resistors_mod.lib").write_text(text.replace("+rz=rzspec/w-(postsim>0)*rqrc/w", "+rz=rzspec/(w*2)"))
    monkeypatch.setattr(circuit.ngspice, "models_path", lambda kit=None: models)
    with pytest.raises(circuit.NetworkError, match=r"\(rz\)"):
        circuit.kit_rhigh(SHEET)


def test_segment_resistance_and_end_capacitance_agree_with_ngspice(tmp_path, network):
    length = network.divider.length_um
    deck = "\n".join([
        "one rhigh segment",
        ".lib cornerRES.lib res_typ",
        ".temp 27",
        "va a 0 dc 0.1 ac 1",
        "vb b 0 dc 0",
        "vn bn 0 dc 0",
        f"x1 a b bn rhigh w=0.5u l={length:g}u",
        ".control",
        "set num_threads=1",
        "set numdgt=7",
        "op",
        "let r_segment = 0.1 / (-i(va))",
        "print r_segment",
        "ac lin 1 1k 1k",
        "let c_end = imag(i(vn)) / (2*pi*1k) / 2",
        "print c_end",
        ".endc",
        ".end",
        "",
    ])
    output = ngspice.run(deck, tmp_path, "segment")
    printed = dict(re.findall(r"^(r_segment|c_end) = (\S+)$", output, re.MULTILINE))
    rhigh = network.rhigh
    assert float(printed["r_segment"]) == pytest.approx(rhigh.ohms(length, 0.5), rel=5e-4)
    assert float(printed["c_end"]) == pytest.approx(rhigh.end_farad(length, 0.5), rel=5e-3)


# NETLIST
def cards(text):
    return {name[1:]: (nodes.split(), model, params) for name, nodes, model, params in CARD.findall(text)}


@pytest.fixture(scope="module")
def spice(network):
    return netlist.spice(schematic.vcm_network(network))


def test_netlist_has_the_record_segments_in_one_chain(spice, network):
    assert re.search(r"\.SUBCKT vcm_network\s*\n\+\s*VREF VCM VSS", spice)
    found = cards(spice)
    segments = {name: card for name, card in found.items() if card[1] == "rhigh"}
    assert len(segments) == network.divider.count == 58
    for nodes, _, params in segments.values():
        assert nodes[2] == "VSS"
        assert f"w='0.5u' l='{network.divider.length_um:g}u'" in params
    edges = [tuple(nodes[:2]) for nodes, _, _ in segments.values()]
    assert Counter(net for edge in edges for net in edge) == Counter(
        {net: 1 if net in ("VREF", "VSS") else 2 for edge in edges for net in edge})
    order, nets = vcm_check.chain([(a, b, "VSS", 0.5, 1.0) for a, b in edges])
    assert nets.index("VCM") == 29 and len(order) == 58


def test_netlist_decap_is_one_cmim_from_vcm_to_vss(spice, network):
    capacitors = [card for card in cards(spice).values() if card[1] == "cap_cmim"]
    side = f"{network.decap.side_um:g}u"
    assert capacitors == [(["VCM", "VSS"], "cap_cmim", f"w='{side}' l='{side}' m='1' ")]


# LAYOUT
def read(path):
    kit.library()
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    paths = drawing.write(record(), tmp_path_factory.mktemp("gds"))
    assert [path.name for path in paths] == ["vcm_network.gds"]
    return paths[0]


def pcells(layout, *kinds):
    return [(instance.pcell_declaration().name(), instance.pcell_parameters_by_name(), instance.bbox())
            for instance in layout.cell(TOP).each_inst()
            if instance.is_pcell() and instance.pcell_declaration().name() in kinds]


def labels(layout):
    found = []
    for metal, layer in TEXT_LAYERS.items():
        for shape in layout.cell(TOP).shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


def test_gds_is_written_with_its_own_top_cell(gds):
    layout = read(gds)
    assert [cell.name for cell in layout.top_cells()] == [TOP]


def test_every_segment_and_the_capacitor_are_drawn_from_the_kit_pcells(gds, network):
    layout = read(gds)
    segments = pcells(layout, "rhigh")
    assert len(segments) == network.divider.count
    for _, params, _ in segments:
        assert (params["w"], params["l"], str(params["b"])) == ("0.5u", f"{network.divider.length_um:g}u", "0")
    capacitors = pcells(layout, "cmim")
    assert [(params["w"], params["l"]) for _, params, _ in capacitors] == [(f"{network.decap.side_um:g}u",) * 2]

    # the divider lies under the capacitor's plate
    plate = capacitors[0][2]
    for _, _, box in segments:
        assert plate.left <= box.left and box.right <= plate.right


def test_every_port_is_labelled_once_on_metal(gds):
    layout = read(gds)
    found = labels(layout)
    assert {text: metal for text, metal, _ in found} == {"VREF": "Metal2", "VCM": "Metal2", "VSS": "Metal1"}
    assert len(found) == 3
    for text, metal, point in found:
        under = db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(*getattr(layers, metal))))
        assert not under.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def test_the_port_lines_can_be_reached_from_above_and_keep_off_the_ring_texts(gds):
    # no Via2 or metal above Metal2 over the port labels, so that the top can land a via on them;
    # and no metal above Metal1 over a tie piece's sub! text, which Magic would move onto it
    layout = read(gds)
    top = layout.cell(TOP)
    above = {metal: db.Region() for metal in ("Metal1", "Metal2")}
    for layer in (layers.Via2, layers.Metal3, layers.Via3, layers.Metal4, layers.Via4, layers.Metal5, layers.TopVia1,
                  layers.TopMetal1, layers.TopMetal2):
        above["Metal2"] += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    above["Metal1"] = above["Metal2"] + db.Region(top.begin_shapes_rec(layout.layer(*layers.Metal2)))
    for text, metal, point in labels(layout):
        if metal == "Metal2":
            spot = db.Region(db.Box(point.x - 150, point.y - 200, point.x + 150, point.y + 200))
            assert above["Metal2"].interacting(spot).is_empty(), text
    texts = [(item.trans() * item.shape().text.trans).disp
             for item in top.begin_shapes_rec(layout.layer(*layers.Substrate)) if item.shape().is_text()]
    assert len(texts) == 4
    for point in texts:
        assert above["Metal1"].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))) \
            .is_empty(), point


def joints(network):
    """A Metal1 point on every net of the chain: each segment's ends, from VREF to VSS."""
    layout, places = drawing.build(network)
    cells = drawing.Cells(layout)
    _, heads, _ = drawing.segment_cell(cells, network.divider)
    out = []
    for x, y in places["segments"]:
        out.append([("Metal1", x + heads[end].middle[0], y + heads[end].middle[1]) for end in (0, 1)])
    return out, places


def chain_ids(layout, network):
    probe = conductors(layout, layout.cell(TOP), TRACE)
    ends, places = joints(network)
    ids = [[probe(*point) for point in pair] for pair in ends]
    ports = {text: probe(metal, point.x, point.y) for text, metal, point in labels(layout)}
    plate = places["plate"]
    ports["plate"] = probe("Metal5", plate.left + 100, plate.center().y)
    ports["top"] = probe("TopMetal1", plate.center().x, plate.center().y)
    return ids, ports


def test_no_two_nets_of_the_chain_are_shorted(gds, network):
    ids, ports = chain_ids(read(gds), network)
    assert None not in [value for pair in ids for value in pair] and None not in ports.values()

    # each segment's two ends apart, and each joint shared by exactly two ends
    assert all(a != b for a, b in ids)
    counts = Counter(value for pair in ids for value in pair)
    assert len(counts) == network.divider.count + 1
    assert ids[0][0] == ports["VREF"] and ids[-1][0] == ports["VSS"] == ports["plate"]
    assert ports["VCM"] == ports["top"] == ids[network.divider.half - 1][1] == ids[network.divider.half][1]
    assert len({ports["VREF"], ports["VCM"], ports["VSS"]}) == 3
    assert counts[ports["VREF"]] == counts[ports["VSS"]] == 1
    assert all(count == 2 for value, count in counts.items() if value not in (ports["VREF"], ports["VSS"]))


def test_a_planted_bar_from_vcm_to_the_next_joint_is_found(gds, network):
    layout = read(gds)
    ends, _ = joints(network)
    half = network.divider.half
    _, x0, y = ends[half - 1][1]
    _, x1, _ = ends[half + 1][1]
    layout.cell(TOP).shapes(layout.layer(*layers.Metal1)).insert(db.Box(x0, y - 50, x1, y + 50))
    ids, ports = chain_ids(layout, network)
    assert len(Counter(value for pair in ids for value in pair)) == network.divider.count
    assert ids[half + 1][1] == ports["VCM"]


def test_substrate_ring_is_closed_around_the_network_on_vss(gds):
    result = guard_ring.check(gds, TOP)
    assert result.ok, result.findings
    layout = read(gds)
    ties = pcells(layout, "ptap1")
    assert len(ties) == 4
    ring = db.Region()
    for _, _, box in ties:
        ring += db.Region(box)
    hole = db.Region(ring.merged().bbox()) - ring.merged()
    for _, _, box in pcells(layout, "rhigh", "cmim"):
        assert db.Region(box).inside(hole).count() == 1


@pytest.mark.parametrize("values", [{"decap_pf": 12.0}, {"divider_ohm": 6e6}])
def test_another_record_is_drawn_with_its_own_sizes_and_keeps_its_nets_apart(tmp_path, values):
    found = circuit.network(with_vcm(**values))[0]
    path = tmp_path / "vcm_network.gds"
    drawing.vcm_network(found).write(str(path))
    layout = read(path)
    assert len(pcells(layout, "rhigh")) == found.divider.count
    assert len(pcells(layout, "cmim")) == found.decap.count
    ids, ports = chain_ids(layout, found)
    assert len(Counter(value for pair in ids for value in pair)) == found.divider.count + 1
    assert len({ports["VREF"], ports["VCM"], ports["VSS"]}) == 3 and ports["VCM"] == ports["top"]
    assert guard_ring.check(path, TOP).ok


# THE CHECK
def segments_of(network, count=None, length=None):
    count = count or network.divider.count
    length = length or network.divider.length_um
    half = count // 2
    nets = ["VREF", *[f"n{index}" for index in range(1, half)], "VCM",
            *[f"n{index}" for index in range(half, count - 1)], "VSS"]
    return [(a, b, "VSS", 0.5, length) for a, b in zip(nets, nets[1:])]


def extracted(network, count=None, side=None, extra=""):
    """A netlist in the form that Magic writes, from the network's sizes."""
    side = side or network.decap.side_um
    lines = ["* vcm_network, extracted by Magic", ".subckt vcm_network VREF VCM VSS"]
    for index, (a, b, bulk, width, length) in enumerate(segments_of(network, count)):
        lines.append(f"X{index} {a} {b} {bulk} rhigh l={length:g}u w={width:g}u b=0")
    lines += [f"Xc VCM VSS cap_cmim l={side:g}u w={side:g}u", "Cw0 VCM VSS 2.5e-14", "Cw1 VREF VSS 4e-16",
              "Cw2 n3 n4 1e-16", "Cw3 body_1 VSS 4.6e-15", "Rfloat0 body_1 0 1e15", extra, ".ends"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="vcm_network.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_the_check_reads_segments_squares_and_wiring(tmp_path, network):
    ports, segments, squares, wiring = vcm_check.read_netlist(write(tmp_path, extracted(network)))
    assert ports == ["VREF", "VCM", "VSS"]
    assert len(segments) == 58 and segments[0] == ("VREF", "n1", "VSS", pytest.approx(0.5),
                                                   pytest.approx(network.divider.length_um))
    assert squares == [("VCM", "VSS", pytest.approx(network.decap.side_um), pytest.approx(network.decap.side_um))]
    assert [value for _, _, value in wiring] == pytest.approx([2.5e-14, 4e-16, 1e-16, 4.6e-15])


def test_the_hand_figures_of_a_small_divider():
    # two segments a side: VCM is at 1 V, the joints at 0.5 V, and every end counts with its square
    rhigh = circuit.kit_rhigh(SHEET)
    segments = [("VREF", "a", "VSS", 0.5, 10.0), ("a", "VCM", "VSS", 0.5, 10.0), ("VCM", "b", "VSS", 0.5, 10.0),
                ("b", "VSS", "VSS", 0.5, 10.0)]
    squares = [("VCM", "VSS", 10.0, 10.0)]
    wiring = [("VCM", "VSS", 1e-15), ("a", "VSS", 4e-15), ("a", "b", 1e-15), ("floating", "VCM", 1e-12)]
    kit = {"area_f_per_um2": CMIM_AREA, "fringe_f_per_um": CMIM_EDGE}
    found = vcm_check.hand(segments, squares, wiring, rhigh, kit)
    end = rhigh.end_farad(10.0, 0.5)
    assert found["ohm"] == pytest.approx(4 * (SHEET * 10 / 0.42 + 2 * END / 0.5))
    assert found["cmim_farad"] == pytest.approx(150e-15 + 1.6e-15)
    assert found["divider_farad"] == pytest.approx(end * 2 * (0.25 + 1 + 1 + 0.25))
    assert found["wiring_farad"] == pytest.approx(1e-15 + 0.25 * 4e-15)
    assert (found["upper"], found["lower"]) == (2, 2)


@pytest.mark.parametrize("edges", [
    [("VREF", "VCM"), ("VCM", "VSS"), ("VREF", "VCM")],  # a parallel segment
    [("VREF", "a"), ("a", "VSS")],  # no VCM
    [("VREF", "VCM"), ("VCM", "a"), ("b", "VSS")],  # broken
    [("VREF", "VCM"), ("VCM", "VSS"), ("VCM", "c")],  # a branch
])
def test_a_divider_that_is_not_one_chain_is_refused(edges):
    with pytest.raises(NetworkCheckError, match="not one chain"):
        vcm_check.chain([(a, b, "VSS", 0.5, 1.0) for a, b in edges])


def test_the_bench_and_the_hand_figures_agree_on_a_netlist_of_the_record(tmp_path, network):
    path = write(tmp_path, extracted(network))
    ports, segments, squares, wiring = vcm_check.read_netlist(path)
    ohms, farad = vcm_check.simulate(path, ports, tmp_path / "run")
    kit = {"area_f_per_um2": CMIM_AREA, "fringe_f_per_um": CMIM_EDGE}
    found = vcm_check.hand(segments, squares, wiring, network.rhigh, kit)
    assert ohms == pytest.approx(found["ohm"], rel=1e-3)
    assert farad == pytest.approx(found["farad"], rel=2e-3)
    assert ohms == pytest.approx(12e6, rel=1e-3) and farad == pytest.approx(6.5e-12, rel=0.01)


def run_main(tmp_path, text, record_path=RECORD):
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    if text is not None:
        write(folder, text)
    report = tmp_path / "report.md"
    code = vcm_check.main(["--record", str(record_path), "--netlists", str(folder), "--runs", str(tmp_path / "runs"),
                           "--report", str(report)])
    return code, report


def test_the_check_passes_a_netlist_of_the_record_and_writes_its_report(tmp_path, network):
    code, report = run_main(tmp_path, extracted(network))
    assert code == 0
    text = report.read_text()
    assert "Verdict: pass." in text and "| divider, VREF to VSS (Mohm) | 12.0000 |" in text


def test_half_the_segments_fail_the_check(tmp_path, network):
    code, report = run_main(tmp_path, extracted(network, count=30))
    assert code == 1
    assert "divider" in report.read_text().split("Verdict: fail.")[1]


def test_a_missing_netlist_fails_the_check(tmp_path, capsys):
    assert run_main(tmp_path, None)[0] == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("extra", ["M0 VCM VSS VSS VSS sg13_lv_nmos w=1u l=1u", "Cw9 VCM VSS 1.2x",
                                   "X99 VCM VSS VSS rhigh l=2u w=0.5u", "X98 VCM VSS VSS rhigh l=2u w=0.5u b=1",
                                   "Rw0 VCM VSS 1e3"])
def test_a_garbled_or_unknown_netlist_line_fails_the_check(tmp_path, network, extra):
    with pytest.raises(NetworkCheckError):
        vcm_check.read_netlist(write(tmp_path, extracted(network, extra=extra)))
    assert run_main(tmp_path, extracted(network, extra=extra))[0] == 2


def test_a_netlist_without_its_subcircuit_end_or_a_port_fails(tmp_path, network):
    with pytest.raises(NetworkCheckError, match="no complete subcircuit"):
        vcm_check.read_netlist(write(tmp_path, extracted(network).replace(".ends\n", "")))
    with pytest.raises(NetworkCheckError, match="VREF is not a port"):
        vcm_check.read_netlist(write(tmp_path, extracted(network).replace("vcm_network VREF", "vcm_network VR")))


PRINTED = "r_divider = 1.2000000e+07\nc_vcm = 6.5000000e-12\n"


def test_the_printed_figures_are_read():
    assert vcm_check.read_printed("Note: x\n" + PRINTED, "log") == (1.2e7, 6.5e-12)


@pytest.mark.parametrize("output, message", [
    ("r_divider = 1.2e7\n", "no c_vcm"),
    ("c_vcm = 6.5e-12\n", "no r_divider"),
    ("r_divider = 1.2e7\nc_vcm = nan\n", "not a number"),
    ("r_divider = 1.2e7\nc_vcm = 6.5p\n", "not a number"),
    ("r_divider = -1.2e7\nc_vcm = 6.5e-12\n", "not a positive number"),
    ("r_divider = 0\nc_vcm = 6.5e-12\n", "not a positive number"),
    (PRINTED + "c_vcm = 6.6e-12\n", "printed twice"),
    ("", "no r_divider"),
])
def test_a_missing_or_garbled_ngspice_line_fails(output, message):
    with pytest.raises(NetworkCheckError, match=message):
        vcm_check.read_printed(output, "log")


def figures(ohm_bench=12e6, farad_bench=6.5e-12, ohm_hand=None, farad_hand=None):
    return {"ohm": {"record": 12e6, "bench": ohm_bench, "hand": ohm_hand or ohm_bench},
            "farad": {"record": 6.5e-12, "bench": farad_bench, "hand": farad_hand or farad_bench}}


@pytest.mark.parametrize("key", ["ohm", "farad"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_value_just_past_two_percent_of_the_record_fails_and_just_inside_passes(key, sign):
    reference = figures()[key]["record"]
    inside = figures(**{f"{key}_bench": reference * (1 + sign * 0.0199)})
    past = figures(**{f"{key}_bench": reference * (1 + sign * 0.0201)})
    assert vcm_check.judge(inside) == []
    faults = vcm_check.judge(past)
    assert len(faults) == 1 and "from the record" in faults[0]


@pytest.mark.parametrize("key", ["ohm", "farad"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_hand_figure_just_past_one_percent_of_ngspice_fails_and_just_inside_passes(key, sign):
    bench = figures()[key]["bench"]
    inside = figures(**{f"{key}_hand": bench * (1 + sign * 0.0099)})
    past = figures(**{f"{key}_hand": bench * (1 + sign * 0.0101)})
    assert vcm_check.judge(inside) == []
    faults = vcm_check.judge(past)
    assert len(faults) == 1 and "by hand" in faults[0]


def test_a_hand_figure_off_by_a_factor_of_two_fails():
    for changed in (figures(ohm_hand=6e6), figures(farad_hand=13e-12)):
        assert len(vcm_check.judge(changed)) == 1


def test_a_value_that_cannot_be_compared_fails():
    with pytest.raises(NetworkCheckError):
        vcm_check.judge(figures(farad_bench=math.nan))
    with pytest.raises(NetworkCheckError):
        vcm_check.judge(figures(ohm_bench=-1.0))


def test_a_record_without_vcm_fails_the_check(tmp_path, network):
    broken = copy.deepcopy(record())
    del broken["vcm"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(broken))
    assert run_main(tmp_path, extracted(network), path)[0] == 2
