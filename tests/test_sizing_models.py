import math
import re
from pathlib import Path

import pytest

from pilar import lookup, ngspice, spec
from pilar.sizing import comparator, switches, vcm
from pilar.sizing.devices import Bias, Devices
from pilar.sizing.worst import Point, SizingError
from pilar.spec import SWITCH_ROLES, MosSize

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar_adc.toml"
TABLES = ROOT / "build" / "tables"
SMALL_TABLE = ROOT / "tests" / "cases" / "small_table"
COLD = Point("mos_ss", -40.0, 1.08)
HOT = Point("mos_ff", 125.0, 1.32)
COEFFICIENTS = {"a_vt_mv_um": 4.0, "a_beta_pct_um": 0.5, "sigma_l_nm": 2.0, "sigma_w_nm": 4.0}


# OFFSET MODEL
def test_instance_sigma_by_hand():
    # 2 um x 2 fingers x 1 um: W L = 4 um2, gm/ID = 10 /V, d ln ID / dL = -0.5 /um
    size = MosSize("nmos", 2.0, 2, 1.0)
    sigma, terms, gm_id = comparator.sigma_terms({"id": 1e-5, "gm": 1e-4}, -0.5, size, COEFFICIENTS)
    assert gm_id == pytest.approx(10.0)
    assert terms["threshold"] == pytest.approx(2e-3)
    assert terms["mobility"] == pytest.approx(0.005 / 2 / 10)
    assert terms["length"] == pytest.approx(0.5 * 2e-3 / 10)
    assert terms["width"] == pytest.approx(4e-3 / 4 / 10)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_comparator_sigma_by_hand():
    # the pair's 1 mV an instance over four instances and two sides, latch 4 mV over a gain of 8
    total, parts = comparator.combine_offset(1e-3, 4, {"latch_n": 4e-3, "latch_p": 0.0},
                                             {"latch_n": 8.0, "latch_p": 10.0})
    assert parts["input"] == pytest.approx(math.sqrt(0.5) * 1e-3)
    assert parts["latch_n"] == pytest.approx(math.sqrt(2) * 0.5e-3)
    assert total == pytest.approx(math.sqrt(0.5e-6 + 0.5e-6))


def test_without_gains_the_latch_adds_nothing():
    total, parts = comparator.combine_offset(1e-3, 2, {"latch_n": 4e-3, "latch_p": 4e-3}, None)
    assert total == pytest.approx(1e-3) and parts["latch_n"] == 0


def test_length_slope_of_the_tables_against_two_operating_points(tmp_path):
    # second simulation: 2 x 2 um PMOS at 0.13 um, mos_ff, 125 C, VGS = VDS = 0.66 V, 2 nm apart
    if not (TABLES / "mos_ff.npz").is_file():
        pytest.fail(f"{TABLES}: no table (make tables)")
    devices = Devices(lookup.Tables(TABLES))
    size = MosSize("pmos", 2.0, 2, 0.13)
    predicted = devices.length_slope(size, HOT, Bias(0.66, 0.66, 0.0))
    deck = "\n".join([
        "* length slope", ".lib cornerMOSlv.lib mos_ff", ".temp 125",
        "vg g 0 -0.66", "vd d 0 -0.66", "vd2 d2 0 -0.66",
        "x1 d g 0 0 sg13_lv_pmos w=4u l=0.13u ng=2", "x2 d2 g 0 0 sg13_lv_pmos w=4u l=0.132u ng=2",
        ".control", "set num_threads=1", "set numdgt=9", "op", "print i(vd) i(vd2)", ".endc", ".end"]) + "\n"
    output = ngspice.run(deck, tmp_path, "slope")
    first = float(re.search(r"^i\(vd\) = (\S+)$", output, re.MULTILINE)[1])
    second = float(re.search(r"^i\(vd2\) = (\S+)$", output, re.MULTILINE)[1])
    simulated = math.log(second / first) / 0.002
    assert predicted == pytest.approx(simulated, rel=0.05)


