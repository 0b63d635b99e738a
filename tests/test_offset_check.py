import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pilar import lookup, ngspice, offset_check, sizing
from pilar.offset_check import POINTS, TRIALS, OffsetCheckError
from pilar.sizing.devices import Devices
from pilar.sizing.worst import Point, SizingError
from pilar.spec import MosSize

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build/sizing/sar_adc.json"
TABLES = ROOT / "build/tables"
WIRING = {"dip": 7.0, "sa": 5.0, "buffer": 2.0, "output": 4.0}
RESOLUTION_MV = 0.1
SIZES = {
    "input": MosSize("nmos", 2.0, 6, 1.0, 4),
    "tail": MosSize("nmos", 2.0, 5, 0.13),
    "latch_n": MosSize("nmos", 2.0, 4, 0.26),
    "latch_p": MosSize("pmos", 2.0, 1, 0.26),
    "reset": MosSize("pmos", 1.0, 1, 0.13),
    "buffer_n": MosSize("nmos", 0.5, 1, 0.13),
    "buffer_p": MosSize("pmos", 1.0, 1, 0.13),
    "nand_n": MosSize("nmos", 1.0, 1, 0.13),
    "nand_p": MosSize("pmos", 1.0, 1, 0.13),
}


def record_sizes():
    record = sizing.load(RECORD)
    return record, sizing.comparator_sizes(record, str(RECORD))


