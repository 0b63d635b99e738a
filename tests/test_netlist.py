import re
from pathlib import Path

from pilar import netlist, sizing
from pilar.comparator import PORTS, devices

RECORD = Path(__file__).resolve().parents[1] / "tests/cases/sizing_record.json"


def sizes():
    return sizing.comparator_sizes(sizing.load(RECORD), str(RECORD))


def comparator_text():
    return netlist.spice(netlist.comparator(sizes()))


def test_subcircuit_has_the_ports_in_order():
    text = comparator_text()
    header = re.search(r"\.SUBCKT comparator\s*\n\+\s*([^\n]+)", text)
    assert header and header.group(1).split() == list(PORTS)


def test_every_device_is_a_kit_transistor_with_its_total_width():
    text = comparator_text()
    cards = re.findall(r"\n(x\w+)\n\+ ([^\n]+)\n\+ (sg13_lv_[np]mos)\n\+ ([^\n]+)", text)
    by_name = {card[0][1:]: card for card in cards}
    expected = devices(sizes())
    assert len(cards) == len(expected) == 31
    for device in expected:
        _, nodes, model, params = by_name[device.name]
        assert nodes.split() == [device.d, device.g, device.s, device.b]
        assert model == device.size.model
        width = float(re.search(r"w='([\d.]+)u'", params).group(1))
        assert abs(width - device.size.width_um) < 1e-9
        assert f"ng='{device.size.fingers}'" in params


def test_no_multiplier_on_our_own_subcircuits():
    for line in comparator_text().splitlines():
        if "m=" in line:
            assert "m='1'" in line
