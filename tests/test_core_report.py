import pytest

from pilar import core_report
from pilar.core_report import ReportError

from test_core_figures import schedule, waves_for, write_run


def simple_caps():
    # a unit of 10 fF, so the bottom plates hold 2.56 pF; 6.5 pF of decoupling and 2.6 pF on
    # each top plate with its wiring
    bits = {f"B{bit}": 10e-15 * 2 ** bit for bit in range(8)}
    bits["BT"] = 10e-15
    return {"bits": bits, "vx": 2.6e-12, "vxr": 2.6e-12, "decap": 6.5e-12}


def test_step_from_the_top_code_by_hand():
    # code 255 leaves 255 units on VREF and the terminating unit on VSS; at 0.26 VREF the
    # plates take 2.56 pF * 0.26 * 1.2 V less 2.55 pF * 1.2 V of charge
    hand = core_report.hand_excursion(simple_caps(), 255, 0.26, 1.2)
    charge = 2.56e-12 * 0.26 * 1.2 - 2.55e-12 * 1.2
    assert hand == pytest.approx(charge / 11.7e-12, rel=1e-12)
    assert hand == pytest.approx(-0.19327, abs=1e-5)


def test_step_from_zero_is_positive_and_half_scale_code_takes_half_the_plates():
    caps = simple_caps()
    assert core_report.hand_excursion(caps, 0, 0.852, 1.08) == pytest.approx(2.56e-12 * 0.852 * 1.08 / 11.7e-12)
    # code 128 holds only the MSB's 128 units on VREF
    half = core_report.hand_excursion(caps, 128, 0.5, 1.2)
    assert half == pytest.approx((2.56e-12 * 0.6 - 1.28e-12 * 1.2) / 11.7e-12)


@pytest.mark.parametrize("measured, passed", [(-0.1101, False), (-0.1099, True), (-0.0901, True), (-0.0899, False),
                                              (0.1, False)])
def test_measured_step_just_past_and_just_inside_ten_percent(measured, passed):
    difference, ok = core_report.judge(measured, -0.1)
    assert ok is passed
    assert difference == pytest.approx((measured + 0.1) / 0.1)


def test_no_hand_step_fails():
    with pytest.raises(ReportError, match="no VCM step"):
        core_report.judge(-0.1, 0.0)


def test_missing_runs_or_step_case_fail(tmp_path):
    with pytest.raises(ReportError, match="no run of the core bench"):
        core_report.runs(tmp_path / "nothing")
    times = schedule([0.26, 0.852])
    write_run(tmp_path / "runs" / "tt_in1_0.26_in2_0.852", times, waves_for(times))
    found = core_report.runs(tmp_path / "runs")
    assert found[0]["corner"] == "tt" and found[0]["inputs"] == (0.26, 0.852)
    with pytest.raises(ReportError, match="no run of the step"):
        core_report.check(found, simple_caps())


def test_report_of_a_step_run_far_from_the_hand_value_fails(tmp_path):
    # the synthetic run has VCM flat, so its step is nothing against the hand's -0.19 V
    times = schedule([1.0, 0.26])
    write_run(tmp_path / "runs" / "ss_cold_low_in1_1_in2_0.26", times, waves_for(times))
    found = core_report.runs(tmp_path / "runs")
    checks = core_report.check(found, simple_caps())
    assert [check[4] for check in checks] == [False]
    assert core_report.write_report(found, checks, tmp_path / "core.md", "test") is False
    assert "FAIL" in (tmp_path / "core.md").read_text()


def test_run_folder_without_a_corner_in_its_name_fails(tmp_path):
    times = schedule([1.0, 0.26])
    write_run(tmp_path / "runs" / "unnamed", times, waves_for(times))
    with pytest.raises(ReportError, match="corner"):
        core_report.runs(tmp_path / "runs")


def test_case_names_of_the_review_and_of_other_inputs():
    assert core_report.case_name((0.6, 0.852)) == "0.852 after 0.6 (R3-1)"
    assert core_report.case_name((0.26, 0.6, 0.852)) == "0.26, 0.6, 0.852 (codes)"
    assert core_report.case_name((0.5, 0.7)) == "0.5 then 0.7"