def run_output(lines, temperature=27, transients=TRIALS[0]):
    analyses = [f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000"] * transients
    return "\n".join(analyses + lines) + "\n"


# JUDGEMENT
@pytest.mark.parametrize("predicted, passes", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_limit_is_fifteen_percent_of_the_monte_carlo_figure(predicted, passes):
    error, verdict = offset_check.judge(predicted, 1.0)
    assert error == pytest.approx(predicted - 1.0)
    assert (verdict == "pass") == passes, verdict


@pytest.mark.parametrize("predicted, simulated, words", [
    (1.0, 0.0, "Monte Carlo is 0 mV"),
    (0.0, 1.0, "prediction is 0 mV"),
    (1.0, math.nan, "Monte Carlo is NaN"),
    (math.nan, 1.0, "prediction is NaN"),
    (None, 1.0, "no prediction"),
    (1.0, None, "no Monte Carlo"),
])
def test_zero_nan_or_missing_sigma_fails(predicted, simulated, words):
    error, verdict = offset_check.judge(predicted, simulated)
    assert error is None
    assert verdict.startswith("fail") and words in verdict


# DECK
def test_deck_draws_the_corner_mismatch_with_its_seed():
    deck = offset_check.mc_deck(SIZES, POINTS["ff_hot_high"], WIRING, 17)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".lib cornerMOSlv.lib mos_ff_mismatch" in lines
    assert ".option seed=17" in lines
    assert ".temp 125" in lines
    assert "let low = -0.0103125" in lines and "let high = 0.0103125" in lines
    assert "  let low = -0.0825" in lines and "  let high = 0.0825" in lines
    assert "  while high - low gt 0.000120849609" in lines
    assert TRIALS == (8, 19)
    assert sum(line.startswith("xminp") for line in lines) == 4
    assert "cw_dip dip 0 7f" in lines and "cw_outn outn 0 4f" in lines


# RUN OUTPUT
@pytest.mark.parametrize("transients", TRIALS)
def test_offset_is_read_from_a_complete_run(transients):
    output = run_output(["offset_mv = -1.25e+00"], transients=transients)
    assert offset_check.read_offset(output, POINTS["tt"], "run") == -1.25


@pytest.mark.parametrize("output, words", [
    (run_output(["offset_mv = 1.2.3"]), "unparsed"),
    (run_output(["offset_mv = nan"]), "unparsed"),
    (run_output(["offset_mv ="]), "unparsed"),
    (run_output([]), "expected one offset_mv line"),
    (run_output(["offset_mv = 1", "offset_mv = 2"]), "expected one offset_mv line"),
    (run_output(["offset search failed: no flip between -75 and +75 mV"]), "no flip"),
    (run_output(["offset_mv = 1"], transients=TRIALS[0] - 1), "transients ran"),
    (run_output(["offset_mv = 1"], transients=TRIALS[0] + 1), "transients ran"),
    (run_output(["offset_mv = 1"], transients=TRIALS[1] + 1), "transients ran"),
    (run_output(["offset_mv = 1"], temperature=125), "instead of 27 C"),
], ids=["garbled", "nan", "empty", "missing", "twice", "no flip", "short", "long", "long fall-back",
        "wrong temperature"])
def test_bad_run_output_fails(output, words):
    with pytest.raises(OffsetCheckError, match=words):
        offset_check.read_offset(output, POINTS["tt"], "run")


def test_one_failed_seed_fails_the_monte_carlo(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        garbled = ".option seed=3\n" in deck
        return run_output(["offset_mv = 0.5?" if garbled else "offset_mv = 0.5"])
    monkeypatch.setattr(ngspice, "run", fake_run)
    assert offset_check.monte_carlo(SIZES, POINTS["tt"], WIRING, tmp_path, seeds=[1, 2], workers=1) == [0.5, 0.5]
    with pytest.raises(OffsetCheckError, match="seed_03"):
        offset_check.monte_carlo(SIZES, POINTS["tt"], WIRING, tmp_path, seeds=[1, 2, 3, 4], workers=2)


# INPUTS
def test_missing_record_fails_with_its_path(tmp_path):
    missing = tmp_path / "sar_adc.json"
    with pytest.raises(SizingError, match=r"sar_adc\.json: cannot be read .*run pilar size"):
        offset_check.check(missing, TABLES, tmp_path / "mismatch.json", tmp_path / "runs")
    assert offset_check.main(["--record", str(missing), "--runs", str(tmp_path / "runs"),
                              "--report", str(tmp_path / "offset_model.md")]) == 2
    assert not (tmp_path / "offset_model.md").exists()


# REPORT
def test_report_holds_every_case_and_a_failed_one_as_n_a(tmp_path):
    row = {"length_um": 0.13, "point": "tt", **POINTS["tt"].as_dict(), "sigma_mv": 3.9,
           "parts_mv": {"input": 3.7, "latch_n": 1.0, "latch_p": 0.2}, "mc_sigma_mv": 4.1, "mc_mean_mv": 0.3}
    rows = [{**row, "error": -0.0488, "verdict": "pass"},
            {**row, "length_um": 0.68, "mc_sigma_mv": None, "error": None, "verdict": "fail: no Monte Carlo"}]
    text = offset_check.write_report(rows, tmp_path / "offset_model.md").read_text()
    assert "seeds 1 to 40" in text and "Cases: 2, failed: 1, of which listed misses: 0." in text
    assert "| 0.13 | tt | 3.900 | 3.700 | 1.000 | 0.200 | 4.100 | 0.300 | -4.9 % | pass |" in text
    assert "| 0.68 | tt | 3.900 | 3.700 | 1.000 | 0.200 | n/a | 0.300 | n/a | fail: no Monte Carlo |" in text


def test_a_listed_miss_is_reported_but_does_not_fail_the_check(tmp_path):
    row = {"length_um": 0.13, "point": "ff_hot_high", **POINTS["ff_hot_high"].as_dict(), "sigma_mv": 2.4,
           "parts_mv": {"input": 2.1, "latch_n": 1.1, "latch_p": 0.2}, "mc_sigma_mv": 3.07, "mc_mean_mv": 0.4,
           "error": -0.218, "verdict": "fail: off by -21.8 %, limit 15 %", "listed": "the pair is under-predicted"}
    unlisted = {**row, "length_um": 0.68, "listed": None}
    assert offset_check.failed([row]) == [] and offset_check.listed([row]) == [row]
    assert offset_check.failed([row, unlisted]) == [unlisted]
    text = offset_check.write_report([row], tmp_path / "offset_model.md").read_text()
    assert "Cases: 1, failed: 1, of which listed misses: 1." in text
    assert "Listed miss at L = 0.13 um, ff_hot_high: the pair is under-predicted." in text
    assert "limit 15 % (listed miss) |" in text


def test_listed_misses_name_cases_the_check_runs():
    for length, point in offset_check.LISTED_MISSES:
        assert length in offset_check.LENGTHS_UM and point in offset_check.POINTS


# NGSPICE
def with_series_source(deck, volts):
    """INP of the comparator lowered by volts, so the bisection must read back volts more."""
    lines = deck.splitlines()
    gates = [index for index, line in enumerate(lines) if line.startswith("xminp")]
    assert gates and all(" inp " in lines[index] for index in gates)
    for index in gates:
        lines[index] = lines[index].replace(" inp ", " inp_dut ")
    lines.insert(lines.index(".control"), f"vseries inp inp_dut dc {volts:g}")
    return "\n".join(lines) + "\n"


def test_series_source_moves_the_offset_of_one_sample(tmp_path):
    record, sizes = record_sizes()
    point = POINTS["tt"]
    deck = offset_check.mc_deck(sizes, point, offset_check.wiring_of(record, RECORD), 1)
    shifts = [0.0, 5e-3, -5e-3, 20e-3, -20e-3]
    transients = {}

    def one(volts):
        folder = tmp_path / f"series_{1e3 * volts:+g}mv"
        output = ngspice.run(with_series_source(deck, volts) if volts else deck, folder, "offset")
        transients[volts] = output.count("Doing analysis")
        return offset_check.read_offset(output, point, folder)

    with ThreadPoolExecutor(3) as pool:
        plain, plus, minus, far_plus, far_minus = pool.map(one, shifts)
    assert plus > 0 > minus
    assert plus == pytest.approx(plain + 5, abs=RESOLUTION_MV)
    assert minus == pytest.approx(plain - 5, abs=RESOLUTION_MV)

    # 20 mV lies beyond the first span of 9.4 mV, so these two runs fall back to VDD / 16.
    assert far_plus == pytest.approx(plain + 20, abs=RESOLUTION_MV)
    assert far_minus == pytest.approx(plain - 20, abs=RESOLUTION_MV)
    assert transients == {0.0: TRIALS[0], 5e-3: TRIALS[0], -5e-3: TRIALS[0], 20e-3: TRIALS[1], -20e-3: TRIALS[1]}


@pytest.mark.parametrize("volts", [0.1, -0.1])
def test_sample_beyond_both_spans_fails(tmp_path, volts):
    # 100 mV in series with INP lies outside plus and minus VDD / 16 at 1.2 V
    record, sizes = record_sizes()
    point = POINTS["tt"]
    deck = offset_check.mc_deck(sizes, point, offset_check.wiring_of(record, RECORD), 1)
    output = ngspice.run(with_series_source(deck, volts), tmp_path, "offset")
    assert output.count("Doing analysis") == TRIALS[1]
    with pytest.raises(OffsetCheckError, match="no flip within plus and minus VDD / 16"):
        offset_check.read_offset(output, point, tmp_path)


def test_prediction_at_the_record_worst_point_is_the_record_figure(tmp_path):
    record, sizes = record_sizes()
    worst = next(item for item in record["requirements"] if item["name"] == "comparator.offset_sigma")
    point = Point(worst["corner"], worst["temperature"], worst["vdd"])
    devices = Devices(lookup.Tables(TABLES))
    devices.points = [point]
    found = offset_check.predicted(sizes, point, devices, record["comparator"]["mismatch"],
                                   offset_check.wiring_of(record, RECORD), tmp_path)
    assert found["sigma_mv"] == pytest.approx(worst["value"], rel=1e-3)
    assert math.sqrt(sum(value ** 2 for value in found["parts_mv"].values())) == pytest.approx(found["sigma_mv"])