# DECISION TIME MODEL
def test_decision_time_by_hand():
    femto = 1e-15
    wiring = {"dip": 1.0, "sa": 1.0, "buffer": 1.0, "output": 1.0}
    one = {"id": 1e-4, "gm": 1e-3, "cgg": 1 * femto, "cgs": 1 * femto, "cgd": 1 * femto, "vth": 0.5}
    side = {"id": 1e-5, "gm": 2e-4, "cgd": 4 * femto}
    logic = {role: dict(one) for role in comparator.LOGIC_ROLES}
    drive = {role: 1e-4 for role in comparator.LOGIC_ROLES}
    vdd = 1.0
    total, parts = comparator.decision_from(vdd, side, {"id": 1e-3}, one, one, one, logic, drive, wiring, 1.0)
    # c_dip = 4 + 1 + 1 fF, c_sa = 2 + 1 + 1 + 1 + 1 + 1 + 4 + 1 fF
    assert parts["c_dip"] == pytest.approx(6 * femto)
    assert parts["c_sa"] == pytest.approx(12 * femto)
    assert parts["integration"] == pytest.approx((6 * 0.5 + 12 * 0.5) * femto / 1e-5)
    imbalance = 20 * vdd / 512 * 0.5
    assert parts["regeneration"] == pytest.approx(12 * femto / 2e-3 * math.log(0.5 / imbalance))
    assert parts["gates"] == pytest.approx((3 + 3) * femto * 0.5 / 1e-4 + 4 * femto * 0.5 / 0.5e-4)
    assert total == pytest.approx(parts["integration"] + parts["regeneration"] + parts["gates"])


def test_tail_limits_the_current_when_it_carries_less_than_the_pair():
    femto = 1e-15
    one = {"id": 1e-4, "gm": 1e-3, "cgg": femto, "cgs": femto, "cgd": femto, "vth": 0.5}
    logic = {role: dict(one) for role in comparator.LOGIC_ROLES}
    drive = {role: 1e-4 for role in comparator.LOGIC_ROLES}
    wiring = {"dip": 1.0, "sa": 1.0, "buffer": 1.0, "output": 1.0}
    side = {"id": 1e-4, "gm": 1e-3, "cgd": femto}
    _, parts = comparator.decision_from(1.0, side, {"id": 0.5e-4}, one, one, one, logic, drive, wiring, 1.0)
    assert parts["current"] == pytest.approx(0.25e-4)


# LATCH GAIN RUN
SPAN = 0.012


def gain_output(offsets, drop=None, stuck=None):
    """Printed bisection results, the interval one step wide around each offset; a stuck copy
    keeps one end of its interval at the span."""
    step = 2 * SPAN / 2 ** comparator.BISECTION_STEPS
    lines = []
    for copy, value in zip(("n", "p"), offsets):
        low, high = value - step / 2, value + step / 2
        if stuck == (copy, "low"):
            low, high = -SPAN, -SPAN + step
        elif stuck == (copy, "high"):
            low, high = SPAN - step, SPAN
        for name, number in (("low", low), ("high", high), ("offset", (low + high) / 2)):
            if drop != (name, copy):
                lines.append(f"const.{name}_{copy} = {number:.9e}")
    return "\n".join(lines) + "\n"


def test_gain_run_is_read_by_copy():
    found = comparator.read_gain_run(gain_output((-2e-3, -1e-3)), SPAN)
    assert found == pytest.approx({"n": -2e-3, "p": -1e-3})


@pytest.mark.parametrize("stuck", [("n", "low"), ("n", "high"), ("p", "low"), ("p", "high")])
def test_gain_run_without_a_flip_fails(stuck):
    with pytest.raises(SizingError, match=f"the {stuck[0]} copy does not flip"):
        comparator.read_gain_run(gain_output((-2e-3, -1e-3), stuck=stuck), SPAN)


def test_gain_run_one_step_inside_each_end_is_read():
    step = 2 * SPAN / 2 ** comparator.BISECTION_STEPS
    found = comparator.read_gain_run(gain_output((-SPAN + 1.5 * step, SPAN - 1.5 * step)), SPAN)
    assert found == pytest.approx({"n": -SPAN + 1.5 * step, "p": SPAN - 1.5 * step})


def test_gain_run_with_a_missing_figure_fails():
    with pytest.raises(SizingError, match="no offset of the p copy"):
        comparator.read_gain_run(gain_output((-2e-3, -1e-3), drop=("offset", "p")), SPAN)
    with pytest.raises(SizingError, match="no high of the n copy"):
        comparator.read_gain_run(gain_output((-2e-3, -1e-3), drop=("high", "n")), SPAN)


def test_gain_run_with_a_garbled_figure_fails():
    text = gain_output((-2e-3, -1e-3))
    text = text.replace(text.splitlines()[2], "const.offset_n = nan(x)")
    with pytest.raises(SizingError, match="unparsed line"):
        comparator.read_gain_run(text, SPAN)


def small_comparator():
    return {role: MosSize("nmos" if role.endswith("_n") or role in ("input", "tail") else "pmos", 1.0, 4, 0.26,
                          4 if role == "input" else 1) for role in spec.COMPARATOR_ROLES}


WIRING = {"dip": 7, "sa": 5, "buffer": 2, "output": 4}


