import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import table_benchmark  # noqa: E402

GRID = {
    "finger_um": [0.15, 1.0],
    "length_um": [0.13, 0.5, 2.0],
    "temperature": [-40.0, 125.0],
    "vsb": [0.0, 1.0],
    "vds": [0.0, 1.32],
    "vgs": [0.0, 1.32],
}
CORNERS = ("mos_tt", "mos_ss")


def row(id_error, gm_error, length=0.5, label="p1"):
    return {"point": {"label": label, "length_um": length},
            "verdicts": {"id": (id_error, ""), "gm": (gm_error, "")}}


def table(path, meta):
    np.savez(path, meta=np.array(meta if isinstance(meta, str) else json.dumps(meta)), id=np.zeros(2))
    return path


# CORES
@pytest.mark.parametrize("cores, cores_ok, sweeping", [(2, False, True), (1, False, True), (8, True, True),
                                                       (8, False, False)])
def test_cores_accepted(cores, cores_ok, sweeping):
    table_benchmark.check_cores(cores, cores_ok, sweeping)


def test_sweep_on_more_cores_is_refused():
    with pytest.raises(table_benchmark.StudyError, match="3 CPUs in the affinity mask"):
        table_benchmark.check_cores(3, False, True)


def test_study_stops_before_anything_runs_on_too_many_cores(monkeypatch, tmp_path):
    monkeypatch.setattr(table_benchmark.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3})
    monkeypatch.setattr(table_benchmark, "run_sweep", lambda *args: pytest.fail("the sweep was started"))
    with pytest.raises(table_benchmark.StudyError, match="--cores-ok"):
        table_benchmark.main(["--out", str(tmp_path), "--report", str(tmp_path / "report.md")])
    assert not (tmp_path / "report.md").exists()


# SUMMARY
@pytest.mark.parametrize("sizes", [[0.01, 0.2, 0.05, 0.001, 0.04], [0.04, 0.001, 0.05, 0.2, 0.01]],
                         ids=["one order", "other order"])
def test_summary_of_unequal_errors(sizes):
    summary = table_benchmark.summarize(sizes)
    assert summary["points"] == 5
    assert summary["median"] == 0.04
    assert summary["p95"] == 0.2
    assert summary["max"] == 0.2
    assert summary["above"] == {0.03: 3, 0.10: 1}
    assert summary["unformed"] == 0


def test_percentile_is_the_nearest_rank():
    sizes = [index / 100 for index in range(1, 21)]
    for order in (sizes, sizes[::-1]):
        summary = table_benchmark.summarize(order)
        assert summary["p95"] == 0.19
        assert summary["median"] == pytest.approx(0.105)
        assert summary["max"] == 0.2


def test_unformed_error_is_counted_and_worst():
    rows = [row(0.01, 0.02), row(None, 0.01, label="p2"), row(-0.5, 0.0, label="p3")]
    sizes = table_benchmark.error_sizes(rows, "id")
    assert sizes == [0.01, math.inf, 0.5]
    summary = table_benchmark.summarize(sizes)
    assert summary["unformed"] == 1 and math.isinf(summary["max"])
    assert summary["above"][0.10] == 2
    assert [r["point"]["label"] for r in table_benchmark.worst_rows(rows, 2)] == ["p2", "p3"]


@pytest.mark.parametrize("reverse", [False, True], ids=["one order", "other order"])
def test_worst_rows_by_larger_of_id_and_gm(reverse):
    rows = [row(0.01, -0.09, label="a"), row(-0.2, 0.0, label="b"), row(0.03, 0.02, label="c"),
            row(0.0, 0.15, label="d"), row(0.001, 0.001, label="e")]
    if reverse:
        rows.reverse()
    assert [r["point"]["label"] for r in table_benchmark.worst_rows(rows, 3)] == ["b", "d", "a"]


@pytest.mark.parametrize("rows, message", [
    ([], "no verified points"),
    (None, "no verified points"),
    ([{"point": {}, "verdicts": {"gm": (0.1, "")}}], "no id verdict"),
    ([{"point": {}}], "no id verdict"),
    ([{"point": {}, "verdicts": {"id": 0.1}}], "garbled id verdict"),
    ([row("0.1", 0.0)], "garbled id error"),
    ([row(math.nan, 0.0)], "garbled id error"),
    ([row(True, 0.0)], "garbled id error"),
], ids=["empty", "none", "no id", "no verdicts", "bare number", "text", "nan", "bool"])
def test_garbled_rows_fail(rows, message):
    with pytest.raises(table_benchmark.StudyError, match=message):
        table_benchmark.error_sizes(rows, "id")


@pytest.mark.parametrize("sizes", [[], [math.nan], [-0.1]], ids=["empty", "nan", "negative"])
def test_garbled_sizes_fail(sizes):
    with pytest.raises(table_benchmark.StudyError):
        table_benchmark.summarize(sizes)


def test_accuracy_table_splits_on_and_off_grid_lengths():
    rows = [row(0.01, 0.01, length=0.5), row(0.2, 0.04, length=0.5), row(0.05, 0.05, length=0.61)]
    summaries = {(name, group): summary for name, group, summary in
                 table_benchmark.accuracy_table(rows, GRID["length_um"])}
    assert summaries[("ID", "every L")]["points"] == 3
    assert summaries[("ID", "on-grid L")]["max"] == 0.2
    assert summaries[("ID", "off-grid L")]["points"] == 1
    assert summaries[("gm", "on-grid L")]["above"][0.03] == 1


