import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import offset_shares  # noqa: E402


def ramp_output(first_positive, cycles=offset_shares.CYCLES):
    lines = ["dv                  =  -1.200000e+00"]
    for cycle in range(1, cycles + 1):
        lines.append(f"{cycle} {1.2 if first_positive is not None and cycle >= first_positive else -1.2}")
    return "\n".join(lines)


@pytest.mark.parametrize("first, expected", [(2, -9.7), (51, 0.1), (100, 9.9)])
def test_offset_from_first_positive_cycle(first, expected):
    assert offset_shares.offset_mv(ramp_output(first)) == pytest.approx(expected)


@pytest.mark.parametrize("output, message", [
    (ramp_output(None), "no positive decision"),
    (ramp_output(1), "first cycle already positive"),
    (ramp_output(50, cycles=99), "expected decisions"),
    (ramp_output(50).replace("\n80 1.2", "\n80 -1.2"), "erratic ramp"),
    (ramp_output(50).replace("\n7 -1.2", "\n7 nan?"), "unparsed"),
    (ramp_output(50).replace("\n7 -1.2", "\n7 nan"), "unparsed"),
    ("", "expected decisions"),
], ids=["never positive", "positive from the start", "missing cycle", "negative after positive", "garbled value", "not a number", "empty"])
def test_bad_ramp_fails(output, message):
    with pytest.raises(offset_shares.StudyError, match=message):
        offset_shares.offset_mv(output)


def test_only_group_keeps_the_group_drawn():
    netlist = (ROOT / "tests/cases/two_groups.spice").read_text()
    text = offset_shares.only_group(netlist, offset_shares.GROUPS["latch_n"])
    widths = [line for line in text.splitlines() if line.startswith("+ w=")]
    assert [("mm_ok=0" in line) for line in widths] == [True, False, False, True]


def test_every_instance_has_a_group():
    netlist = (ROOT / "tests/cases/two_groups.spice").read_text()
    assert offset_shares.ungrouped(netlist) == []
    assert offset_shares.ungrouped(netlist + "xmextra\n+ a b c d\n") == ["xmextra"]
