import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import top_switch_stress as study  # noqa: E402

from pilar.netlist import spice, switches  # noqa: E402

RECORD = ROOT / "tests/cases/switch_record.json"

VDD = 1.2
VCM = 0.6
STEP = 10e-12

CELL = """.SUBCKT top_switch VDD VSS PHI_B VCM VX
xmtop VX gate VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmboot_gate_p gate lift boot_top boot_top sg13_lv_pmos w=0.5u l=0.13u ng=1
xcboot boot_top boot_bottom cap_cmim w=5u l=5u
.ENDS
"""
NODES = ["vdd", "0", "phi_b", "vcm", "vx"]


def waves(gate=None, lift=None, periods=2):
    """PHI_B of the study's timing with 100 ps edges, and a gate that follows it."""
    stop = periods * (study.HOLD + study.SAMPLE) + 50e-9
    time = np.arange(0.0, stop, STEP)
    phase = np.full_like(time, VDD)
    for index in range(periods):
        begin = study.HOLD + index * (study.HOLD + study.SAMPLE)
        end = begin + study.SAMPLE
        phase = np.where((time >= begin + study.EDGE) & (time < end), 0.0, phase)
        falling = (time >= begin) & (time < begin + study.EDGE)
        phase = np.where(falling, VDD * (1 - (time - begin) / study.EDGE), phase)
        rising = (time >= end) & (time < end + study.EDGE)
        phase = np.where(rising, VDD * (time - end) / study.EDGE, phase)
    if gate is None:
        gate = np.where(phase < VDD / 2, VCM + 0.9 * VDD, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(phi_b)": phase, "v(vcm)": np.full_like(time, VCM),
            "v(vx)": np.full_like(time, VCM), "v(xdut.gate)": gate,
            "v(xdut.lift)": np.full_like(time, VDD) if lift is None else lift,
            "v(xdut.boot_top)": gate}


def cell():
    return study.read_cell(CELL, "top_switch")


# DECK
def test_plates_take_vx_to_both_rails_only_inside_the_holds():
    points = study.excursions(VDD, VCM, periods=4)
    times = [moment for moment, _ in points]
    assert times == sorted(times)
    steps = sorted({value for _, value in points})
    assert steps == pytest.approx([-VCM, 0.0, VDD - VCM])
    for moment, value in points[1:]:
        period = moment % (study.HOLD + study.SAMPLE)
        assert period < study.HOLD, moment


def test_deck_writes_every_net_of_the_generated_cell(tmp_path):
    entry = json.loads(RECORD.read_text())["top_switch"]
    path = tmp_path / "top_switch.spice"
    path.write_text(spice(switches.top_switch(entry["sizes"], entry["bootstrap_capacitor"])))
    text = study.deck(path, "mos_ff", 125, 1.32)
    for net in switches.TOP_NETS:
        assert f"v(xdut.{net})" in text
    assert "set num_threads=1" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.nets(tmp_path / "nothing.spice")


# EDGES AND SWITCHING
def test_crossings_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert study.crossings(time, values, 0.5, True) == pytest.approx([0.5, 2.25])
    assert study.crossings(time, values, 0.5, False) == pytest.approx([1.5, 3.75])


def test_turn_on_and_off_follow_the_gate():
    data = waves()
    gate = data["v(xdut.gate)"].copy()
    time = data["time"]

    # the gate rises 300 ps after the falling edge and falls 200 ps after the rising one
    falls, rises = study.edges(data, VDD)
    for fall, rise in zip(falls, rises):
        gate[(time > fall - 1e-9) & (time < fall + 300e-12)] = 0.0
        gate[(time >= rise) & (time < rise + 200e-12)] = VCM + 0.9 * VDD
    data["v(xdut.gate)"] = gate
    on, off, held = study.switching(data, VDD, VCM)
    assert on == pytest.approx(300e-12, abs=2 * STEP)
    assert off == pytest.approx(200e-12, abs=2 * STEP)
    assert held == pytest.approx(0.9)