def test_accuracy_table_without_off_grid_points_fails():
    with pytest.raises(table_benchmark.StudyError, match="no off-grid L points"):
        table_benchmark.accuracy_table([row(0.01, 0.01, length=0.5)], GRID["length_um"])


# SWEEP METADATA
def test_sweep_records_read_seconds(tmp_path):
    for corner, seconds in zip(CORNERS, (48.5, 51)):
        table(tmp_path / f"{corner}.npz", {"sweep_seconds": seconds, "made": "then"})
    records = table_benchmark.sweep_records(tmp_path, CORNERS)
    assert [records[corner]["seconds"] for corner in CORNERS] == [48.5, 51.0]
    assert records["mos_tt"]["bytes"] == (tmp_path / "mos_tt.npz").stat().st_size


@pytest.mark.parametrize("content, message", [
    (None, "no table"),
    (b"PK\x03\x04 cut short", "unreadable metadata"),
    ("{not json", "unreadable metadata"),
    ({"made": "then"}, "metadata has no valid sweep_seconds"),
    ({"sweep_seconds": 0}, "metadata has no valid sweep_seconds"),
    ({"sweep_seconds": "48"}, "metadata has no valid sweep_seconds"),
    ([48.5], "metadata has no valid sweep_seconds"),
], ids=["missing", "truncated", "garbled json", "no seconds", "zero seconds", "text seconds", "not a dict"])
def test_bad_sweep_metadata_fails_naming_the_file(tmp_path, content, message):
    table(tmp_path / "mos_tt.npz", {"sweep_seconds": 48.5})
    path = tmp_path / "mos_ss.npz"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        table(path, content)
    with pytest.raises(table_benchmark.StudyError, match=f"mos_ss.npz: {message}"):
        table_benchmark.sweep_records(tmp_path, CORNERS)


def test_table_without_metadata_fails(tmp_path):
    np.savez(tmp_path / "mos_tt.npz", id=np.zeros(2))
    with pytest.raises(table_benchmark.StudyError, match="mos_tt.npz: unreadable metadata"):
        table_benchmark.sweep_records(tmp_path, ["mos_tt"])


# NGSPICE OUTPUT
def test_drain_current_is_read():
    output = "Circuit: * operating point\n\nNo. of Data Rows : 1\ni(vd) = -6.18086e-05\n"
    assert table_benchmark.drain_current(output, "op.log") == -6.18086e-05


@pytest.mark.parametrize("output, message", [
    ("", "0 lines of i\\(vd\\)"),
    ("i(vd) = -1e-5\ni(vd) = -2e-5\n", "2 lines"),
    ("i(vd) = garbage\n", "unparsed current line"),
    ("i(vd) = nan\n", "unparsed current line"),
], ids=["missing", "twice", "garbled", "not a number"])
def test_bad_drain_current_fails(output, message):
    with pytest.raises(table_benchmark.StudyError, match=f"op.log: {message}"):
        table_benchmark.drain_current(output, "op.log")


def test_pmos_deck_drives_negated_voltages():
    point = {"size": table_benchmark.MosSize("pmos", 0.3, 3, 0.5), "corner": "mos_ss", "temperature": -40.0,
             "bias": table_benchmark.Bias(0.8, 0.6, 0.2)}
    deck = table_benchmark.op_deck(point).splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert {"vg g 0 -0.8", "vd d 0 -0.6", "vb b 0 0.2"} <= set(deck)
    assert "xm d g 0 b sg13_lv_pmos w=0.9u l=0.5u ng=3" in deck
    assert "set num_threads=1" in deck


# PROC FILES
def test_peak_rss_in_bytes():
    assert table_benchmark.peak_rss("VmPeak:\t  900 kB\nVmHWM:\t  123456 kB\nVmRSS:\t 1000 kB\n") == 123456 * 1024


def test_missing_peak_rss_fails():
    with pytest.raises(table_benchmark.StudyError, match="no VmHWM"):
        table_benchmark.peak_rss("VmRSS:\t 1000 kB\n")


def test_garbled_load_average_fails(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("0.5\n")
    with pytest.raises(table_benchmark.StudyError, match="unparsed load average"):
        table_benchmark.load_average(path)
    with pytest.raises(table_benchmark.StudyError, match="cannot be read"):
        table_benchmark.load_average(tmp_path / "none")


# RANDOM POINTS
def test_points_repeat_with_the_seed_and_cover_every_case():
    points = table_benchmark.draw_points(GRID, CORNERS, 200, 1)
    assert points == table_benchmark.draw_points(GRID, CORNERS, 200, 1)
    assert points != table_benchmark.draw_points(GRID, CORNERS, 200, 2)
    cases = {(point["size"].type, point["corner"], point["temperature"]) for point in points}
    assert len(cases) == 2 * len(CORNERS) * len(GRID["temperature"])
    lengths = [point["size"].length_um for point in points]
    swept = [length for length in lengths if table_benchmark.on_grid(length, GRID["length_um"])]
    assert 50 < len(swept) < 150
    assert all(0.13 < length < 2.0 for length in lengths if length not in swept)
    for point in points:
        assert point["size"].finger_um in GRID["finger_um"]
        assert 1 <= point["size"].fingers <= 4
        assert 0.3 <= point["bias"].vgs <= 1.32
        assert 0.05 <= point["bias"].vds <= 1.32
        assert 0.0 <= point["bias"].vsb <= 0.8


def test_points_outside_the_grid_are_refused():
    narrow = dict(GRID, vsb=[0.0, 0.6])
    with pytest.raises(table_benchmark.StudyError, match="vsb from 0 to 0.8 V leaves"):
        table_benchmark.draw_points(narrow, CORNERS, 10, 1)
