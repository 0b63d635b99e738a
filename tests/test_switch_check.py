import json
import math
import re
from pathlib import Path

import pytest

from pilar import ngspice, switch_check
from pilar.netlist import switches
from pilar.switch_check import LIMITS, SwitchCheckError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/switch_record.json"
VDS = 0.05


def record():
    return json.loads(RECORD.read_text())


def prepare(tmp_path, data=None):
    """The record and its netlists under tmp_path."""
    data = data if data is not None else record()
    path = tmp_path / "sar_adc.json"
    path.write_text(json.dumps(data))
    switches.write_switches(data, tmp_path / "netlist")
    return path


def fake_benches(monkeypatch, scale):
    """Benches that print scale(cell, figure) times the record's prediction."""
    def simulate(case, netlist, folder):
        name = switch_check.PRINTED[case["figure"]]
        return {name: case["predicted"] * scale(case["cell"], case["figure"])}
    monkeypatch.setattr(switch_check, "simulate", simulate)


def check(tmp_path, path):
    return switch_check.check(path, tmp_path / "netlist", tmp_path / "runs", workers=1)


def verdicts(rows):
    return {(row["cell"], row["figure"]): row["verdict"] for row in rows}


# LIMITS
@pytest.mark.parametrize("factor, passes", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_bottom_switch_limit_is_ten_percent(tmp_path, monkeypatch, factor, passes):
    fake_benches(monkeypatch, lambda cell, figure: 1.0 if cell == "top_switch" else factor)
    rows = check(tmp_path, prepare(tmp_path))
    assert len(rows) == 7
    for row in rows:
        if row["cell"] == "top_switch":
            assert row["verdict"] == "pass"
        else:
            assert (row["verdict"] == "pass") == passes, row
            assert row["error"] == pytest.approx(factor - 1, abs=1e-9)


@pytest.mark.parametrize("factor, passes", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_top_switch_limit_is_fifteen_percent(tmp_path, monkeypatch, factor, passes):
    fake_benches(monkeypatch, lambda cell, figure: factor if cell == "top_switch" else 1.0)
    rows = check(tmp_path, prepare(tmp_path))
    top = [row for row in rows if row["cell"] == "top_switch"]
    assert len(top) == 1
    assert (top[0]["verdict"] == "pass") == passes
    assert all(row["verdict"] == "pass" for row in rows if row["cell"] != "top_switch")


@pytest.mark.parametrize("predicted, simulated, words", [
    (1000.0, 0.0, "simulation is 0 ohm"),
    (0.0, 1000.0, "prediction is 0 ohm"),
    (1000.0, math.nan, "simulation is NaN"),
    (math.nan, 1000.0, "prediction is NaN"),
    (None, 1000.0, "no prediction"),
    (1000.0, None, "no simulation"),
    (1000.0, -1000.0, "simulation is -1000 ohm"),
])
def test_zero_nan_or_missing_value_fails(predicted, simulated, words):
    error, verdict = switch_check.judge(predicted, simulated, LIMITS["bottom"])
    assert error is None
    assert verdict.startswith("fail") and words in verdict


def test_zero_prediction_in_the_record_fails_its_row(tmp_path, monkeypatch):
    data = record()
    data["bottom_switch_cells"][1]["on_resistance"]["ref_n"]["ohm"] = 0.0
    monkeypatch.setattr(switch_check, "simulate", lambda case, netlist, folder: {
        switch_check.PRINTED[case["figure"]]: case["predicted"] or 500.0})
    found = verdicts(check(tmp_path, prepare(tmp_path, data)))
    assert found.pop(("bottom_switch_2", "ref_n")) == "fail: prediction is 0 ohm"
    assert set(found.values()) == {"pass"}


def test_nan_from_the_bench_fails_its_row(tmp_path, monkeypatch):
    fake_benches(monkeypatch, lambda cell, figure: math.nan if figure == "vin" and cell == "bottom_switch_1" else 1.0)
    found = verdicts(check(tmp_path, prepare(tmp_path)))
    assert found.pop(("bottom_switch_1", "vin")) == "fail: simulation is NaN"
    assert set(found.values()) == {"pass"}


# INPUTS
def test_missing_record_is_named(tmp_path):
    path = tmp_path / "sar_adc.json"
    with pytest.raises(SwitchCheckError, match=re.escape(f"{path}: cannot be read")):
        check(tmp_path, path)


def test_garbled_record_is_named(tmp_path):
    path = tmp_path / "sar_adc.json"
    path.write_text('{"bottom_switch_cells": [')
    with pytest.raises(SwitchCheckError, match=re.escape(f"{path}: not valid JSON")):
        check(tmp_path, path)


def test_record_without_on_resistance_is_named(tmp_path):
    data = record()
    del data["bottom_switch_cells"][0]["on_resistance"]
    path = prepare(tmp_path, data)
    with pytest.raises(SwitchCheckError, match=re.escape(f"{path}: bottom_switch_1 has no on_resistance")):
        check(tmp_path, path)


def test_record_without_the_top_switch_supply_is_named(tmp_path):
    data = record()
    del data["top_switch"]["on_resistance"]["vdd"]
    path = prepare(tmp_path, data)
    with pytest.raises(SwitchCheckError, match=re.escape(f"{path}: top_switch.on_resistance has no vdd")):
        check(tmp_path, path)


def test_record_without_bottom_cells_is_named(tmp_path):
    path = prepare(tmp_path)
    data = record()
    del data["bottom_switch_cells"]
    path.write_text(json.dumps(data))
    with pytest.raises(SwitchCheckError, match=re.escape(f"{path}: record has no bottom_switch_cells")):
        check(tmp_path, path)


def test_missing_netlist_is_named(tmp_path):
    path = prepare(tmp_path)
    missing = tmp_path / "netlist/bottom_switch_2.spice"
    missing.unlink()
    with pytest.raises(SwitchCheckError, match=re.escape(f"{missing}: no netlist")):
        check(tmp_path, path)


def test_netlist_of_another_record_is_refused(tmp_path):
    path = prepare(tmp_path)
    data = record()
    data["top_switch"]["sizes"]["top"]["fingers"] += 1
    path.write_text(json.dumps(data))
    with pytest.raises(SwitchCheckError, match="top_switch.spice: not the netlist of the record's top_switch"):
        check(tmp_path, path)


# BENCH OUTPUT
def test_garbled_bench_line_is_named():
    output = "ron_vin_ohm = 1.2e+03\nron_ref_p_ohm = 4.9e+03.5\n"
    with pytest.raises(SwitchCheckError, match=re.escape("run/bench.log: unparsed line 'ron_ref_p_ohm = 4.9e+03.5'")):
        switch_check.figures(output, "run/bench.log")


def test_figure_without_a_value_is_named():
    with pytest.raises(SwitchCheckError, match="unparsed line 'ron_ohm ='"):
        switch_check.figures("ron_ohm =\n", "run/bench.log")


def test_garbled_bench_output_fails_every_row_of_that_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "ron_vin_ohm = 12k\n")
    rows = check(tmp_path, prepare(tmp_path))
    assert rows and all(row["verdict"].startswith("fail") for row in rows)
    assert "unparsed line 'ron_vin_ohm = 12k'" in rows[0]["verdict"]


def test_run_error_fails_the_row(tmp_path, monkeypatch):
    def run(deck, folder, name):
        raise ngspice.NgspiceError(f"{folder}/{name}.log: ngspice exit 1")
    monkeypatch.setattr(ngspice, "run", run)
    rows = check(tmp_path, prepare(tmp_path))
    assert all(row["verdict"].startswith("fail") and "ngspice exit 1" in row["verdict"] for row in rows)


def test_figure_missing_from_the_log_fails_the_row(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "ron_vin_ohm = 1591\nron_ref_p_ohm = 4933\n")
    found = verdicts(check(tmp_path, prepare(tmp_path)))
    assert found[("bottom_switch_1", "ref_n")].startswith("fail: no ron_ref_n_ohm")
    assert found[("top_switch", "ron")].startswith("fail: no ron_ohm")


def test_deck_names_the_cell_corner_temperature_supply_and_bias(tmp_path):
    point = {"corner": "mos_ss", "temperature": -40.0, "vdd": 1.08, "vin_fraction": 0.25}
    text = switch_check.deck("bottom", "bottom_switch_1", tmp_path / "bottom_switch_1.spice", point)
    lines = text.splitlines()
    assert lines[0] == "bottom-plate switch on-resistance at one bias point"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08 vin_fraction=0.25" in lines
    assert not re.search(r"\bCELL\b", text)
    assert len(re.findall(r" bottom_switch_1$", text, re.MULTILINE)) == 4


# COMMAND
def test_command_prints_a_line_a_row_and_exits_one_on_a_failed_row(tmp_path, monkeypatch, capsys):
    path = prepare(tmp_path)
    fake_benches(monkeypatch, lambda cell, figure: 1.2 if figure == "ref_p" and cell == "bottom_switch_2" else 1.0)
    report = tmp_path / "switch_ron.md"
    code = switch_check.main(["--record", str(path), "--netlists", str(tmp_path / "netlist"),
                              "--runs", str(tmp_path / "runs"), "--report", str(report)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert len([line for line in lines if line.startswith(("bottom_switch", "top_switch"))]) == 7
    assert "bottom_switch_2 ref_p" in [line for line in lines if "fail" in line][0]
    text = report.read_text()
    assert "failed: 1" in text and "| bottom_switch_2 | ref_p |" in text


def test_command_exits_zero_when_every_row_passes(tmp_path, monkeypatch):
    path = prepare(tmp_path)
    fake_benches(monkeypatch, lambda cell, figure: 1.0)
    assert switch_check.main(["--record", str(path), "--netlists", str(tmp_path / "netlist"),
                              "--runs", str(tmp_path / "runs"), "--report", str(tmp_path / "r.md")]) == 0


def test_command_exits_two_on_a_missing_record(tmp_path, capsys):
    path = tmp_path / "sar_adc.json"
    code = switch_check.main(["--record", str(path), "--netlists", str(tmp_path), "--runs", str(tmp_path / "runs"),
                              "--report", str(tmp_path / "r.md")])
    assert code == 2
    assert str(path) in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


# AGAINST A DIRECT OPERATING POINT
def direct_currents(folder, sizes, point):
    """Drain currents of the devices alone: both halves of the VIN gate with the plate VDS above
    VIN (a) and below it (b), and the drivers at the bias the prediction names."""
    vdd, vin = point["vdd"], point["vin_fraction"] * point["vdd"]
    # role: drain, gate, source, bulk
    biases = {
        "vin_n_a": (vin + VDS, vdd, vin, 0.0),
        "vin_p_a": (vin, 0.0, vin + VDS, vdd),
        "vin_n_b": (vin, vdd, vin - VDS, 0.0),
        "vin_p_b": (vin - VDS, 0.0, vin, vdd),
        "ref_p": (vdd - VDS, 0.0, vdd, vdd),
        "ref_n": (VDS, vdd, 0.0, 0.0),
    }
    lines = ["* the switch devices alone", f".lib cornerMOSlv.lib {point['corner']}", f".temp {point['temperature']:g}"]
    for role, voltages in biases.items():
        size = sizes[role.removesuffix("_a").removesuffix("_b")]
        for terminal, voltage in zip("dgsb", voltages):
            lines.append(f"v{terminal}_{role} {terminal}_{role} 0 {voltage:.9g}")
        lines.append(f"x{role} d_{role} g_{role} s_{role} b_{role} sg13_lv_{size['type']} "
                     f"w={size['finger_um'] * size['fingers']:g}u l={size['length_um']:g}u ng={size['fingers']}")
    lines += [".control", "set num_threads=1", "set numdgt=9", "op"]
    lines += [f"print i(vs_{role})" for role in biases]
    lines += [".endc", ".end"]
    output = ngspice.run("\n".join(lines) + "\n", folder, "direct")
    currents = {}
    for role in biases:
        match = re.search(rf"^i\(vs_{role}\) = (\S+)$", output, re.MULTILINE)
        assert match, f"{folder}/direct.log: no current of {role}"
        currents[role] = abs(float(match.group(1)))
    return currents


# mos_ss, -40 C, 1.08 V. The NMOS carries the gate at a quarter of VDD and the PMOS at three quarters.
@pytest.mark.parametrize("fraction", [0.25, 0.75])
def test_bottom_bench_matches_a_direct_operating_point(tmp_path, fraction):
    data = record()
    cell = data["bottom_switch_cells"][0]
    point = {**cell["on_resistance"]["vin"], "vin_fraction": fraction}
    netlist = switches.write_switches(data, tmp_path / "netlist")[0]
    output = ngspice.run(switch_check.deck("bottom", cell["name"], netlist, point), tmp_path / "bench", "bench")
    bench = switch_check.figures(output, tmp_path / "bench/bench.log")

    current = direct_currents(tmp_path / "direct", cell["sizes"], point)
    hand = {
        "ron_vin_ohm": max(VDS / (current[f"vin_n_{side}"] + current[f"vin_p_{side}"]) for side in "ab"),
        "ron_ref_p_ohm": VDS / current["ref_p"],
        "ron_ref_n_ohm": VDS / current["ref_n"],
    }
    for name, value in hand.items():
        assert bench[name] == pytest.approx(value, rel=1e-3), name

    # the record's table prediction, made at a quarter of VDD, is within the check's limit
    if fraction != cell["on_resistance"]["vin"]["vin_fraction"]:
        return
    for figure in ("vin", "ref_p", "ref_n"):
        _, verdict = switch_check.judge(cell["on_resistance"][figure]["ohm"], bench[f"ron_{figure}_ohm"],
                                        LIMITS["bottom"])
        assert verdict == "pass", figure


def test_top_bench_reads_the_switch_at_its_bootstrapped_gate_drive(tmp_path):
    data = record()
    entry = data["top_switch"]
    point = entry["on_resistance"]
    netlist = switches.write_switches(data, tmp_path / "netlist")[-1]
    output = ngspice.run(switch_check.deck("top", "top_switch", netlist, point), tmp_path / "bench", "bench")
    bench = switch_check.figures(output, tmp_path / "bench/bench.log")
    assert 0.8 < bench["gate_drive"] < 1.0

    # the switch alone with its gate held where the bootstrap left it
    size = entry["sizes"]["top"]
    source, vdd = point["source_v"], point["vdd"]
    deck = "\n".join([
        "* top-plate switch alone", f".lib cornerMOSlv.lib {point['corner']}", f".temp {point['temperature']:g}",
        f"vd d 0 {source + VDS:.9g}", f"vg g 0 {source + bench['gate_drive'] * vdd:.9g}", f"vs s 0 {source:.9g}",
        f"xtop d g s 0 sg13_lv_nmos w={size['finger_um'] * size['fingers']:g}u l={size['length_um']:g}u "
        f"ng={size['fingers']}",
        ".control", "set num_threads=1", "set numdgt=9", "op", "print i(vs)", ".endc", ".end", ""])
    direct = ngspice.run(deck, tmp_path / "direct", "direct")
    current = float(re.search(r"^i\(vs\) = (\S+)$", direct, re.MULTILINE).group(1))
    assert bench["ron_ohm"] == pytest.approx(VDS / current, rel=0.01)


# WIRING OF THE LAYOUT
def test_top_bench_carries_the_wiring_that_the_capacitor_was_sized_with(tmp_path, monkeypatch):
    data = record()
    data["top_switch"]["bootstrap_capacitor"]["wiring_ff"] = {"gate": 2.5, "boot_top": 3.0}
    seen = {}

    def simulate(case, netlist, folder):
        seen[case["cell"]] = Path(netlist).read_text()
        return {switch_check.PRINTED[case["figure"]]: case["predicted"]}
    monkeypatch.setattr(switch_check, "simulate", simulate)
    rows = check(tmp_path, prepare(tmp_path, data))
    assert all(row["verdict"] == "pass" for row in rows)
    assert "cwire_gate" in seen["top_switch"] and "cwire_boot_top" in seen["top_switch"]
    assert all("cwire" not in text for cell, text in seen.items() if cell != "top_switch")

    # the build's netlist stays without them, and the report names the values
    assert "cwire" not in (tmp_path / "netlist/top_switch.spice").read_text()
    report = switch_check.write_report(rows, tmp_path / "report.md")
    assert "gate 2.5 fF, boot_top 3 fF" in report.read_text()


@pytest.mark.parametrize("wiring", [[2.5, 3.0], {"gate": -1.0}, {"drain": 1.0}])
def test_garbled_wiring_in_the_record_fails(tmp_path, wiring):
    data = record()
    data["top_switch"]["bootstrap_capacitor"]["wiring_ff"] = wiring
    with pytest.raises(SwitchCheckError, match="wiring"):
        check(tmp_path, prepare(tmp_path, data))