def test_gain_deck_moves_one_latch_gate_in_each_copy_at_its_point():
    deck = comparator.gain_deck(small_comparator(), Point("mos_tt", 125.0, 1.32), WIRING)
    assert "vos_n n_shifted n_sa_p 0.02" in deck and "vos_p p_shifted p_sa_p 0.02" in deck
    assert re.search(r"^xn_mlatch_np n_sa_n n_shifted ", deck, re.MULTILINE)
    assert re.search(r"^xp_mlatch_pp p_sa_n p_shifted ", deck, re.MULTILINE)
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 125" in deck and "vdd vdd 0 1.32" in deck
    assert not re.search(r"^\s*reset\s*$", deck, re.MULTILINE) and deck.count("tran 20p 6n") == 1
    assert "cw_n_dip n_dip 0 7f" in deck


def test_gain_deck_reads_back_a_source_in_series_with_one_input(tmp_path):
    # second method: 3 mV in series with the n copy's INP must come back as its trip point, -3 mV,
    # within one bisection step, and the p copy without a latch source must read about zero
    point = Point("mos_tt", 27.0, 1.2)
    deck = comparator.gain_deck(small_comparator(), point, WIRING, vos=0.0)
    assert deck.count("vinp_n n_inp 0 ") == 1
    deck = deck.replace("vinp_n n_inp 0 ", "vseries n_inp n_inp_source 3m\nvinp_n n_inp_source 0 ")
    found = comparator.read_gain_run(ngspice.run(deck, tmp_path, "gain"), comparator.GAIN_SPAN * point.vdd)
    step = 2 * comparator.GAIN_SPAN * point.vdd / 2 ** comparator.BISECTION_STEPS
    assert found["n"] == pytest.approx(-3e-3, abs=step)
    assert found["p"] == pytest.approx(0.0, abs=step)


def test_gain_deck_with_a_source_beyond_its_span_fails(tmp_path):
    # 20 mV in series with the n copy's INP lies outside plus and minus 14.4 mV at 1.2 V
    point = Point("mos_tt", 27.0, 1.2)
    deck = comparator.gain_deck(small_comparator(), point, WIRING, vos=0.0)
    deck = deck.replace("vinp_n n_inp 0 ", "vseries n_inp n_inp_source 20m\nvinp_n n_inp_source 0 ")
    with pytest.raises(SizingError, match="the n copy does not flip within the span"):
        comparator.read_gain_run(ngspice.run(deck, tmp_path, "gain"), comparator.GAIN_SPAN * point.vdd)


# DRAIN-SOURCE SHUNT
# Four 0.15 um NMOS fingers, off at ss, -40 C and VDS = 0.6 V, where the model's shunt is a tenth of
# the current, so a shunt taken per finger or left out is plain in every path.
@pytest.mark.parametrize("fingers", [1, 4])
def test_search_arrays_and_logged_lookups_add_the_shunt_once(fingers):
    tables = lookup.Tables(SMALL_TABLE)
    devices = Devices(tables)
    devices.points = [Point("mos_ss", -40.0, 1.2)]
    size, bias = MosSize("nmos", 0.15, fingers, 0.13), Bias(0.0, 0.6, 0.0)
    table = tables.corner("mos_ss")
    one = table.per_finger("nmos", 0.15, 0.13, -40.0, bias)
    shunt = table.shunt["nmos"]
    assert 0.6 * shunt > 0.05 * fingers * one["id"]

    searched = devices.at(size, devices.points[0], bias)
    arrays = comparator.Arrays(devices).scaled(size, lambda point: bias)
    devices.logging = True
    logged = devices.at(size, devices.points[0], bias, "off")
    for values in (searched, logged, {name: value[0] for name, value in arrays.items()}):
        assert values["id"] == pytest.approx(fingers * one["id"] + 0.6 * shunt, rel=1e-9, abs=0)
        assert values["gds"] == pytest.approx(fingers * one["gds"] + shunt, rel=1e-9, abs=0)
        assert values["gm"] == pytest.approx(fingers * one["gm"], rel=1e-9, abs=0)
        assert values["vth"] == pytest.approx(one["vth"], rel=1e-9, abs=0)


# SWITCHES
class Stub:
    """Table values from a function of the device and bias, at two points."""

    def __init__(self, current, points=(COLD, HOT)):
        self.current = current
        self.points = list(points)

    def at(self, size, point, bias, label=""):
        return {"id": self.current(size, point, bias), "cgg": 1e-15}


def test_gate_takes_the_direction_that_conducts_less():
    # the PMOS conducts with its upper terminal as source, so it is stronger with the plate above VIN
    seen = []

    def current(size, point, bias):
        seen.append((size.type, round(bias.vgs, 3)))
        return 1e-6 * bias.vgs

    sizes = {"vin_n": MosSize("nmos", 1.0, 1, 0.13), "vin_p": MosSize("pmos", 1.0, 1, 0.13)}
    total = switches.gate_conductance(Stub(current), sizes, COLD, 0.5)
    # above: NMOS 0.54, PMOS 0.59; below: NMOS 0.59, PMOS 0.54; both 1.13 uA at 50 mV
    assert total == pytest.approx(1e-6 * 1.13 / 0.05)
    assert ("pmos", 0.59) in seen and ("nmos", 0.59) in seen


