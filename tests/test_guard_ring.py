import subprocess
import sys
from pathlib import Path

import pytest

from pilar.rules import guard_ring

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import guard_ring_cases as cases  # noqa: E402

INSIDE = 11.4 - 0.1 - cases.NMOS_SPAN  # right edge 0.1 um inside the hole
OUTSIDE = 12.0 + 0.1  # left edge 0.1 um beyond the outer edge

# case, limit, outcome (PASS or the finding kind)
DATASHEET = [
    ("closed ring, VSS, two devices", "loop has one hole", "PASS", cases.closed_ring),
    ("ring with 0.1 um gap", "loop has one hole", "open ring", cases.open_ring),
    ("ring split by a bar", "loop has one hole", "ring holes", cases.two_holes),
    ("device 0.1 um inside", "Activ in the hole", "PASS", lambda path: cases.device_at(path, INSIDE)),
    ("device 0.1 um outside", "Activ in the hole", "outside ring", lambda path: cases.device_at(path, OUTSIDE)),
    ("extra tie outside the loop", "Activ in the hole", "outside ring", cases.tie_outside),
    ("large ring closed, small open, small first", "largest tie is the ring", "PASS",
     lambda path: cases.largest_first(path, small_first=True, small_closed=False)),
    ("large ring closed, small open, large first", "largest tie is the ring", "PASS",
     lambda path: cases.largest_first(path, small_first=False, small_closed=False)),
    ("large ring open, small closed, small first", "largest tie is the ring", "open ring",
     lambda path: cases.largest_first(path, small_first=True, small_closed=True)),
    ("large ring open, small closed, large first", "largest tie is the ring", "open ring",
     lambda path: cases.largest_first(path, small_first=False, small_closed=True)),
    ("ring from ptap instances", "flat loop has one hole", "PASS", cases.hierarchical),
    ("VSS on Metal2 through Via1", "ring net carries VSS", "PASS", cases.labelled_on_metal2),
    ("ring labelled VDD", "ring net carries VSS", "not on VSS", lambda path: cases.closed_ring(path, label="VDD")),
    ("ring labelled vss", "ring net carries VSS", "not on VSS", lambda path: cases.closed_ring(path, label="vss")),
    ("ring without label", "ring net carries VSS", "not on VSS", lambda path: cases.closed_ring(path, label=None)),
    ("ring labelled VSS and VDD", "ring net carries VSS only", "shorted", cases.labelled_twice),
    ("ring labelled VSS twice", "ring net carries VSS only", "PASS", lambda path: cases.labelled_twice(path, "VSS")),
    ("VSS on an unconnected strap", "ring net carries VSS", "not on VSS", cases.labelled_apart),
    ("devices only", "a ring exists", "no ring", cases.no_ring),
    ("ring without contacts", "a ring exists", "no ring", cases.uncontacted),
    ("random bytes", "GDS reads", "unreadable", cases.garbled),
    ("GDS cut in half", "GDS reads", "unreadable", cases.truncated),
]


def kinds(result):
    return {finding.split(":", 1)[0] for finding in result.findings}


@pytest.mark.parametrize("case, limit, outcome, build", DATASHEET, ids=[row[0] for row in DATASHEET])
def test_datasheet(tmp_path, case, limit, outcome, build):
    result = guard_ring.check(build(tmp_path / "case.gds"))
    if outcome == "PASS":
        assert result.ok and not result.findings, result.findings
    else:
        assert not result.ok and outcome in kinds(result), result.findings


def test_missing_file(tmp_path):
    result = guard_ring.check(tmp_path / "absent.gds")
    assert not result.ok and kinds(result) == {"no input"}


def test_missing_cell(tmp_path):
    result = guard_ring.check(cases.closed_ring(tmp_path / "case.gds"), cell="absent_top")
    assert not result.ok and kinds(result) == {"no cell"}


# TWO CELLS IN ONE FILE

def file_order(path):
    data = path.read_bytes()
    return sorted(("good", "bad"), key=lambda name: data.index(b"\x06\x06" + name.encode()))


def test_pair_covers_both_file_orders(tmp_path):
    orders = {tuple(file_order(cases.pair(tmp_path / f"pair{flag}.gds", "good", "bad", flag))) for flag in (False, True)}
    assert orders == {("good", "bad"), ("bad", "good")}


@pytest.mark.parametrize("bad_first", [False, True], ids=["good created first", "bad created first"])
@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")], ids=["good checked first", "bad checked first"])
def test_two_cells(tmp_path, bad_first, order):
    path = cases.pair(tmp_path / "pair.gds", "good", "bad", bad_first)
    for cell in order:
        result = guard_ring.check(path, cell=cell)
        assert result.ok == (cell == "good"), (cell, result.findings)


# COMMAND LINE

def run(*args):
    return subprocess.run([sys.executable, "-m", "pilar.rules.guard_ring", *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_cli_pass(tmp_path):
    done = run(cases.closed_ring(tmp_path / "case.gds"))
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["guard_ring: PASS"]


@pytest.mark.parametrize("build, cell", [
    (cases.open_ring, "comparator"),
    (cases.closed_ring, "absent_top"),
    (cases.garbled, "comparator"),
    (None, "comparator"),
], ids=["open ring", "missing cell", "garbled", "missing file"])
def test_cli_fail(tmp_path, build, cell):
    path = tmp_path / "case.gds"
    if build is not None:
        build(path)
    done = run(path, "--cell", cell)
    lines = done.stdout.splitlines()
    assert done.returncode != 0
    assert lines and lines[-1].startswith("guard_ring: FAIL (")
    assert len(lines) >= 2


def test_exception_fails(tmp_path, monkeypatch):
    def crash(*args):
        raise ValueError("stop")

    monkeypatch.setattr(guard_ring, "_ring_net_labels", crash)
    result = guard_ring.check(cases.closed_ring(tmp_path / "case.gds"))
    assert not result.ok and kinds(result) == {"error"}
