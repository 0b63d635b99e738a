import math

import numpy as np
import pytest

from pilar import cdac, core_figures
from pilar.switch_figures import FigureError

SUPPLY = 1.2
PERIOD = 80e-9
GAP = 1e-9
SHARE = 0.92
LSB = SUPPLY / 256
NETS = list(cdac.units(8))


# RUN FOLDERS
def schedule(inputs):
    """The deck's times for a list of inputs (fractions of VREF)."""
    frame = 40e-9 + 160e-9 + 2 * GAP + 8 * PERIOD
    times = {"supply": SUPPLY, "conversions": len(inputs), "period": PERIOD, "gap": GAP}
    padded = list(inputs) + [inputs[-1]] * (3 - len(inputs))
    for index, fraction in enumerate(padded, 1):
        start = 200e-9 + (index - 1) * frame
        times[f"in{index}"] = fraction
        times[f"code{index}"] = min(math.floor(fraction * 256), 255)
        times[f"stop{index}"] = start + 160e-9
        times[f"first{index}"] = start + 160e-9 + 2 * GAP
    times["finish"] = times[f"first{len(inputs)}"] + 8 * PERIOD + 2 * GAP
    return times


def trial_level(code, bit):
    """The trial level of bit, in LSB, when the bits above it hold those of code."""
    return (code >> (bit + 1) << (bit + 1)) + (1 << bit)


def waves_for(times, decided=None, vcm_bump=0.0, vcm_dip=0.0):
    """Ideal waves: VX follows the forced trials with the given share, VXR and the plates are
    settled, and OUTP holds each bit's decision (the expected ones unless decided gives codes)."""
    count = int(times["conversions"])
    decided = decided or [int(times[f"code{index}"]) for index in range(1, count + 1)]
    time = np.arange(0, times["finish"] + 2e-9, 0.25e-9)
    vin = np.full_like(time, times["in1"] * SUPPLY)
    vx = np.full_like(time, SUPPLY / 2)
    outp = np.zeros_like(time)
    for index in range(1, count + 1):
        fraction, code = times[f"in{index}"], int(times[f"code{index}"])
        first = times[f"first{index}"]
        if index > 1:
            vin[time > times[f"first{index - 1}"] + 8 * PERIOD] = fraction * SUPPLY
        for bit in range(8):
            begin = first + (7 - bit) * PERIOD
            inside = (time >= begin) & (time < begin + PERIOD)
            level = trial_level(code, bit)
            vx[inside] = SUPPLY / 2 - SHARE * LSB * (fraction * 256 - level)
            outp[inside] = SUPPLY * ((decided[index - 1] >> bit) & 1)
    vcm = np.full_like(time, SUPPLY / 2)
    late = time > times["first1"] + 8 * PERIOD + GAP
    vcm[late] += vcm_bump * np.exp(-(time[late] - time[late][0]) / 2e-6)
    early = time < times["first1"]
    vcm[early] -= vcm_dip
    columns = {"time": time, "v(vx)": vx, "v(vxr)": np.full_like(time, SUPPLY / 2), "v(vcm)": vcm, "v(vin)": vin}
    for net in NETS:
        columns[f"v({net.lower()})"] = vin
    columns["v(outp)"] = outp
    columns["v(outn)"] = SUPPLY - outp
    return columns


def write_run(folder, times, columns):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core_times.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in times.items()))
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "core.txt").write_text("\n".join(lines) + "\n")
    return folder


def figures_of(folder):
    return dict(core_figures.figures(folder))


# CODES AND DECISIONS
def test_expected_decisions_give_the_codes_and_no_wrong_decision(tmp_path):
    times = schedule([0.26, 0.852])
    found = figures_of(write_run(tmp_path, times, waves_for(times)))
    assert (found["code_c1"], found["code_c2"]) == (66, 218)
    assert found["wrong_decisions_c1"] == found["wrong_decisions_c2"] == 0


