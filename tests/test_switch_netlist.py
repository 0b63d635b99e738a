import copy
import json
import re
from pathlib import Path

import pytest

from pilar import netlist
from pilar.netlist import switches
from pilar.netlist.switches import BOTTOM_PORTS, TOP_PORTS, SwitchRecordError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/switch_record.json"
CARD = re.compile(r"\n(x\w+)\n\+ ([^\n]+)\n\+ (\w+)\n\+ ([^\n]+)")
KIT_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def record():
    return json.loads(RECORD.read_text())


def cards(text):
    return {name[1:]: (nodes.split(), model, params) for name, nodes, model, params in CARD.findall(text)}


def ports(text, name):
    header = re.search(rf"\.SUBCKT {name}\s*\n\+\s*([^\n]+)", text)
    return header.group(1).split() if header else None


def assert_device(card, size, nodes):
    found_nodes, model, params = card
    assert found_nodes == nodes
    assert model == KIT_MODELS[size["type"]]
    width = float(re.search(r"w='([\d.]+)u'", params).group(1))
    assert width == pytest.approx(size["finger_um"] * size["fingers"], abs=1e-9)
    assert f"l='{size['length_um']:g}u'" in params
    assert f"ng='{size['fingers']}'" in params


# BOTTOM-PLATE SWITCH
# Gate: SAMPLE on the NMOS, SAMPLE_B on the PMOS. Drivers: REF_B on the PMOS to VREF, ZERO on
# the NMOS to VSS. NMOS bulks on VSS, PMOS bulks on VDD.
BOTTOM_NODES = {
    "mvin_n": ("vin_n", ["PLATE", "SAMPLE", "VIN", "VSS"]),
    "mvin_p": ("vin_p", ["PLATE", "SAMPLE_B", "VIN", "VDD"]),
    "mref_p": ("ref_p", ["PLATE", "REF_B", "VREF", "VDD"]),
    "mref_n": ("ref_n", ["PLATE", "ZERO", "VSS", "VSS"]),
}


@pytest.mark.parametrize("index", [0, 1])
def test_bottom_cell_has_its_name_and_ports_in_order(index):
    cell = record()["bottom_switch_cells"][index]
    text = netlist.spice(switches.bottom_switch(cell))
    assert ports(text, cell["name"]) == list(BOTTOM_PORTS)


@pytest.mark.parametrize("index", [0, 1])
def test_bottom_cell_devices_are_kit_transistors_with_total_width_and_ng(index):
    cell = record()["bottom_switch_cells"][index]
    found = cards(netlist.spice(switches.bottom_switch(cell)))
    assert set(found) == set(BOTTOM_NODES)
    for name, (role, nodes) in BOTTOM_NODES.items():
        assert_device(found[name], cell["sizes"][role], nodes)


# TOP-PLATE SWITCH
# sample is PHI_B inverted and hold is sample inverted. While hold is high, boot_charge_p and
# boot_charge_n charge the capacitor and boot_gate_n holds the gate at VSS through the cascode. While
# sample is high, lift follows boot_bottom, boot_gate_p drives the gate from boot_top and
# boot_input_n ties boot_bottom to VCM.
TOP_NODES = {
    "mtop": ("top", ["VX", "gate", "VCM", "VSS"]),
    "mboot_sample_p": ("boot_sample_p", ["sample", "PHI_B", "VDD", "VDD"]),
    "mboot_sample_n": ("boot_sample_n", ["sample", "PHI_B", "VSS", "VSS"]),
    "mboot_hold_p": ("boot_hold_p", ["hold", "sample", "VDD", "VDD"]),
    "mboot_hold_n": ("boot_hold_n", ["hold", "sample", "VSS", "VSS"]),
    "mboot_charge_p": ("boot_charge_p", ["boot_top", "gate", "VDD", "boot_top"]),
    "mboot_charge_n": ("boot_charge_n", ["boot_bottom", "hold", "VSS", "VSS"]),
    "mboot_cascode_n": ("boot_cascode_n", ["gate", "VDD", "pull", "VSS"]),
    "mboot_gate_n": ("boot_gate_n", ["pull", "hold", "VSS", "VSS"]),
    "mboot_lift_p": ("boot_lift_p", ["lift", "sample", "VDD", "VDD"]),
    "mboot_lift_n": ("boot_lift_n", ["lift", "sample", "boot_bottom", "VSS"]),
    "mboot_gate_p": ("boot_gate_p", ["gate", "lift", "boot_top", "boot_top"]),
    "mboot_input_n": ("boot_input_n", ["boot_bottom", "gate", "VCM", "VSS"]),
}


