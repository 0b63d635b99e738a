import statistics

import pytest

from pilar import dac_spread, ngspice
from pilar.dac_spread import SpreadError

from test_sar_loop import ROOT, ideal, text

BITS = 8
RECORD = ROOT / "tests/cases/sizing_record.json"


def kit_text():
    return (ngspice.models_path() / dac_spread.KIT_FILE).read_text()


def samples(folder, shares):
    """Sample folders whose LSB share of the whole array is each of shares."""
    for number, share in enumerate(shares, 1):
        weights = ideal()
        rest = sum(weights.values()) - weights["B0"]
        weights["B0"] = share * rest / (1 - share)
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text(weights))
    return folder


# KIT
def test_kit_sigma_is_one_percent_at_one_square_micron():
    assert dac_spread.kit_sigma(kit_text()) == pytest.approx(0.01, rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("agauss(1, 0.01,", "gauss(1, 0.01,", "no agauss sigma"),
    ("/sqrt(l*w*1e12)", "/sqrt(l*w)", "not scaled by 1/sqrt"),
    (".subckt cap_cmim", ".subckt cap_other", "no cap_cmim subcircuit"),
])
def test_changed_kit_model_fails(old, new, message):
    changed = kit_text().replace(old, new)
    assert changed != kit_text()
    with pytest.raises(SpreadError, match=message):
        dac_spread.kit_sigma(changed)


# SAMPLES
def test_spread_of_known_shares(tmp_path):
    shares = [1 / 256 * (1 + 0.005 * step) for step in (-2, -1, 0, 1, 2)]
    read = dac_spread.read_samples(samples(tmp_path, shares), BITS, 5)
    assert sorted(read.values()) == pytest.approx(sorted(shares), rel=1e-9, abs=0)
    assert dac_spread.spread(read) == pytest.approx(statistics.stdev(shares) / statistics.fmean(shares),
                                                    rel=1e-9, abs=0)


def test_wrong_sample_count_fails(tmp_path):
    samples(tmp_path, [1 / 256] * 39)
    with pytest.raises(SpreadError, match="39 mismatch samples, not 40"):
        dac_spread.read_samples(tmp_path, BITS, 40)


def test_garbled_sample_fails(tmp_path):
    samples(tmp_path, [1 / 256] * 3)
    (tmp_path / "tt_sample_2/run.log").write_text("weight_b0 = lots\n")
    with pytest.raises(SpreadError, match="not a number"):
        dac_spread.read_samples(tmp_path, BITS, 3)
    (tmp_path / "tt_sample_2/run.log").unlink()
    with pytest.raises(SpreadError, match="cannot be read"):
        dac_spread.read_samples(tmp_path, BITS, 3)


# JUDGEMENT
@pytest.mark.parametrize("ratio, ok", [(1.31, False), (1.29, True), (0.71, True), (0.69, False)])
def test_ratio_just_past_and_just_inside(ratio, ok):
    assert dac_spread.judge(ratio * 0.005, 0.005) == (pytest.approx(ratio), ok)


def test_samples_that_do_not_vary_fail(tmp_path, capsys):
    samples(tmp_path / "runs", [1 / 256] * 40)
    code = dac_spread.main(["--runs", str(tmp_path / "runs"), "--record", str(RECORD),
                            "--report", str(tmp_path / "spread.md")])
    assert code == 1
    assert "ratio 0.000" in capsys.readouterr().out


def test_missing_kit_file_fails(tmp_path, capsys):
    samples(tmp_path / "runs", [1 / 256] * 40)
    code = dac_spread.main(["--runs", str(tmp_path / "runs"), "--record", str(RECORD),
                            "--kit", str(tmp_path / "nokit.lib"), "--report", str(tmp_path / "spread.md")])
    assert code == 2
    assert "cannot be read" in capsys.readouterr().err