@pytest.mark.parametrize("stronger", ["above", "below"])
def test_gate_picks_the_weaker_direction_in_either_order(stronger):
    def current(size, point, bias):
        up = (size.type == "pmos") == (stronger == "above")
        return 2e-6 if up and bias.vgs > 0.55 else 1e-6

    sizes = {"vin_n": MosSize("nmos", 1.0, 1, 0.13), "vin_p": MosSize("pmos", 1.0, 1, 0.13)}
    assert switches.gate_conductance(Stub(current), sizes, COLD, 0.5) == pytest.approx(2e-6 / 0.05)


def test_a_device_without_gate_drive_is_open():
    def current(size, point, bias):
        assert bias.vgs > switches.OPEN_DRIVE
        return 1e-6

    sizes = {"vin_n": MosSize("nmos", 1.0, 1, 0.13), "vin_p": MosSize("pmos", 1.0, 1, 0.13)}
    assert switches.gate_conductance(Stub(current), sizes, COLD, 1.0) == pytest.approx(1e-6 / 0.05)


def test_top_switch_is_the_narrowest_that_meets_both_requirements():
    design = spec.load(SPEC)

    # conductance and leakage both grow with width; drift of 0.25 LSB is reached at 1 um
    def current(size, point, bias):
        width = size.finger_um * size.fingers
        if bias.vgs == 0.0:
            return 0.25 * point.vdd / 256 * 1.5e-12 / 640e-9 * width
        return 1e-5 * width

    def tau_of(width):
        return 1.5e-12 / (1e-5 * width / 0.05)

    found = switches.top(design, Stub(current), 1.5e-12, 0.25, tau_of(0.5))
    assert found.finger_um * found.fingers == pytest.approx(0.5)

    # at 1.5 um the drift is 0.375 LSB, so the narrowest fast switch is taken and the drift is left to report
    failing = switches.top(design, Stub(current), 1.5e-12, 0.25, tau_of(1.5))
    assert failing.finger_um * failing.fingers == pytest.approx(1.5)


def test_bootstrap_gives_every_device_a_size_and_a_reason():
    design = spec.load(SPEC)
    kit = {"area_f_per_um2": 1.5e-15, "fringe_f_per_um": 0.04e-15}
    side, fingers, limits, reasons = switches.bootstrap(design, Stub(lambda size, point, bias: 1e-4 * size.fingers),
                                                        MosSize("nmos", 0.5, 1, 0.13), kit, 0.005, None)
    roles = [role for role in SWITCH_ROLES if role.startswith("boot_")]
    assert sorted(fingers) == sorted(reasons) == sorted(roles)
    for role in switches.LEAST:
        assert fingers[role] == design.switches[role].min_fingers
        assert reasons[role].startswith("least size")

    # the charging pair grows together from the larger of their least counts
    assert fingers["boot_charge_p"] == fingers["boot_charge_n"] == design.switches["boot_charge_p"].min_fingers == 4
    assert "71.1 ns" in reasons["boot_charge_n"] and "1.78 ns" in reasons["boot_gate_p"]
    assert limits["gate_load_ff"] == pytest.approx(1.0)


# VCM NETWORK
def test_network_takes_the_least_area_that_meets_the_slope_error():
    design = spec.load(SPEC)
    taus = {COLD: (8e-9, 6e-9), HOT: (2e-9, 1e-9)}
    area, decap, current, found = vcm.network(design, 1.5e-12, taus, 1360.0)
    assert found.met and found.where["corner"] == "mos_ss"
    others = [(decap_pf, current_ua) for decap_pf in (decap * 1e12, decap * 1e12 + 0.5)
              for current_ua in design.sizing["vcm"]["currents_ua"]]
    for decap_pf, current_ua in others:
        candidate = vcm.slope_requirement(design, 1.5e-12, decap_pf * 1e-12, current_ua * 1e-6, taus)
        if candidate.met:
            ohms = design.vdd_nominal / (current_ua * 1e-6)
            other = decap_pf * 1e-12 / 1.5e-15 + vcm.resistor_area(ohms, 1360.0, 0.5)
            assert other >= area - 1e-9


def test_network_without_a_solution_returns_the_closest_and_says_it_is_missed():
    design = spec.load(SPEC)
    taus = {COLD: (8e-6, 6e-6)}
    *_, found = vcm.network(design, 1.5e-12, taus, 1360.0)
    assert not found.met