@pytest.mark.parametrize("decided, wrong", [(217, 2), (219, 1)])
def test_a_code_just_past_either_end_is_printed_with_its_wrong_decisions(tmp_path, decided, wrong):
    times = schedule([0.26, 0.852])
    found = figures_of(write_run(tmp_path, times, waves_for(times, decided=[66, decided])))
    assert found["code_c2"] == decided and found["wrong_decisions_c2"] == wrong
    assert found["code_c1"] == 66


def test_three_conversions_give_three_codes(tmp_path):
    times = schedule([0.26, 0.6, 0.852])
    found = figures_of(write_run(tmp_path, times, waves_for(times)))
    assert [found[f"code_c{index}"] for index in (1, 2, 3)] == [66, 153, 218]


def test_full_scale_input_expects_the_top_code():
    assert core_figures.expected_code(1.0) == 255
    assert core_figures.expected_code(0.998) == 255
    assert core_figures.expected_code(0.852) == 218
    with pytest.raises(FigureError, match="outside"):
        core_figures.expected_code(1.01)


# RESIDUE, SHARE AND TRACKING
def test_residue_at_the_bit1_trial_of_code_218_is_its_distance_above_the_transition(tmp_path):
    # 0.852 * 256 = 218.112, and the bit-1 trial of 218 (11011010) sits at 218
    times = schedule([0.26, 0.852])
    found = figures_of(write_run(tmp_path, times, waves_for(times)))
    assert found["residue_bit1_c2_lsb"] == pytest.approx(0.112, abs=1e-6)
    assert found["residue_error_bit1_c2_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["share_c2"] == pytest.approx(SHARE, rel=1e-6)
    assert found["track_error_c2_lsb"] == pytest.approx(0, abs=1e-9)


def test_residue_of_a_code_whose_bit1_is_not_kept(tmp_path):
    # 0.26 * 256 = 66.56; 66 is 01000010, so bit 1 is kept; 0.6 * 256 = 153.6 and 153 is
    # 10011001, whose bit 1 is not: its bit-1 trial sits at 154
    times = schedule([0.26, 0.6])
    found = figures_of(write_run(tmp_path, times, waves_for(times)))
    assert found["residue_bit1_c1_lsb"] == pytest.approx(66.56 - 66, abs=1e-6)
    assert found["residue_bit1_c2_lsb"] == pytest.approx(153.6 - 154, abs=1e-6)
    assert found["share_c2"] == pytest.approx(SHARE, rel=1e-6)


def test_plates_behind_vin_at_the_sampling_instant_give_a_tracking_error(tmp_path):
    times = schedule([0.26, 0.852])
    columns = waves_for(times)
    # every plate a tenth of a LSB below VIN: the sampled charge is a tenth of a LSB short
    behind = np.abs(columns["time"] - times["stop2"]) < 5e-9
    for net in NETS:
        columns[f"v({net.lower()})"] = columns["v(vin)"] - behind * 0.1 * LSB
    found = figures_of(write_run(tmp_path, times, columns))
    assert found["track_error_c2_lsb"] == pytest.approx(-0.1, abs=1e-6)
    assert found["track_error_c1_lsb"] == pytest.approx(0, abs=1e-9)


def test_residue_that_moves_the_wrong_way_fails(tmp_path):
    times = schedule([0.26, 0.852])
    columns = waves_for(times)
    columns["v(vx)"] = SUPPLY - columns["v(vx)"]
    with pytest.raises(FigureError, match="wrong way"):
        figures_of(write_run(tmp_path, times, columns))


# VCM
@pytest.mark.parametrize("bump, dip, excursion", [(0.12, 0.05, 0.12), (0.05, 0.12, 0.12)])
def test_excursion_is_the_largest_distance_of_either_sign(tmp_path, bump, dip, excursion):
    times = schedule([1.0, 0.26])
    found = figures_of(write_run(tmp_path, times, waves_for(times, vcm_bump=bump, vcm_dip=dip)))
    first, second = found["vcm_excursion_c1_v"], found["vcm_excursion_c2_v"]
    assert max(first, second) == pytest.approx(excursion, rel=1e-6)
    assert first == pytest.approx(dip, rel=1e-6)
    assert second == pytest.approx(bump, rel=1e-3)


def test_vcm_above_half_the_supply_at_the_sampling_instant_is_a_positive_shift(tmp_path):
    times = schedule([1.0, 0.26])
    found = figures_of(write_run(tmp_path, times, waves_for(times, vcm_bump=0.1)))
    assert found["vcm_shift_c2_mv"] > 90
    assert found["vcm_sampled_c2_v"] == pytest.approx(SUPPLY / 2 + found["vcm_shift_c2_mv"] / 1e3, abs=1e-9)
    assert found["vx_vxr_sampling_c2_mv"] == pytest.approx(0, abs=1e-9)


# BAD RUNS
def test_missing_times_or_waves_fail(tmp_path):
    times = schedule([0.26, 0.852])
    folder = write_run(tmp_path / "run", times, waves_for(times))
    (folder / "core.txt").unlink()
    with pytest.raises(FigureError, match="core.txt"):
        figures_of(folder)
    folder = write_run(tmp_path / "other", times, waves_for(times))
    (folder / "core_times.txt").unlink()
    with pytest.raises(FigureError, match="core_times.txt"):
        figures_of(folder)


def test_missing_time_value_or_vector_fails(tmp_path):
    times = schedule([0.26, 0.852])
    short = {name: value for name, value in times.items() if name != "first2"}
    with pytest.raises(FigureError, match="first2"):
        figures_of(write_run(tmp_path / "times", short, waves_for(times)))
    columns = waves_for(times)
    del columns["v(outn)"]
    with pytest.raises(FigureError, match=r"v\(outn\)"):
        figures_of(write_run(tmp_path / "waves", times, columns))


def test_garbled_lines_fail(tmp_path):
    times = schedule([0.26, 0.852])
    folder = write_run(tmp_path, times, waves_for(times))
    text = (folder / "core.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (folder / "core.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(FigureError, match="cannot read"):
        figures_of(folder)
    folder = write_run(tmp_path / "nan", times, waves_for(times))
    (folder / "core_times.txt").write_text((folder / "core_times.txt").read_text().replace(
        "period = 8.0000000000e-08", "period = nan"))
    with pytest.raises(FigureError, match="period"):
        figures_of(folder)


def test_code_that_does_not_follow_from_its_input_fails(tmp_path):
    times = dict(schedule([0.26, 0.852]), code2=217)
    with pytest.raises(FigureError, match="code2"):
        figures_of(write_run(tmp_path, times, waves_for(schedule([0.26, 0.852]))))


@pytest.mark.parametrize("count", [0, 4, 2.5])
def test_conversion_count_outside_one_to_three_fails(tmp_path, count):
    times = schedule([0.26, 0.852])
    columns = waves_for(times)
    with pytest.raises(FigureError, match="conversions"):
        figures_of(write_run(tmp_path, dict(times, conversions=count), columns))


def test_undecided_comparator_fails(tmp_path):
    times = schedule([0.26, 0.852])
    columns = waves_for(times)
    columns["v(outp)"] = np.full_like(columns["time"], SUPPLY / 2)
    columns["v(outn)"] = np.full_like(columns["time"], SUPPLY / 2)
    with pytest.raises(FigureError, match="no decision"):
        figures_of(write_run(tmp_path, times, columns))


def test_run_that_stops_early_fails(tmp_path):
    times = schedule([0.26, 0.852])
    columns = waves_for(times)
    keep = columns["time"] < times["first2"] + 3 * PERIOD
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(FigureError, match="ends at"):
        figures_of(write_run(tmp_path, times, columns))


def test_command_reads_the_sign_off_folder_and_fails_without_one(tmp_path, monkeypatch, capsys):
    times = schedule([0.26, 0.852])
    write_run(tmp_path, times, waves_for(times))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_figures.main([]) == 0
    printed = capsys.readouterr().out
    assert "code_c2 = 2.180000e+02" in printed
    monkeypatch.delenv("SIGNOFF_DIR")
    assert core_figures.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
