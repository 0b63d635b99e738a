import json
import math
from pathlib import Path

import pytest

from pilar import cli, lookup, ngspice, verify
from pilar.lookup import Bias
from pilar.spec import MosSize
from pilar.verify import VerifyError

ROOT = Path(__file__).resolve().parents[1]
SMALL_TABLE = ROOT / "tests/cases/small_table"

# DR-2: ss, -40 C, VGS 0.54 V, VDS 0.6 V
CORNER, TEMPERATURE, BIAS = "mos_ss", -40, Bias(0.54, 0.6, 0.0)


# LIMIT
@pytest.mark.parametrize("predicted, fails", [
    (1.1001, True), (1.0999, False), (0.8999, True), (0.9001, False), (1.0, False),
])
def test_error_just_past_ten_percent_fails(predicted, fails):
    _, reason = verify.judge(predicted, 1.0)
    assert bool(reason) == fails


@pytest.mark.parametrize("predicted, simulated, words", [
    (math.nan, 1.0, "NaN"),
    (1.0, math.nan, "NaN"),
    (None, 1.0, "NaN or missing"),
    (math.inf, 1.0, "NaN"),
    (0.0, 0.0, "zero denominator"),
    (1e-9, 0.0, "zero denominator"),
])
def test_nan_and_zero_denominator_fail(predicted, simulated, words):
    error, reason = verify.judge(predicted, simulated)
    assert error is None
    assert words in reason


# WORST POINT
def rows_with(errors):
    return [{"point": {"label": f"p{n}"}, "verdicts": {"id": (error, ""), "gm": (0.0, "")}}
            for n, error in enumerate(errors)]


@pytest.mark.parametrize("errors, label", [
    ([0.01, -0.05], "p1"), ([-0.05, 0.01], "p0"), ([0.02, None], "p1"), ([None, 0.02], "p0"),
])
def test_worst_error_in_either_order(errors, label):
    _, row, quantity = verify.worst(rows_with(errors))
    assert (row["point"]["label"], quantity) == (label, "id")


# LOG AND OUTPUT
def test_missing_log_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot be read"):
        verify.read_log(tmp_path / "lookups.json")


@pytest.mark.parametrize("text, words", [
    ("{\"lookups\": [", "not valid JSON"),
    ("{\"lookups\": []}", "no lookups"),
    ("[1, 2]", "no lookups"),
    ("{\"lookups\": [{\"device\": \"sg13_lv_nmos\"}]}", "lookup 1 lacks"),
])
def test_garbled_log_fails(tmp_path, text, words):
    path = tmp_path / "lookups.json"
    path.write_text(text)
    with pytest.raises(VerifyError, match=words):
        verify.read_log(path)


def logged(tmp_path, size=MosSize("nmos", 1.0, 1, 0.13), **changes):
    tables = lookup.Tables(SMALL_TABLE)
    tables.at(size, CORNER, TEMPERATURE, BIAS, label="probe")
    tables.log[0].update(changes)
    return tables.write_log(tmp_path / "lookups.json")


@pytest.mark.parametrize("changes, words", [
    ({"device": "sg13_lv_pmos"}, "names device"),
    ({"type": "nokit"}, "names device"),
    ({"fingers": 0}, "0 fingers"),
    ({"fingers": 1.5}, "1.5 fingers"),
    ({"fingers": True}, "True fingers"),
    ({"temperature": "cold"}, "temperature = 'cold', not a number"),
    ({"vgs": None}, "vgs = None, not a number"),
])
def test_inconsistent_lookup_fails(tmp_path, changes, words):
    with pytest.raises(VerifyError, match=words):
        verify.read_log(logged(tmp_path, **changes))


def test_missing_or_garbled_current_fails():
    output = "i(vd_p0lo) = -1e-6\ni(vd_p0mid) = -1.1e-6\n"
    with pytest.raises(VerifyError, match="1 of 3 currents missing"):
        verify.currents(output, 1)
    with pytest.raises(VerifyError, match="unparsed"):
        verify.currents(output + "i(vd_p0hi) = -1.2e-6x\n", 1)


