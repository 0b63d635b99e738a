import math

import pytest

from pilar import cdac_caps
from pilar.cdac_caps import CapacitanceError

KIT = {"area_f_per_um2": 1.5e-15, "fringe_f_per_um": 4e-17}

SMALL = """* cdac, extracted by Magic
.subckt cdac VX B1 B0 VSS
X0 VX B1 cap_cmim l=2u w=2u
X1 VX B1 cap_cmim l=2u w=2u
X2 VX B0 cap_cmim l=2u w=2u
X3 VSS VSS cap_cmim l=2u w=2u
Cw0 B1 VX 1.5e-15
Cw1 VSS VX 0.5f
Cw2 B0 B1 3e-15
.ends cdac
"""


def write(tmp_path, text, name="cdac.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def cells(vx, vxr, hand_vx=None, hand_vxr=None):
    return {
        "cdac": {"top": "VX", "bench_total": vx, "hand_total": vx if hand_vx is None else hand_vx},
        "cdac_replica": {"top": "VXR", "bench_total": vxr, "hand_total": vxr if hand_vxr is None else hand_vxr},
    }


# NETLIST
def test_netlist_is_read_with_its_units_and_wiring(tmp_path):
    ports, units, wiring = cdac_caps.read_netlist(write(tmp_path, SMALL), "cdac")
    assert ports == ["VX", "B1", "B0", "VSS"]
    assert len(units) == 4 and units[0] == ("VX", "B1", pytest.approx(2.0), pytest.approx(2.0))
    assert wiring[1] == ("VSS", "VX", pytest.approx(0.5e-15, rel=1e-9, abs=0))


def test_hand_sum_of_a_unit_is_its_area_and_edge():
    # 2 um x 2 um: 4 um2 x 1.5 fF/um2 + 8 um x 0.04 fF/um = 6.32 fF
    hand = cdac_caps.hand_sum("VX", [("VX", "B0", 2.0, 2.0)], [], KIT)
    assert hand == {"B0": pytest.approx(6.32e-15, rel=1e-9, abs=0)}


def test_hand_sum_adds_wiring_and_leaves_out_shorted_dummies_and_other_pairs(tmp_path):
    _, units, wiring = cdac_caps.read_netlist(write(tmp_path, SMALL), "cdac")
    hand = cdac_caps.hand_sum("VX", units, wiring, KIT)
    assert hand == {"B1": pytest.approx(2 * 6.32e-15 + 1.5e-15, rel=1e-9, abs=0), "B0": pytest.approx(6.32e-15, rel=1e-9, abs=0),
                    "VSS": pytest.approx(0.5e-15, rel=1e-9, abs=0)}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="cannot be read"):
        cdac_caps.read_netlist(tmp_path / "cdac.spice", "cdac")


@pytest.mark.parametrize("bad, match", [
    ("R0 VX B1 10", "cannot read"),
    ("Cw9 VX B1 lots", "not a number"),
    ("X9 VX B1 cap_cmim l=2u", "exactly w and l"),
])
def test_garbled_line_fails(tmp_path, bad, match):
    text = SMALL.replace(".ends cdac", f"{bad}\n.ends cdac")
    with pytest.raises(CapacitanceError, match=match):
        cdac_caps.read_netlist(write(tmp_path, text), "cdac")


def test_other_subcircuit_or_unended_netlist_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="one subcircuit cdac"):
        cdac_caps.read_netlist(write(tmp_path, SMALL.replace(".subckt cdac", ".subckt other")), "cdac")
    with pytest.raises(CapacitanceError, match="no complete subcircuit"):
        cdac_caps.read_netlist(write(tmp_path, SMALL.replace(".ends cdac\n", "")), "cdac")


def test_numbers_take_spice_suffixes():
    assert cdac_caps.number("0.5f", "x") == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert cdac_caps.number("2meg", "x") == pytest.approx(2e6)
    assert cdac_caps.number("1.7e-12", "x") == pytest.approx(1.7e-12, rel=1e-9, abs=0)


# JUDGEMENT
@pytest.mark.parametrize("vx, vxr", [(1.0e-12, 1.0201e-12), (1.0201e-12, 1.0e-12 * 1.0201 * (1 - 0.0201))])
def test_replica_just_past_two_percent_fails_in_either_order(vx, vxr):
    error, faults = cdac_caps.judge(cells(vx, vxr))
    assert abs(error) > 0.02
    assert any("VXR" in fault for fault in faults)


@pytest.mark.parametrize("vx, vxr", [(1.0e-12, 1.0199e-12), (1.0199e-12, 1.0199e-12 * (1 - 0.0199))])
def test_replica_just_inside_two_percent_passes_in_either_order(vx, vxr):
    _, faults = cdac_caps.judge(cells(vx, vxr))
    assert faults == []


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_hand_sum_just_past_one_percent_fails(factor):
    _, faults = cdac_caps.judge(cells(1e-12, 1e-12, hand_vx=factor * 1e-12))
    assert len(faults) == 1 and faults[0].startswith("cdac: the hand sum")


def test_hand_sum_just_inside_one_percent_passes():
    _, faults = cdac_caps.judge(cells(1e-12, 1e-12, hand_vx=1.0099e-12, hand_vxr=0.9901e-12))
    assert faults == []


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-12])
def test_missing_or_unphysical_total_fails(value):
    with pytest.raises(CapacitanceError):
        cdac_caps.judge(cells(value, 1e-12))


# BENCH
def test_printed_figure_missing_fails():
    with pytest.raises(CapacitanceError, match="no c_b0"):
        cdac_caps.read_printed("c_vx = 1e-12\nc_b1 = 5e-13\n", ["VX", "B1", "B0"], "bench.log")


def test_bench_agrees_with_the_hand_sum(tmp_path):
    # second method: the kit's cap_cmim in ngspice against area and edge by hand
    netlist = write(tmp_path, SMALL)
    ports, units, wiring = cdac_caps.read_netlist(netlist, "cdac")
    bench = cdac_caps.simulate("cdac", netlist, ports, "VX", tmp_path / "runs")
    hand = cdac_caps.hand_sum("VX", units, wiring, KIT)
    for net in ("B1", "B0", "VSS"):
        assert bench[net] == pytest.approx(hand[net], rel=1e-3)
    assert bench["VX"] == pytest.approx(sum(hand.values()), rel=1e-3)


# WEIGHTS
def ideal(bits, unit=6e-15):
    return {net: count * unit for net, count in cdac_caps.cdac.units(bits).items()}


def test_ideal_weights_have_no_error():
    errors = cdac_caps.weight_errors(ideal(8), 8)
    assert all(abs(error) < 1e-12 for error in errors.values())


def test_msb_one_unit_short_reads_near_minus_one_lsb():
    # 127 units in 255 give an LSB of C * 255 / 256: the MSB reads 127 * 256 / 255 - 128
    values = ideal(8)
    values["B7"] -= 6e-15
    errors = cdac_caps.weight_errors(values, 8)
    assert errors["B7"] == pytest.approx(127 * 256 / 255 - 128)
    assert errors["B0"] == pytest.approx(256 / 255 - 1)


def test_missing_or_garbled_net_fails():
    values = ideal(8)
    del values["BT"]
    with pytest.raises(CapacitanceError, match="BT"):
        cdac_caps.weight_errors(values, 8)
    values = ideal(8)
    values["B3"] = math.nan
    with pytest.raises(CapacitanceError, match="B3"):
        cdac_caps.weight_errors(values, 8)
