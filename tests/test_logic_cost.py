import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import logic_cost  # noqa: E402

SUPPLY = 1.08


def write_waves(folder, codes, eoc=True):
    """A cost.txt whose outputs hold each frame's code from its EOC on."""
    time_axis = np.arange(0, 3.2e-6, 1e-9)
    columns = {"v(clk)": np.where((time_axis // 20e-9) % 2 == 1, SUPPLY, 0.0),
               "v(eoc)": np.full(time_axis.shape, SUPPLY if eoc else 0.0)}
    reads = [edge + logic_cost.READ_EDGE * logic_cost.PERIOD for edge in logic_cost.first_edges()]
    for bit in range(8):
        values = np.zeros(time_axis.shape)
        for instant, code in zip(reads, codes):
            values[time_axis >= instant - 20e-9] = SUPPLY if (code >> bit) & 1 else 0.0
        columns[f"v(d{bit})"] = values
    names = ["time"] + list(columns)
    rows = np.column_stack([time_axis] + list(columns.values()))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    (Path(folder) / "cost.txt").write_text(text)


def test_expected_codes_follow_the_decision_pattern():
    assert logic_cost.expected_codes() == [182, 219, 109]
    assert logic_cost.first_edges()[1] - logic_cost.first_edges()[0] == pytest.approx(1e-6)


def test_codes_are_read_after_each_eoc(tmp_path):
    write_waves(tmp_path, [182, 219, 109])
    assert logic_cost.codes(tmp_path) == [182, 219, 109]
    write_waves(tmp_path, [109, 182, 219])
    assert logic_cost.codes(tmp_path) == [109, 182, 219]


def test_low_eoc_or_missing_waves_fail(tmp_path):
    write_waves(tmp_path, [182, 219, 109], eoc=False)
    with pytest.raises(logic_cost.StudyError, match="EOC is low"):
        logic_cost.codes(tmp_path)
    (tmp_path / "cost.txt").unlink()
    with pytest.raises(logic_cost.StudyError, match="cannot be read"):
        logic_cost.codes(tmp_path)


def test_settings_replace_the_options_and_the_step():
    fast = logic_cost.deck("fast")
    assert ".option klu" in fast and "tran 50p $&finish 0 10n" in fast
    assert logic_cost.OPTIONS not in fast and logic_cost.TRAN not in fast
    reference = logic_cost.deck("reference")
    assert logic_cost.OPTIONS in reference and ".option klu" not in reference
    assert ".temp -40" in reference and ".param vdd=1.08" in reference


def test_deck_without_its_timing_or_settings_lines_fails():
    text = logic_cost.DECK.read_text()
    with pytest.raises(logic_cost.StudyError, match="read-out assumes"):
        logic_cost.deck("fast", text.replace("frame=25", "frame=30"))
    with pytest.raises(logic_cost.StudyError, match="exactly once"):
        logic_cost.deck("fast", text.replace(logic_cost.TRAN, "tran 50p 3u"))


def test_singular_first_step_passes_only_when_gmin_stepping_finds_the_point(tmp_path):
    singular = "Warning: singular matrix:  check node n.xlogic.xmn2#NOI"
    start, done = "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"
    logic_cost.accept("\n".join([singular, start, done, "Transient analysis time = 1"]), tmp_path)
    with pytest.raises(logic_cost.ngspice.NgspiceError, match="did not converge"):
        logic_cost.accept("\n".join([singular, start, "Transient analysis time = 1"]), tmp_path)
    with pytest.raises(logic_cost.ngspice.NgspiceError, match="did not converge"):
        logic_cost.accept("\n".join([start, done, singular]), tmp_path)
