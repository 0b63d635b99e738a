from pathlib import Path

import numpy as np
import pytest

from pilar import logic_gaps
from pilar.logic_gaps import GapError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.32
LEVELS = {"half": SUPPLY / 2, "gate": SUPPLY}
RAMP = 50e-12
STEP = 1e-12
DROP = (("ref_b3", "off"),), (("zero3", "on"),)


def waves(**edges):
    """Vectors on a 1 ps grid from 0 to 10 ns; each control starts at its first level and ramps to
    each next level in 50 ps, the ramp centred on the edge's time."""
    time_axis = np.arange(0, 10e-9, STEP)
    found = {"time": time_axis}
    for node, (start, changes) in edges.items():
        points_t, points_v, level = [0.0], [start], start
        for instant, value in changes:
            points_t += [instant - RAMP / 2, instant + RAMP / 2]
            points_v += [level, value]
            level = value
        points_t.append(10e-9)
        points_v.append(level)
        found[f"v({node})"] = np.interp(time_axis, points_t, points_v)
    return found


def drop(ref_off, zero_on):
    return waves(ref_b3=(0, [(ref_off, SUPPLY)]), zero3=(0, [(zero_on, SUPPLY)]))


def gap(found, pair=DROP):
    return logic_gaps.pair_gap(found, LEVELS, pair[0], pair[1], 0, 10e-9)[2]


# GAPS AND LIMIT
def test_crossing_lies_between_samples():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 0.0])
    assert logic_gaps.crossings(time_axis, values, 0.25, True) == pytest.approx([1.25])
    assert logic_gaps.crossings(time_axis, values, 0.25, False) == pytest.approx([2.75])


def test_gap_just_past_the_limit_passes_and_just_inside_is_a_miss():
    past = ("end", 1, "pair", 0, 0, gap(drop(2e-9, 2.101e-9)))
    inside = ("end", 1, "pair", 0, 0, gap(drop(2e-9, 2.099e-9)))
    assert past[5] == pytest.approx(0.101e-9, abs=2e-12)
    assert inside[5] == pytest.approx(0.099e-9, abs=2e-12)
    assert logic_gaps.misses([past]) == []
    assert logic_gaps.misses([inside]) == [inside]


def test_wrong_order_is_a_negative_gap_and_a_miss():
    found = gap(drop(3e-9, 2e-9))
    assert found == pytest.approx(-1e-9, abs=2e-12)
    assert logic_gaps.order(found) == "wrong" and logic_gaps.order(0.2e-9) == "right"
    assert logic_gaps.misses([(1, "kind", "pair", 0, 0, found)])


def test_least_of_unequal_gaps_in_both_orders():
    wide = (1, "drop", "bit 5", 0, 0, 0.3e-9)
    narrow = (2, "drop", "bit 3", 0, 0, 0.2e-9)
    other = (1, "trial", "bit 2", 0, 0, 0.5e-9)
    assert logic_gaps.least([wide, narrow, other]) == [narrow, other]
    assert logic_gaps.least([narrow, other, wide]) == [narrow, other]


def test_glitch_of_the_later_control_counts_at_its_first_crossing():
    found = waves(ref_b3=(0, [(2e-9, SUPPLY)]), zero3=(0, [(1e-9, SUPPLY), (1.3e-9, 0), (3e-9, SUPPLY)]))
    assert gap(found) == pytest.approx(-1e-9, abs=2e-12)


def test_vin_gates_are_off_at_the_later_device_and_on_at_the_earlier():
    found = waves(sample=(SUPPLY, [(1e-9, 0), (6e-9, SUPPLY)]), sample_b=(0, [(1.4e-9, SUPPLY), (5.8e-9, 0)]),
                  zero_t=(0, [(2e-9, SUPPLY), (5e-9, 0)]))
    assert gap(found, (logic_gaps.VIN, (("zero_t", "on"),))) == pytest.approx(0.6e-9, abs=2e-12)
    assert gap(found, ((("zero_t", "off"),), logic_gaps.VIN_ON)) == pytest.approx(0.8e-9, abs=2e-12)


