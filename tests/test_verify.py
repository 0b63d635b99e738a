import json
import math
import os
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


@pytest.mark.parametrize("errors, order", [
    ([0.03, -0.07, 0.05], ["p1", "p2", "p0"]),
    ([0.05, -0.07, 0.03], ["p1", "p0", "p2"]),
    ([0.03, None, -0.05], ["p1", "p2", "p0"]),
    ([-0.05, 0.03, None], ["p2", "p0", "p1"]),
])
def test_worst_points_rank_in_either_order(errors, order):
    ranked = verify.ranked(rows_with(errors), 3)
    assert [row["point"]["label"] for _, row, _ in ranked] == order
    assert [row["point"]["label"] for _, row, _ in verify.ranked(rows_with(errors), 2)] == order[:2]


@pytest.mark.parametrize("id_error, gm_error, quantity", [(0.02, -0.04, "gm"), (-0.04, 0.02, "id"), (0.02, None, "gm")])
def test_larger_quantity_of_a_point_sets_its_rank(id_error, gm_error, quantity):
    row = {"point": {"label": "p0"}, "verdicts": {"id": (id_error, ""), "gm": (gm_error, "")}}
    assert verify.point_error(row)[1] == quantity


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


# REPORTS
def row(label, id_error, gm_error=0.0):
    point = {"label": label, "device": "sg13_lv_nmos", "type": "nmos", "finger_um": 1.0, "fingers": 1,
             "length_um": 0.13, "corner": CORNER, "temperature": TEMPERATURE, "vgs": 0.54, "vds": 0.6, "vsb": 0.0,
             "predicted": {"id": 1e-6 * (1 + id_error), "gm": 1e-5 * (1 + gm_error)}}
    simulated = {"id": 1e-6, "gm": 1e-5}
    verdicts = {quantity: verify.judge(point["predicted"][quantity], simulated[quantity]) for quantity in ("id", "gm")}
    return {"point": point, "simulated": simulated, "verdicts": verdicts}


def written(tmp_path, rows):
    verify.write_report(tmp_path / "accuracy.md", rows, "lookups.json", "pilar verify", tmp_path / "table.md")
    return (tmp_path / "accuracy.md").read_text(), (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("error, failed, above", [
    (0.1001, 1, 1), (0.0999, 0, 1), (-0.1001, 1, 1), (0.0501, 0, 1), (0.0499, 0, 0),
])
def test_report_counts_a_point_just_past_each_limit(tmp_path, error, failed, above):
    report, table = written(tmp_path, [row("switch.top_off", error), row("comparator.input", 0.001)])
    assert f"- points: 2, failed: {failed}" in report and f"- points: 2, failed: {failed}" in table
    assert f"- points above 5 %, half the limit: {above}" in report
    assert f"| switch.top_off | 1 | {failed} | {above} | {100 * abs(error):.2f} % |" in report
    assert f"worst error: {100 * abs(error):.2f} % (switch.top_off, id," in report


@pytest.mark.parametrize("errors", [(0.02, -0.07, 0.051), (0.051, -0.07, 0.02)])
def test_label_keeps_its_worst_point_in_either_order(errors):
    groups = verify.by_label([row("switch.top_off", error) for error in errors] + [row("comparator.input", 0.001)])
    assert groups["switch.top_off"] == {"points": 3, "failed": 0, "above_margin": 2, "worst": pytest.approx(0.07)}
    assert groups["comparator.input"]["worst"] == pytest.approx(0.001)


def test_short_report_holds_the_ten_worst_and_the_table_every_point(tmp_path):
    rows = [row(f"r{number}", 0.001 * number) for number in range(1, 13)]
    report, table = written(tmp_path, rows)
    worst = report.split("## Worst points", 1)[1]
    assert [f"| r{number} |" in worst for number in range(12, 0, -1)] == [True] * 10 + [False] * 2
    assert worst.index("| r12 |") < worst.index("| r3 |")
    assert all(f"| r{number} |" in table for number in range(1, 13))
    assert str(tmp_path / "table.md") in report


def test_report_whose_full_table_cannot_be_written_fails(tmp_path):
    (tmp_path / "build").write_text("a file where the table's folder should be\n")
    with pytest.raises(VerifyError, match="full table cannot be written"):
        verify.write_report(tmp_path / "accuracy.md", [row("p", 0.0)], "lookups.json", "pilar verify",
                            tmp_path / "build/table.md")
    assert not (tmp_path / "accuracy.md").exists()


def test_garbled_log_writes_neither_report(tmp_path):
    path = tmp_path / "lookups.json"
    path.write_text("{\"lookups\": [{\"device\": ")
    with pytest.raises(VerifyError, match="not valid JSON"):
        verify.verify(path, tmp_path / "accuracy.md", tmp_path / "runs")
    assert not (tmp_path / "accuracy.md").exists() and not (tmp_path / "runs" / verify.TABLE).exists()


# AGAINST NGSPICE
# The kit's PSP model adds a fixed 1e-15 S between drain and source once per instance, outside ide.
# At ss, -40 C it is a quarter of the off current of one 0.15 um NMOS finger at VDS = 0.6 V, and added
# per finger it would overstate four fingers by a fifth.
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_off_current_with_the_shunt_once_a_device_passes(tmp_path, kind):
    tables = lookup.Tables(SMALL_TABLE)
    for finger, fingers in ((0.15, 1), (0.15, 4), (1.0, 1), (1.0, 4)):
        tables.at(MosSize(kind, finger, fingers, 0.13), CORNER, TEMPERATURE, Bias(0.0, 0.6, 0.0),
                  label=f"off {finger:g} um x {fingers}")
    path = tables.write_log(tmp_path / "lookups.json")
    rows = verify.verify(path, tmp_path / "accuracy.md", tmp_path / "runs")
    assert len(rows) == 4 and not verify.failures(rows)
    assert max(abs(row["verdicts"]["id"][0]) for row in rows) < 0.01
    assert (tmp_path / "runs" / verify.TABLE).is_file()

    shunt = tables.corner(CORNER).shunt[kind] * 0.6
    errors = {row["point"]["label"]: (row["point"]["predicted"]["id"] - shunt) / row["simulated"]["id"] - 1
              for row in rows}
    if kind == "nmos":
        assert errors["off 0.15 um x 1"] < -0.15
    fingers = next(row for row in rows if row["point"]["label"] == "off 0.15 um x 4")
    assert (fingers["point"]["predicted"]["id"] + 3 * shunt) / fingers["simulated"]["id"] - 1 > 0.02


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
                     "--table", str(tmp_path / "build/points.md"), "--runs", str(tmp_path / "runs")])
    assert code == status
    assert f"1 points, {status} failed" in capsys.readouterr().out
    report = (tmp_path / "accuracy.md").read_text()
    assert f"failed: {status}" in report and f"failed: {status}" in (tmp_path / "build/points.md").read_text()
    assert f"--table {tmp_path / 'build/points.md'} --runs" in report
    cpus = ", ".join(str(cpu) for cpu in sorted(os.sched_getaffinity(0)))
    assert f"on CPUs {cpus}." in report
