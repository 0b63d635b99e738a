import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import sizing_benchmark  # noqa: E402

POINTS = ("mos_ff_125_1.32", "mos_ff_125_1.08", "mos_ss_125_1.08")
DESIGNS = ("input4_l0.7_tail2_latch2_2", "input4_l1_tail4_latch2_2")
REPORT_HEAD = [
    "# Accuracy of the table lookups",
    "",
    "- points: {points}, failed: {failed}",
    "- worst error: 0.34 % (comparator.input, gm, mos_ss, -40 C, VGS 0.54 V, VDS 0.54 V, VSB 0 V)",
    "",
    "| Label | Device | Finger x count | L (um) | Corner | T (C) | VGS | VDS | VSB "
    "| ID predicted | ID simulated | ID error | gm predicted | gm simulated | gm error | Verdict |",
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
]


def record(runs=6):
    return {"format": 1, "comparator": {"search": {"gain_runs": runs, "limit_mv": 1.5}}}


def write_json(path, data):
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def run(folder, name, begin, seconds):
    folder.mkdir(parents=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("* deck\n.end\n")
    log.write_text("done\n")
    os.utime(deck, (begin, begin))
    os.utime(log, (begin + seconds, begin + seconds))


def sizing_runs(folder):
    """Three conditions of two designs, two runs at a time, and one bootstrap run."""
    start = 1000.0
    for design in DESIGNS:
        for index, point in enumerate(POINTS):
            run(folder / "latch_gain" / design / point, "latch_gain", start + 5 * (index // 2), 4.0)
        start += 20.0
    run(folder / "bootstrap_1", "bench", start, 1.0)


def accuracy_report(path, verdicts, points=None, failed=None):
    points = len(verdicts) if points is None else points
    failed = sum(verdict != "pass" for verdict in verdicts) if failed is None else failed
    rows = [f"| p{number} | sg13_lv_nmos | 2 um x 6 | 1 | mos_tt | -40 | 0.54 | 0.54 | 0 | 1e-4 | 1e-4 | +0.01 % "
            f"| 1e-3 | 1e-3 | +0.01 % | {verdict} |" for number, verdict in enumerate(verdicts, 1)]
    path.write_text("\n".join(REPORT_HEAD).format(points=points, failed=failed) + "\n" + "\n".join(rows) + "\n")
    return path


def facts(sizing_seconds=41.2, latch_seconds=30.5):
    return {
        "command": "studies/sizing_benchmark.py", "date": "then", "commit": "abc1234-dirty", "cores": 2,
        "ngspice": "45", "load_start": "0.10 0.20 0.30", "load_end": "1.00 0.50 0.40",
        "sizing": {"command": ".venv/bin/pilar size specs/sar_adc.toml", "seconds": sizing_seconds,
                   "record": "out/sar_adc.json", "log": "out/lookups.json", "lookups": 362, "runs": 11,
                   "latch": {"runs": 10, "designs": 3, "shortest": 5.5, "longest": 7.26,
                             "seconds": latch_seconds}},
        "verify": {"command": ".venv/bin/pilar verify", "seconds": 3.2, "report": "out/accuracy.md", "points": 362,
                   "failed": 0, "runs": 15},
    }


# SIZING RECORD AND LOOKUP LOG
def test_record_and_log_with_every_field(tmp_path):
    assert sizing_benchmark.gain_runs(write_json(tmp_path / "sar_adc.json", record(6))) == 6
    log = write_json(tmp_path / "lookups.json", {"kit": "ihp-sg13g2", "lookups": [{"label": "a"}, {"label": "b"}]})
    assert sizing_benchmark.lookup_count(log) == 2


@pytest.mark.parametrize("data, message", [
    ({"format": 1}, "no comparator.search.gain_runs"),
    ({"comparator": {"search": {}}}, "no comparator.search.gain_runs"),
    (record(0), "comparator.search.gain_runs is 0, not a count of 1 or more"),
    (record("6"), "comparator.search.gain_runs is '6', not a count"),
    (record(True), "comparator.search.gain_runs is True, not a count"),
], ids=["no comparator", "no count", "zero", "text", "boolean"])
def test_record_without_gain_runs_fails(tmp_path, data, message):
    path = write_json(tmp_path / "sar_adc.json", data)
    with pytest.raises(sizing_benchmark.StudyError, match=f"sar_adc.json: {message}"):
        sizing_benchmark.gain_runs(path)


@pytest.mark.parametrize("data, message", [
    ({"kit": "ihp-sg13g2"}, "no lookups"),
    ({"lookups": []}, "lookups is not a list of at least one lookup"),
    ({"lookups": {"a": 1}}, "lookups is not a list of at least one lookup"),
], ids=["missing", "empty", "not a list"])
def test_log_without_lookups_fails(tmp_path, data, message):
    path = write_json(tmp_path / "lookups.json", data)
    with pytest.raises(sizing_benchmark.StudyError, match=f"lookups.json: {message}"):
        sizing_benchmark.lookup_count(path)


@pytest.mark.parametrize("text, message", [
    ('{"comparator": {"search": {', "not valid JSON"),
    ("", "not valid JSON"),
    ("[1, 2]", "not a JSON object"),
], ids=["cut short", "empty", "list"])
def test_garbled_json_fails(tmp_path, text, message):
    path = write_json(tmp_path / "sar_adc.json", text)
    with pytest.raises(sizing_benchmark.StudyError, match=f"sar_adc.json: {message}"):
        sizing_benchmark.gain_runs(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing_benchmark.StudyError, match="lookups.json: cannot be read"):
        sizing_benchmark.lookup_count(tmp_path / "lookups.json")


# RUN FOLDERS
def test_latch_gain_runs_are_counted_and_timed(tmp_path):
    sizing_runs(tmp_path)
    assert len(sizing_benchmark.run_folders(tmp_path)) == 7
    latch = sizing_benchmark.latch_gain_runs(tmp_path, 6)
    assert latch["runs"] == 6 and latch["designs"] == 2
    assert latch["seconds"] == pytest.approx(20.0 + 9.0)
    assert latch["shortest"] == latch["longest"] == pytest.approx(4.0)


@pytest.mark.parametrize("expected", [5, 7])
def test_runs_on_disk_and_in_the_record_must_agree(tmp_path, expected):
    sizing_runs(tmp_path)
    with pytest.raises(sizing_benchmark.StudyError, match=f"6 latch-gain runs on disk, {expected} in the record"):
        sizing_benchmark.latch_gain_runs(tmp_path, expected)


def test_run_without_a_log_fails(tmp_path):
    sizing_runs(tmp_path)
    (tmp_path / "latch_gain" / DESIGNS[1] / POINTS[0] / "latch_gain.log").unlink()
    with pytest.raises(sizing_benchmark.StudyError, match="latch_gain.sp: no log"):
        sizing_benchmark.run_folders(tmp_path)


@pytest.mark.parametrize("make", [False, True], ids=["no folder", "empty folder"])
def test_no_runs_fails(tmp_path, make):
    folder = tmp_path / "sizing"
    if make:
        folder.mkdir()
    with pytest.raises(sizing_benchmark.StudyError, match="sizing: no"):
        sizing_benchmark.run_folders(folder)


# VERIFY REPORT
def test_verify_counts_with_every_field(tmp_path):
    path = accuracy_report(tmp_path / "accuracy.md", ["pass", "pass", "id: off by +12.0 %"])
    assert sizing_benchmark.verify_counts(path) == (3, 1)


@pytest.mark.parametrize("verdicts, points, failed, message", [
    (["pass", "pass"], 3, None, "3 points in the summary, 2 rows"),
    (["pass", "gm: zero denominator"], None, 0, "0 failed in the summary, 1 not passed in the table"),
    ([], 0, 0, "0 points in the summary"),
], ids=["short table", "failures disagree", "no points"])
def test_disagreeing_verify_report_fails(tmp_path, verdicts, points, failed, message):
    path = accuracy_report(tmp_path / "accuracy.md", verdicts, points, failed)
    with pytest.raises(sizing_benchmark.StudyError, match=f"accuracy.md: {message}"):
        sizing_benchmark.verify_counts(path)


def test_verify_report_without_summary_fails(tmp_path):
    path = accuracy_report(tmp_path / "accuracy.md", ["pass"])
    path.write_text(path.read_text().replace("- points: 1, failed: 0\n", ""))
    with pytest.raises(sizing_benchmark.StudyError, match="no line of points and failures"):
        sizing_benchmark.verify_counts(path)


def test_missing_verify_report_fails(tmp_path):
    with pytest.raises(sizing_benchmark.StudyError, match="accuracy.md: cannot be read"):
        sizing_benchmark.verify_counts(tmp_path / "accuracy.md")


# COMMANDS
def test_command_is_timed(tmp_path):
    seconds = sizing_benchmark.run_step([sys.executable, "-c", "print('done')"], tmp_path / "step.log",
                                        cwd=tmp_path)
    assert seconds > 0
    assert (tmp_path / "step.log").read_text() == "done\n"


def test_failed_command_fails_with_its_last_line(tmp_path):
    command = [sys.executable, "-c", "import sys; print('pilar: no tables'); sys.exit(2)"]
    with pytest.raises(sizing_benchmark.StudyError, match=r"step.log: .* exit 2 \(pilar: no tables\)"):
        sizing_benchmark.run_step(command, tmp_path / "step.log", cwd=tmp_path)


def test_command_that_cannot_start_fails(tmp_path):
    with pytest.raises(sizing_benchmark.StudyError, match="cannot be started"):
        sizing_benchmark.run_step([str(tmp_path / "pilar")], tmp_path / "step.log", cwd=tmp_path)


def test_command_past_its_time_fails(tmp_path):
    command = [sys.executable, "-c", "import time; time.sleep(30)"]
    with pytest.raises(sizing_benchmark.StudyError, match="timed out after 1 s"):
        sizing_benchmark.run_step(command, tmp_path / "step.log", cwd=tmp_path, timeout=1)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(sizing_benchmark.StudyError, match="no gm/ID tables"):
        sizing_benchmark.check_inputs(tmp_path)
    (tmp_path / "build" / "tables").mkdir(parents=True)
    (tmp_path / "build" / "tables" / "mos_tt.npz").write_bytes(b"")
    with pytest.raises(sizing_benchmark.StudyError, match="no mismatch record"):
        sizing_benchmark.check_inputs(tmp_path)


@pytest.mark.parametrize("script, message", [
    ("import sys; print('pilar: no comparator meets the decision time'); sys.exit(2)",
     r"exit 2 \(pilar: no comparator meets the decision time\)"),
    ("print('wrote nothing')", "sar_adc.json: cannot be read"),
], ids=["failed", "no record"])
def test_study_writes_no_report_when_the_sizing_fails(monkeypatch, tmp_path, script, message):
    fake = tmp_path / "pilar"
    fake.write_text(f"#!{sys.executable}\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setattr(sizing_benchmark, "PILAR", str(fake))
    monkeypatch.setattr(sizing_benchmark, "check_inputs", lambda root: None)
    monkeypatch.setattr(sizing_benchmark.ngspice, "version", lambda: "45")
    with pytest.raises(sizing_benchmark.StudyError, match=message):
        sizing_benchmark.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "report.md")])
    assert not (tmp_path / "report.md").exists()


# REPORT
@pytest.mark.parametrize("seconds, verdict", [(24.0, "met the 30 s target with 6.0 s to spare"),
                                              (41.2, "missed the 30 s target by 11.2 s, taking 1.4 times as long")])
def test_target_sentence(seconds, verdict):
    assert verdict in sizing_benchmark.target_sentence(seconds)


def test_report_holds_both_steps(tmp_path):
    path = sizing_benchmark.write_report(tmp_path / "report.md", facts())
    text = path.read_text()
    assert "at commit abc1234-dirty, with 2 CPUs" in text
    assert "| Sizing | `.venv/bin/pilar size specs/sar_adc.toml` | 41.2 |" in text
    assert "from 11 ngspice runs, 10 of them latch-gain runs, with 362 lookups" in text
    assert "| 362 points checked in 15 ngspice runs, 0 failed, in `out/accuracy.md` |" in text
    assert "missed the 30 s target by 11.2 s" in text
    assert "one run per condition on 3 designs of the search" in text
    assert "A single run took 5.5 to 7.3 s, and the runs of a design share the 2 CPUs." in text
    assert "30.5 s from the first deck written to the last log closed, 74 % of the sizing, so they dominate" in text
    assert not (tmp_path / "report.md.partial").exists()


def test_report_says_when_the_latch_gain_runs_do_not_dominate(tmp_path):
    text = sizing_benchmark.write_report(tmp_path / "report.md", facts(20.0, 8.0)).read_text()
    assert "met the 30 s target" in text
    assert "so they do not dominate it. The other 12.0 s" in text
