import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from pilar import ngspice, spec
from pilar.sizing import capacitor, switches, vcm
from pilar.sizing.worst import Point, SizingError, pick, requirement

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar_adc.toml"
COLD = Point("mos_ss", -40.0, 1.08)
HOT = Point("mos_ff", 125.0, 1.32)


def loaded():
    return spec.load(SPEC)


# WORST POINT
@pytest.mark.parametrize("values", [[(1.0, COLD), (2.0, HOT)], [(2.0, HOT), (1.0, COLD)]])
def test_worst_of_a_largest_requirement_is_the_larger_value_in_either_order(values):
    assert pick(values, "largest") == (2.0, HOT)


@pytest.mark.parametrize("values", [[(1.0, COLD), (2.0, HOT)], [(2.0, HOT), (1.0, COLD)]])
def test_worst_of_a_smallest_requirement_is_the_smaller_value_in_either_order(values):
    assert pick(values, "smallest") == (1.0, COLD)


def test_requirement_keeps_the_point_that_set_it():
    found = requirement("switch.top_tau", "time constant", "ns", "largest", 8.0, [(7.9, COLD), (6.0, HOT)])
    assert found.where == COLD.as_dict() and found.value == 7.9


@pytest.mark.parametrize("bad", [math.nan, math.inf, "7"])
def test_value_that_is_not_a_finite_number_fails(bad):
    with pytest.raises(SizingError, match="not a finite number"):
        pick([(1.0, COLD), (bad, HOT)], "largest")


def test_no_point_fails():
    with pytest.raises(SizingError, match="no point"):
        pick([], "largest")


def test_unknown_direction_fails():
    with pytest.raises(SizingError, match="neither"):
        pick([(1.0, COLD)], "worst")


# LIMITS
@pytest.mark.parametrize("direction, value, met", [
    ("largest", 1.5001, False), ("largest", 1.4999, True), ("largest", 1.5, True),
    ("smallest", 0.9999, False), ("smallest", 1.0001, True), ("smallest", 1.0, True),
])
def test_requirement_just_past_and_just_inside_its_limit(direction, value, met):
    limit = 1.5 if direction == "largest" else 1.0
    found = requirement("case", "q", "", direction, limit, [(value, COLD)])
    assert found.met is met
    assert (found.margin >= 0) is met


# UNIT CAPACITOR
def test_kit_capacitor_is_read_from_the_model_files():
    kit = capacitor.kit_capacitor()
    assert kit == {"area_f_per_um2": 1.5e-15, "fringe_f_per_um": 4e-17, "mismatch_um": 0.01}


def test_unit_is_set_by_matching_as_the_hand_calculation_gives():
    # sigma(unit) = 0.25 / (3 sqrt(256)) = 0.52 %, so an area of (1 % / 0.52 %)^2 = 3.69 um2,
    # 1.925 um a side on the 5 nm grid, 1.5 fF/um2 x 3.706 + 0.04 fF/um x 7.7 = 5.866 fF
    unit = capacitor.unit(loaded(), capacitor.kit_capacitor())
    assert unit["set_by"] == "matching"
    assert unit["matching_area_um2"] == pytest.approx(3.6864)
    assert unit["side_um"] == pytest.approx(1.925)
    assert unit["c_ff"] == pytest.approx(5.8664, abs=1e-3)
    assert unit["total_pf"] == pytest.approx(1.5018, abs=1e-3)


def test_unit_is_set_by_kt_over_c_when_its_noise_budget_is_tight():
    sizing = loaded().sizing
    tight = replace(loaded(), sizing={**sizing, "capacitor": {**sizing["capacitor"], "ktc_sigma_lsb": 0.01}})
    unit = capacitor.unit(tight, capacitor.kit_capacitor())
    assert unit["set_by"] == "ktc"
    # 2 k 398 K / (0.01 x 1.08 V / 256)^2 / 256 = 24.1 fF a unit
    assert unit["ktc_unit_ff"] == pytest.approx(24.13, rel=1e-3)
    assert unit["c_ff"] >= unit["ktc_unit_ff"]


def test_unit_is_the_smallest_legal_mim_when_nothing_else_binds():
    sizing = loaded().sizing
    loose = replace(loaded(), sizing={**sizing, "capacitor": {**sizing["capacitor"], "dnl_3sigma_lsb": 2.0}})
    unit = capacitor.unit(loose, capacitor.kit_capacitor())
    assert unit["set_by"] == "minimum"
    assert unit["side_um"] == pytest.approx(1.145)


@pytest.mark.parametrize("old, new", [
    ("agauss(1, 0.01,", "gauss(1, 0.01,"),
    ("sqrt(l*w*1e12)", "sqrt(l*w)"),
    ("CJSW=40E-18", "CJSWX=40E-18"),
])
def test_garbled_capacitor_model_fails(tmp_path, monkeypatch, old, new):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    source = ngspice.models_path()
    shutil.copy(source / "cornerCAP.lib", models)
    text = (source / "capacitors_mod_mismatch.lib").read_text()
    assert old in text
    (models / "capacitors_mod_mismatch.lib").write_text(text.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="not in the form PILAR reads"):
        capacitor.kit_capacitor()


def test_missing_capacitor_model_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OSError):
        capacitor.kit_capacitor()


# SETTLING BUDGETS
def test_time_constants_follow_the_settling_targets():
    sampling, driving = switches.settling_constants(loaded())
    # 160 ns to 1/32 LSB of a full-scale step, 35 ns to 1/32 LSB of the half-scale MSB step
    assert sampling == pytest.approx(160e-9 / math.log(256 * 32))
    assert driving == pytest.approx(35e-9 / math.log(128 * 32))


# VCM NETWORK
def test_shift_is_the_charge_of_the_array_shared_with_the_decoupling():
    assert vcm.shift(1.5e-12, 6.5e-12, 1.32) == pytest.approx(1.5 * 1.32 / 8.0)


def test_smallest_decoupling_keeps_the_shift_within_the_bench_range():
    design = loaded()
    array = 1.5018e-12
    steps = vcm.decap_steps(design, array)
    step = design.sizing["vcm"]["decap_step_pf"] * 1e-12
    covered = design.sizing["comparator"]["vcm_shift_v"]
    assert vcm.shift(array, steps * step, design.vdd_max) <= covered
    assert vcm.shift(array, (steps - 1) * step, design.vdd_max) > covered


def test_slope_error_by_hand():
    # tau = 1.2 V / (4 x 1 uA) x 8 pF = 2.4 us; the slope after 160 ns is
    # 0.2 V / 2.4 us x exp(-160 ns / 2.4 us), times 10 ns + 2 % of 5 ns
    error, tau = vcm.slope_error(1.6e-12, 6.4e-12, 1e-6, 1.2, 10e-9, 5e-9, 0.02, 160e-9)
    shift = 1.6 / 8.0 * 1.2
    assert tau == pytest.approx(2.4e-6)
    assert error == pytest.approx(shift / 2.4e-6 * math.exp(-160e-9 / 2.4e-6) * 10.1e-9)


def test_rhigh_sheet_resistance_is_read_from_the_kit():
    assert vcm.kit_resistor() == 1360.0