def test_top_plate_switch_is_read_at_vcm_plus_half_the_supply():
    found = waves(**{"xtop.gate": (1.8, [(1e-9, 0)]), "sample": (SUPPLY, [(1.5e-9, 0)]),
                     "sample_b": (0, [(1.5e-9, SUPPLY)])})
    at_first, _, found_gap = logic_gaps.pair_gap(found, LEVELS, (("top", "off"),), logic_gaps.VIN, 0, 10e-9)
    assert at_first == pytest.approx(1e-9 - RAMP / 2 + RAMP * (1.8 - SUPPLY) / 1.8, abs=2e-12)
    assert found_gap > 0


# MISSING INPUT
def test_missing_wave_fails():
    with pytest.raises(GapError, match=r"no vector v\(zero3\)"):
        gap(waves(ref_b3=(0, [(2e-9, SUPPLY)])))


def test_control_that_never_switches_fails():
    with pytest.raises(GapError, match="zero3 never turns on"):
        gap(waves(ref_b3=(0, [(2e-9, SUPPLY)]), zero3=(0, [])))


def test_switching_outside_the_window_fails():
    found = drop(2e-9, 2.5e-9)
    with pytest.raises(GapError, match="never turns"):
        logic_gaps.pair_gap(found, LEVELS, DROP[0], DROP[1], 0, 2.2e-9)


def test_run_that_ends_too_soon_or_lacks_times_fails(tmp_path):
    (tmp_path / "gaps_times.txt").write_text("supply = 1.32\nvcm = 0.66\nperiod = 4e-08\nstart1 = 5.6e-07\n"
                                            "start2 = 1.56e-06\nfinish = 2.0e-06\n")
    with pytest.raises(GapError, match="ends before conversion 2"):
        logic_gaps.times_of(tmp_path)
    (tmp_path / "gaps_times.txt").write_text("supply = 1.32\n")
    with pytest.raises(GapError):
        logic_gaps.figures(tmp_path)


# PAIRS
def test_pairs_of_a_dropping_and_a_keeping_conversion():
    times = {"period": 40e-9, "edge": 0.0}
    dropping = logic_gaps.pairs(times, (False,) * 8)
    keeping = logic_gaps.pairs(times, (True,) * 8)
    assert len(dropping) == 2 + 9 + 8 + 7 + 18 + 9 and len(keeping) == 2 + 9 + 7 + 18 + 9
    drops = [pair for pair in dropping if pair[0].startswith("drop")]
    assert [pair[3] / 40e-9 for pair in drops] == pytest.approx([8, 10, 12, 14, 16, 18, 20, 22])
    assert drops[0][1:3] == ((("ref_b7", "off"),), (("zero7", "on"),))
    released = [pair[1][0][0] for pair in keeping if pair[0].startswith("sampling starts: driver")]
    assert released == [f"ref_b{bit}" for bit in range(7, -1, -1)] + ["zero_t"]


def test_first_edge_after_start():
    assert logic_gaps.first_edge(560e-9, 40e-9) == pytest.approx(580e-9)
    assert logic_gaps.first_edge(575e-9, 40e-9) == pytest.approx(580e-9)


# BENCH
def test_bench_wires_the_block_in_the_generated_order():
    deck = (ROOT / "benches/logic_gaps.sp").read_text()
    pins = ("CLK COMP_CLK DECISION EOC SAMPLE SAMPLE_B START TOP_B ZERO_T D7 D6 D5 D4 D3 D2 D1 D0 REF_B7 REF_B6 "
            "REF_B5 REF_B4 REF_B3 REF_B2 REF_B1 REF_B0 ZERO7 ZERO6 ZERO5 ZERO4 ZERO3 ZERO2 ZERO1 ZERO0 VDD VSS")
    assert logic_gaps.instance_nodes(deck, "xlogic", "sar_logic") == pins.lower().split()
    assert logic_gaps.subckt_pins(f".subckt sar_logic {pins}\n.ends\n", "sar_logic") == pins.lower().split()
    with pytest.raises(GapError, match="no subcircuit"):
        logic_gaps.subckt_pins(".subckt other A\n.ends\n", "sar_logic")


def test_run_deck_puts_the_corner_first():
    deck = (ROOT / "benches/logic_gaps.sp").read_text()
    lines = logic_gaps.run_deck(deck, "ff_cold_high").splitlines()
    assert lines[0].endswith(", ff_cold_high")
    assert ".temp -40" in lines and ".param vdd=1.32" in lines and ".include cells.spice" in lines
    assert any(line.endswith("cornerMOSlv.lib mos_ff") for line in lines)
