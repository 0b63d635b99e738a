import math
from pathlib import Path

import numpy as np
import pytest

from pilar import switch_figures as figures
from pilar.switch_figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RECORD = CASES / "sizing_record.json"
BITS = 8
PLATES = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt")


def write_waves(path, time, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = [" ".join(names)]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{value:.12e}" for value in [moment] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def waves_of(time, columns):
    out = {"time": np.asarray(time, dtype=float)}
    out |= {f"v({name})": np.asarray(values, dtype=float) for name, values in columns.items()}
    return out


# WAVEFORM FILES
def test_waves_read_back(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_waves(tmp_path / "w.txt", time, {"vx": time * 2, "xtop.gate": time * 3})
    read = figures.read_waves(path)
    assert list(read) == ["time", "v(vx)", "v(xtop.gate)"]
    assert read["v(xtop.gate)"] == pytest.approx(time * 3, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(vx) time\n0 1\n1e-9 2\n", "header"),
    ("time v(vx)\n0 1\n1e-9\n", "cannot read"),
    ("time v(vx)\n0 1\n1e-9 lots\n", "cannot read"),
    ("time v(vx)\n0 1\n", "fewer than two rows"),
    ("time v(vx)\n0 1\n1e-9 nan\n", "cannot read"),
    ("time v(vx)\n1e-9 1\n0 2\n", "time does not rise"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(FigureError, match=message):
        figures.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FigureError, match="cannot be read"):
        figures.read_waves(tmp_path / "absent.txt")


def test_values_need_every_name(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("stop = 3.6e-07\ndrive = 3.62e-07\n")
    assert figures.read_values(path, ("stop",))["drive"] == pytest.approx(3.62e-7, rel=1e-12, abs=0)
    with pytest.raises(FigureError, match="no period"):
        figures.read_values(path, ("stop", "period"))
    path.write_text("stop = soon\n")
    with pytest.raises(FigureError, match="not a number"):
        figures.read_values(path, ("stop",))


# SETTLING
def test_settle_time_of_an_exponential_matches_the_hand_figure():
    tau, step, tolerance, drive = 3e-9, 0.5, 0.13e-3, 10e-9
    time = np.linspace(0, 100e-9, 20001)
    values = np.where(time < drive, 0.0, step * (1 - np.exp(-(time - drive) / tau)))
    waves = waves_of(time, {"vx": values})
    final = step * (1 - math.exp(-90e-9 / tau))
    by_hand = tau * math.log(step / (tolerance + step - final))
    settled = figures.settle_time(waves, waves["v(vx)"], drive, 100e-9, tolerance)
    assert settled == pytest.approx(by_hand, rel=1e-3)
    assert settled == pytest.approx(tau * math.log(step / tolerance), rel=1e-3)


def test_a_trace_that_has_not_settled_fails():
    time = np.linspace(0, 100e-9, 2001)
    waves = waves_of(time, {"vx": time * 1e6})
    with pytest.raises(FigureError, match="has not settled"):
        figures.settle_time(waves, waves["v(vx)"], 10e-9, 100e-9, 1e-4)


def test_track_error_weights_each_plate_by_its_units():
    time = [0.0, 1e-6]
    plates = {name: [0.0, 0.0] for name in PLATES}
    plates["b7"] = [0.0, 2e-3]  # 2 mV behind a VIN of 0 on the MSB only
    plates["bt"] = [0.0, -1e-3]
    columns = {"vin": [0.0, 0.0], "vx": [0.6, 0.6 + 1e-4], "vcm": [0.6, 0.6], **plates}
    error = figures.track_error(waves_of(time, columns), 1e-6, BITS, 0.975)
    assert error == pytest.approx(2e-3 * 128 / 256 - 1e-3 / 256 - 1e-4 / 0.975, rel=1e-12, abs=0)


# HOLD
def test_injection_and_drift_by_hand():
    stop, done, settle, lsb = 100e-9, 500e-9, 100e-9, 1.32 / 256
    time = np.linspace(0, 700e-9, 7001)
    vx = np.full_like(time, 0.66)
    vx[time > stop] += 0.03 * lsb  # injection
    vx[time > stop + 100e-9] += 0.2 * lsb  # drift of the hold
    vx[(time > stop + 200e-9) & (time < done)] -= 50 * lsb  # a trial, undone by the return
    vxr = np.full_like(time, 0.66)
    vxr[time > stop] += 0.01 * lsb
    waves = waves_of(time, {"vx": vx, "vxr": vxr})
    injection, drift = figures.hold_figures(waves, stop, done, settle, lsb, 0.9e-9)
    assert injection == pytest.approx(0.02, rel=1e-6)
    assert drift == pytest.approx(0.2, rel=1e-6)


# TERMINAL VOLTAGES
SCHEMATIC = """* two devices in the schematic's form
.SUBCKT sw
+ VDD VSS PHI VX
xmone
+ VX gate VSS VSS
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
xmtwo
+ gate PHI VDD VDD
+ sg13_lv_pmos
+ w='1u' l='0.13u' ng='1' m='1'
xcap
+ gate VSS
+ cap_cmim
+ w='2u' l='2u' m='1'
.ENDS
"""

EXTRACTED = """* sw, extracted
.subckt sw VDD VSS PHI VX
X0 VX gate VSS VSS sg13_lv_nmos l=0.13u w=1u
X1 gate PHI VDD VDD sg13_lv_pmos l=0.13u w=1u
X2 gate VSS cap_cmim l=2u w=2u
Cw0 gate VSS 1.2e-15
.ends
"""


@pytest.mark.parametrize("text, names", [(SCHEMATIC, ["xmone", "xmtwo"]), (EXTRACTED, ["x0", "x1"])])
def test_cell_read_in_either_form(text, names):
    ports, devices = figures.read_cell(text, "sw")
    assert ports == ["vdd", "vss", "phi", "vx"]
    assert [device[0] for device in devices] == names
    assert devices[0][1:] == ("vx", "gate", "vss", "vss")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("X1 gate PHI VDD VDD sg13_lv_pmos", "M1 gate PHI VDD VDD sg13_lv_pmos"), "cannot read"),
    (EXTRACTED.replace("X1 gate PHI VDD VDD", "X1 gate PHI VDD"), "four terminals"),
    (EXTRACTED.replace("Cw0", "Rw0"), "cannot read"),
    (EXTRACTED.replace(".subckt sw", ".subckt other"), "no subcircuit sw"),
])
def test_garbled_cell_fails(text, message):
    with pytest.raises(FigureError, match=message):
        figures.read_cell(text, "sw")


def terminal_case(gate):
    """xmone's gate over VSS is the greatest voltage: VX sits at 0.5 V and PHI at VDD."""
    time = np.linspace(0, 10e-9, 11)
    columns = {"vdd": np.full(11, 1.32), "phi": np.full(11, 1.32), "vx": np.full(11, 0.5),
               "xtop.gate": np.full(11, gate)}
    return waves_of(time, columns)


@pytest.mark.parametrize("gate, past", [(1.33, True), (1.31, False)])
def test_just_past_and_just_under_the_limit(gate, past):
    ports, devices = figures.read_cell(SCHEMATIC, "sw")
    voltages = figures.terminal_voltages(terminal_case(gate), ports, devices, ["vdd", "0", "phi", "vx"], "xtop")
    assert voltages[0][:3] == (pytest.approx(gate, rel=1e-12), "xmone", "VGS")
    assert (voltages[0][0] > figures.TERMINAL_LIMIT) is past


@pytest.mark.parametrize("order", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_of_unequal_devices_in_either_order(order):
    ports, devices = figures.read_cell(EXTRACTED, "sw")
    time = np.linspace(0, 1e-9, 3)
    # x0: VGS = gate - 0 = first; x1: VDS = gate - VDD with VDD at gate - second
    gate = order[0]
    columns = {"vdd": np.full(3, gate - order[1]), "phi": np.full(3, gate), "vx": np.zeros(3),
               "xtop.gate": np.full(3, gate)}
    voltages = figures.terminal_voltages(waves_of(time, columns), ports, devices, ["vdd", "0", "phi", "vx"], "xtop")
    assert voltages[0][0] == pytest.approx(1.3)
    assert voltages[0][1] == ("x0" if order[0] == 1.3 else "x1")


def test_a_net_missing_from_the_waves_fails():
    ports, devices = figures.read_cell(EXTRACTED, "sw")
    waves = terminal_case(1.0)
    del waves["v(xtop.gate)"]
    with pytest.raises(FigureError, match=r"no vector v\(xtop.gate\)"):
        figures.terminal_voltages(waves, ports, devices, ["vdd", "0", "phi", "vx"], "xtop")


def test_instance_nodes_from_the_deck():
    deck = "title\nxtop vdd vss phi_b vcm vx top_switch\nxtopr vdd vss phi_b vcm vxr top_switch\n"
    assert figures.instance_nodes(deck, "xtopr", "top_switch") == ["vdd", "vss", "phi_b", "vcm", "vxr"]
    with pytest.raises(FigureError, match="no instance xother"):
        figures.instance_nodes(deck, "xother", "top_switch")
    with pytest.raises(FigureError, match="is not a cdac"):
        figures.instance_nodes(deck, "xtop", "cdac")


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert figures.main(["settle", "--dir", str(tmp_path), "--record", str(RECORD)]) == 2
    assert "cannot be read" in capsys.readouterr().err