@pytest.mark.parametrize("line", [
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: no such vector i(vd_p0mid)",
])
def test_run_that_did_not_converge_or_erred_fails(tmp_path, line):
    with pytest.raises(ngspice.NgspiceError, match="run.log"):
        ngspice.check(f"Circuit: * probe\n{line}\n", tmp_path / "run.log")


# AGAINST NGSPICE
# DR-2 at ss, -40 C: a single 10 um finger predicted as ten times the 1 um finger carries about
# 2.7 times more current in ngspice, and a 0.15 um switch finger at VDS = 50 mV with its source at
# 0.54 V carries 30 % (NMOS) and 63 % (PMOS) less per um than the 1 um finger.
@pytest.mark.parametrize("kind, finger, fingers, bias, words", [
    ("nmos", 10.0, 10, BIAS, "one 10 um finger"),
    ("nmos", 0.15, 1, Bias(0.54, 0.05, 0.54), "one 0.15 um finger"),
    ("pmos", 0.15, 1, Bias(0.54, 0.05, 0.54), "one 0.15 um finger"),
])
def test_whole_fingers_pass_and_a_width_scaled_finger_fails(tmp_path, kind, finger, fingers, bias, words):
    tables = lookup.Tables(SMALL_TABLE)
    unit = tables.at(MosSize(kind, 1.0, 1, 0.13), CORNER, TEMPERATURE, bias, label="1 um finger")
    if fingers > 1:
        tables.at(MosSize(kind, 1.0, fingers, 0.13), CORNER, TEMPERATURE, bias, label="whole fingers")
    else:
        tables.at(MosSize(kind, finger, 1, 0.13), CORNER, TEMPERATURE, bias, label="whole fingers")
    scaled = dict(tables.log[-1], label=words, finger_um=finger, fingers=1,
                  predicted={name: finger * unit[name] for name in ("id", "gm")})
    tables.log.append(scaled)
    path = tables.write_log(tmp_path / "lookups.json")

    rows = verify.verify(path, tmp_path / "accuracy.md", tmp_path / "runs")
    verdicts = {row["point"]["label"]: row["verdicts"] for row in rows}
    assert not any(reason for _, reason in verdicts["1 um finger"].values())
    assert not any(reason for _, reason in verdicts["whole fingers"].values())
    error, reason = verdicts[words]["id"]
    assert reason and abs(error) > 0.25
    report = (tmp_path / "accuracy.md").read_text()
    assert "failed: 1" in report and f"{words}, id" in report


def test_unswept_wide_finger_is_refused_by_the_lookup():
    with pytest.raises(lookup.QueryError, match="nothing is scaled by width"):
        lookup.Tables(SMALL_TABLE).at(MosSize("nmos", 10.0, 1, 0.13), CORNER, TEMPERATURE, BIAS)


def test_garbled_prediction_fails_and_is_reported(tmp_path):
    path = logged(tmp_path)
    data = json.loads(path.read_text())
    data["lookups"][0]["predicted"]["id"] = "1e-6"
    path.write_text(json.dumps(data))
    rows = verify.verify(path, tmp_path / "accuracy.md", tmp_path / "runs")
    assert verify.failures(rows) and "id: NaN or missing value" in (tmp_path / "accuracy.md").read_text()


@pytest.mark.parametrize("scale, status", [(1.0, 0), (1.2, 1)])
def test_command_fails_when_a_point_is_off(tmp_path, capsys, scale, status):
    path = logged(tmp_path)
    data = json.loads(path.read_text())
    data["lookups"][0]["predicted"]["gm"] *= scale
    path.write_text(json.dumps(data))
    code = cli.main(["verify", "--log", str(path), "--report", str(tmp_path / "accuracy.md"),
                     "--runs", str(tmp_path / "runs")])
    assert code == status
    assert f"1 points, {status} failed" in capsys.readouterr().out
    assert f"failed: {status}" in (tmp_path / "accuracy.md").read_text()
