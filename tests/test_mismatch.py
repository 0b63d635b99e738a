import json
import math

import pytest

from pilar import mismatch

SAMPLES = 3


def output(values=None, drop=None, garble=None):
    """A run's printed draws: every instance of every geometry, each parameter on its own line."""
    lines = []
    for kind in ("nmos", "pmos"):
        model = f"sg13_lv_{kind}"
        for number in range(len(mismatch.GEOMETRIES) * SAMPLES):
            for parameter in mismatch.PARAMETERS:
                if drop == (kind, number, parameter):
                    continue
                value = (values or {}).get((kind, number, parameter), 1.0)
                text = "garbage" if garble == (kind, number, parameter) else f"{value:.6e}"
                lines.append(f"@n.x{kind}{number}.n{model}[{parameter}] = {text}")
    return "\n".join(lines) + "\n"


def test_deck_holds_every_instance_with_its_seed():
    deck = mismatch.deck(seed=5, samples=SAMPLES)
    assert ".option seed=5" in deck and "mos_tt_mismatch" in deck
    assert deck.count("sg13_lv_nmos w=") == deck.count("sg13_lv_pmos w=") == len(mismatch.GEOMETRIES) * SAMPLES


def test_coefficients_by_hand():
    # delvto -1, 0, +1 mV on a 2 um x 1 um instance: population sigma 0.8165 mV, times sqrt(2) um
    rows = [{"delvto": v * 1e-3, "factuo": 1 + v * 1e-3, "l": 1e-6 + v * 2e-9, "w": 2e-6 + v * 4e-9}
            for v in (-1, 0, 1)]
    found = mismatch.coefficients(rows, (2.0, 1, 1.0))
    sigma = math.sqrt(2 / 3)
    assert found["a_vt_mv_um"] == pytest.approx(sigma * math.sqrt(2))
    assert found["a_beta_pct_um"] == pytest.approx(0.1 * sigma * math.sqrt(2))
    assert found["sigma_l_nm"] == pytest.approx(2 * sigma)
    assert found["sigma_w_nm"] == pytest.approx(4 * sigma)


def test_draws_are_read_by_type_and_geometry():
    found = mismatch.draws(output({("pmos", SAMPLES, "delvto"): 2e-3}), SAMPLES)
    assert found[("pmos", mismatch.GEOMETRIES[1])][0]["delvto"] == pytest.approx(2e-3)
    assert len(found[("nmos", mismatch.GEOMETRIES[0])]) == SAMPLES


def test_missing_draw_fails_naming_the_instance():
    with pytest.raises(mismatch.MismatchError, match="no l of nmos instance 4"):
        mismatch.draws(output(drop=("nmos", 4, "l")), SAMPLES)


def test_garbled_draw_fails():
    with pytest.raises(mismatch.MismatchError, match="unparsed draw"):
        mismatch.draws(output(garble=("pmos", 0, "w")), SAMPLES)


def record(tmp_path, change=None):
    data = {"format": mismatch.FORMAT, "kit": "ihp-sg13g2",
            "devices": {kind: {name: 1.0 for name in mismatch.COEFFICIENTS} for kind in ("nmos", "pmos")}}
    if change:
        change(data)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(data))
    return path


def test_record_reads_back(tmp_path):
    assert mismatch.load(record(tmp_path))["devices"]["nmos"]["sigma_l_nm"] == 1.0


@pytest.mark.parametrize("change, words", [
    (lambda data: data.update(kit="nokit"), "not a mismatch record"),
    (lambda data: data["devices"].pop("pmos"), "no coefficients of pmos"),
    (lambda data: data["devices"]["nmos"].update(a_vt_mv_um=float("nan")), "a_vt_mv_um = nan"),
    (lambda data: data["devices"]["nmos"].update(sigma_w_nm=-0.1), "sigma_w_nm = -0.1"),
    (lambda data: data["devices"]["nmos"].update(sigma_l_nm="2"), "sigma_l_nm = '2'"),
])
def test_bad_record_fails(tmp_path, change, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.load(record(tmp_path, change))


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="run pilar mismatch"):
        mismatch.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(mismatch.MismatchError, match="not valid JSON"):
        mismatch.load(tmp_path / "garbled.json")