def top_text(entry=None):
    entry = entry or record()["top_switch"]
    return netlist.spice(switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"]))


def test_top_switch_has_its_ports_in_order():
    assert ports(top_text(), "top_switch") == list(TOP_PORTS)


def test_top_switch_devices_are_kit_transistors_with_total_width_and_ng():
    sizes = record()["top_switch"]["sizes"]
    found = cards(top_text())
    transistors = {name: card for name, card in found.items() if card[1] != "cap_cmim"}
    assert set(transistors) == set(TOP_NODES)
    for name, (role, nodes) in TOP_NODES.items():
        assert_device(found[name], sizes[role], nodes)


def test_bootstrap_capacitor_is_a_square_cap_cmim_of_the_record_side():
    side = record()["top_switch"]["bootstrap_capacitor"]["side_um"]
    capacitors = [card for card in cards(top_text()).values() if card[1] == "cap_cmim"]
    assert len(capacitors) == 1
    nodes, _, params = capacitors[0]
    assert nodes == ["boot_top", "boot_bottom"]
    assert f"w='{side:g}u'" in params and f"l='{side:g}u'" in params


def test_wiring_of_the_sizing_runs_is_an_ideal_capacitor_to_vss_on_each_net():
    entry = record()["top_switch"]
    text = netlist.spice(switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"],
                                             {"gate": 2.5, "boot_top": 3.0}))
    found = re.findall(r"\n(ccwire_\w+)\n\+ (\w+) (\w+) \n\+ ([\d.]+f)", text)
    assert sorted(found) == [("ccwire_boot_top", "boot_top", "VSS", "3f"), ("ccwire_gate", "gate", "VSS", "2.5f")]
    assert "cwire" not in top_text()


@pytest.mark.parametrize("wiring", [{"nowhere": 1.0}, {"gate": 0.0}, {"gate": float("nan")}, {"boot_top": "3"}])
def test_wiring_off_the_cell_or_not_a_capacitance_is_refused(wiring):
    entry = record()["top_switch"]
    with pytest.raises(SwitchRecordError, match="wiring"):
        switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"], wiring)


# FILES
def test_one_file_a_bottom_cell_and_one_for_the_top_switch(tmp_path):
    data = record()
    paths = switches.write_switches(data, tmp_path)
    names = [cell["name"] for cell in data["bottom_switch_cells"]] + ["top_switch"]
    assert [path.name for path in paths] == [f"{name}.spice" for name in names]
    for path, name in zip(paths, names):
        assert f".SUBCKT {name}" in path.read_text()


def test_no_multiplier_other_than_one(tmp_path):
    for path in switches.write_switches(record(), tmp_path):
        for line in path.read_text().splitlines():
            for value in re.findall(r"\bm='([^']*)'", line):
                assert value == "1", f"{path.name}: {line}"


# RECORD ERRORS
def test_wrong_device_type_for_a_role_is_refused():
    cell = copy.deepcopy(record()["bottom_switch_cells"][0])
    cell["sizes"]["vin_p"]["type"] = "nmos"
    with pytest.raises(SwitchRecordError, match="bottom_switch_1: vin_p is of type 'nmos'"):
        switches.bottom_switch(cell)


def test_fractional_finger_count_is_refused():
    entry = copy.deepcopy(record()["top_switch"])
    entry["sizes"]["top"]["fingers"] = 2.5
    with pytest.raises(SwitchRecordError, match="top_switch: top fingers = 2.5"):
        switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"])


def test_missing_role_is_named():
    entry = copy.deepcopy(record()["top_switch"])
    del entry["sizes"]["boot_gate_p"]
    with pytest.raises(SwitchRecordError, match="no size of boot_gate_p"):
        switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"])


def test_record_of_the_switch_before_the_cascode_is_refused():
    entry = copy.deepcopy(record()["top_switch"])
    for role in ("boot_cascode_n", "boot_lift_p", "boot_lift_n"):
        del entry["sizes"][role]
    with pytest.raises(SwitchRecordError, match="no size of boot_cascode_n, boot_lift_p, boot_lift_n"):
        switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"])


def test_wrong_type_of_a_bootstrap_inverter_device_is_refused():
    entry = copy.deepcopy(record()["top_switch"])
    entry["sizes"]["boot_hold_p"]["type"] = "nmos"
    with pytest.raises(SwitchRecordError, match="top_switch: boot_hold_p is of type 'nmos', not pmos"):
        switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"])


def test_record_without_bottom_cells_is_refused(tmp_path):
    data = record()
    del data["bottom_switch_cells"]
    with pytest.raises(SwitchRecordError, match="no bottom_switch_cells"):
        switches.write_switches(data, tmp_path)