def test_slower_of_two_periods_is_taken_in_either_order():
    for slow in (0, 1):
        data = waves()
        gate = data["v(xdut.gate)"].copy()
        time = data["time"]
        falls, _ = study.edges(data, VDD)
        for index, fall in enumerate(falls):
            delay = 500e-12 if index == slow else 200e-12
            gate[(time > fall - 1e-9) & (time < fall + delay)] = 0.0
        data["v(xdut.gate)"] = gate
        on, _, _ = study.switching(data, VDD, VCM)
        assert on == pytest.approx(500e-12, abs=2 * STEP)


def test_gate_that_never_falls_fails():
    data = waves()
    data["v(xdut.gate)"] = np.full_like(data["time"], VCM + VDD)
    with pytest.raises(study.StudyError, match="does not rise and fall"):
        study.switching(data, VDD, VCM)


def test_phase_without_edges_fails():
    data = waves()
    data["v(phi_b)"] = np.full_like(data["time"], VDD)
    with pytest.raises(study.StudyError, match="PHI_B does not fall and rise"):
        study.edges(data, VDD)


# TABLE
@pytest.mark.parametrize("kick, counted", [(study.LIMIT + study.OVER - 0.002, False),
                                           (study.LIMIT + study.OVER + 0.002, True)])
def test_duration_counts_only_what_passes_the_limit(kick, counted):
    data = waves()
    time = data["time"]
    falls, _ = study.edges(data, VDD)

    # lift dips 200 ps after the first falling edge, which moves VGS and VGD of mboot_gate_p
    lift = data["v(xdut.lift)"].copy()
    window = (time > falls[0] + 200e-12) & (time < falls[0] + 300e-12)
    lift[window] = data["v(xdut.gate)"][window] - kick
    data["v(xdut.lift)"] = lift
    ports, devices = cell()
    rows = study.table(data, ports, devices, NODES, VDD)
    row = rows["xmboot_gate_p"]
    assert row["peak"]["VGD"][0] == pytest.approx(kick)
    assert row["calm"]["VGD"][0] == pytest.approx(VDD)
    if counted:
        assert row["over_s"] == pytest.approx(100e-12, abs=3 * STEP)
    else:
        assert row["over_s"] == 0.0


# EXTRACTED NAMES
def test_extracted_devices_take_the_schematic_names_and_fingers_merge():
    reference = [("xmtop", "vx", "gate", "vcm", "vss"), ("xmboot_charge_n", "boot_bottom", "hold", "vss", "vss")]
    extracted = [("x0", "vcm", "gate", "vx", "vss"), ("x1", "vss", "hold", "boot_bottom", "vss"),
                 ("x2", "boot_bottom", "hold", "vss", "vss")]
    renamed = study.names(extracted, reference)
    assert renamed == {"x0": "xmtop", "x1": "xmboot_charge_n", "x2": "xmboot_charge_n"}

    # the greater of two fingers in either order
    for first, second in ((1.2, 1.3), (1.3, 1.2)):
        rows = {name: {"peak": {"VGS": (value, 0.0), "VGD": (0.1, 0.0), "VDS": (0.1, 0.0)},
                       "calm": {"VGS": (value - 0.1, 0.0), "VGD": (0.1, 0.0), "VDS": (0.1, 0.0)},
                       "over_s": value * 1e-12}
                for name, value in (("x1", first), ("x2", second))}
        found = study.merged(rows, renamed)
        assert found["xmboot_charge_n"]["peak"]["VGS"][0] == 1.3
        assert found["xmboot_charge_n"]["calm"]["VGS"][0] == pytest.approx(1.2)
        assert found["xmboot_charge_n"]["over_s"] == pytest.approx(1.3e-12)


def test_an_extracted_device_without_a_schematic_twin_fails():
    reference = [("xmtop", "vx", "gate", "vcm", "vss")]
    with pytest.raises(study.StudyError, match="matches 0 schematic devices"):
        study.names([("x0", "vx", "sample", "vcm", "vss")], reference)
