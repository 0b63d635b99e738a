import math
from pathlib import Path

import pytest

from pilar import ngspice, sar_loop
from pilar.sar_loop import LoopError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BITS = 8
PORTS = ["B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BT"]


def ideal(scale=1.0):
    return {net: scale * (2 ** (7 - index) if net != "BT" else 1) for index, net in enumerate(PORTS)}


def text(weights):
    return "\n".join(f"weight_{net.lower()} = {value:.10e}" for net, value in weights.items()) + "\n"


def figures(weights):
    values, _ = sar_loop.figures(weights, BITS)
    out = {}
    for name, value in values:
        out.setdefault(name, []).append(value)
    return out


def msb_dnl(extra):
    """DNL at code 127 with the MSB extra units off 128 and every other bit ideal, by hand:
    T(k) = k / (256 + extra) below the MSB and (k + extra) / (256 + extra) above it, so code 127
    is (1 + extra) / (256 + extra) wide and the endpoint LSB is (254 + extra) / (254 (256 + extra))."""
    return (1 + extra) * 254 / (254 + extra) - 1


# IDEAL AND HAND-CALCULATED CASES
@pytest.mark.parametrize("scale", [1.0, 3.8e-3])
def test_ideal_weights_give_no_error(scale):
    out = figures(ideal(scale))
    for name in ("dnl_lsb", "inl_lsb", "error_code66_lsb", "error_code153_lsb", "error_code218_lsb"):
        assert all(abs(value) < 1e-8 for value in out[name]), name
    assert len(out["dnl_lsb"]) == len(out["inl_lsb"]) == 2
    assert all(abs(out[f"weight_error_{net.lower()}_lsb"][0]) < 1e-12 for net in PORTS)


def test_one_unit_left_out_of_the_msb_gives_minus_one_lsb_at_code_127():
    weights = ideal()
    weights["B7"] = 127
    shares = sar_loop.levels(weights, BITS)
    points = sar_loop.transitions(shares)
    dnl, inl = sar_loop.linearity(points)
    assert points[127] == pytest.approx(127 / 255, abs=1e-11)
    assert points[128] == pytest.approx(127 / 255, abs=1e-11)
    assert dnl[127] == pytest.approx(msb_dnl(-1), abs=1e-8)
    assert dnl[127] == pytest.approx(-1.0, abs=1e-8)
    assert dnl[128] == pytest.approx(254 / 253 - 1, abs=1e-8)
    (low_code, low), _ = sar_loop.worst(dnl)
    assert low_code == 127
    out = figures(weights)
    assert min(out["dnl_lsb"]) == pytest.approx(-1.0, abs=1e-8)
    assert out["weight_error_b7_lsb"][0] == pytest.approx(127 * 256 / 255 - 128, rel=1e-9)


@pytest.mark.parametrize("target, inside", [(0.51, False), (0.49, True), (-0.51, False), (-0.49, True)])
def test_dnl_just_past_and_just_inside_half_an_lsb(target, inside):
    # solve msb_dnl(extra) = target for extra
    extra = (254 * (1 + target) - 254) / (254 - (1 + target))
    assert msb_dnl(extra) == pytest.approx(target, abs=1e-12)
    weights = ideal()
    weights["B7"] = 128 + extra
    out = figures(weights)
    worst = min(out["dnl_lsb"]) if target < 0 else max(out["dnl_lsb"])
    assert worst == pytest.approx(target, abs=1e-8)
    assert (abs(worst) <= 0.5) is inside


# SECOND METHOD
@pytest.mark.parametrize("code", sar_loop.CODES)
def test_transition_equals_the_set_bits_weights(code):
    weights = sar_loop.read_weights((CASES / "dac_weights.txt").read_text(), BITS)
    total = sum(weights.values())
    by_hand = sum(weights[f"B{bit}"] for bit in range(BITS) if code >> bit & 1) / total
    points = sar_loop.transitions(sar_loop.levels(weights, BITS))
    assert points[code] == pytest.approx(by_hand, abs=1e-11)
    out = figures(weights)
    assert out[f"error_code{code}_lsb"][0] == pytest.approx(by_hand * 256 - code, abs=1e-8)


def test_ramp_density_does_not_move_a_transition():
    weights = sar_loop.read_weights((CASES / "dac_weights.txt").read_text(), BITS)
    shares = sar_loop.levels(weights, BITS)
    coarse = sar_loop.transitions(shares, points_per_lsb=16)
    fine = sar_loop.transitions(shares, points_per_lsb=64)
    assert max(abs(a - b) for a, b in zip(coarse[1:], fine[1:])) < 1e-11


def test_missing_codes_share_a_transition():
    weights = ideal()
    weights["B6"] = 62  # codes 63 and 64 with B6 short by two units
    points = sar_loop.transitions(sar_loop.levels(weights, BITS))
    assert all(b >= a for a, b in zip(points[1:], points[2:]))
    dnl, _ = sar_loop.linearity(points)
    assert min(dnl.values()) == pytest.approx(-1.0, abs=1e-8)


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("order", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_picks_least_and_greatest_in_either_order(order):
    values = {10: order[0], 20: order[1], 30: 0.0}
    (low_code, low), (high_code, high) = sar_loop.worst(values)
    assert (low, high) == (-0.2, 0.3)
    assert low_code == (20 if order[0] == 0.3 else 10)
    assert high_code == (10 if order[0] == 0.3 else 20)


@pytest.mark.parametrize("first, second", [("B7", "B6"), ("B6", "B7")])
def test_unequal_errors_of_either_sign_in_either_order(first, second):
    weights = ideal()
    weights[first] += 0.3
    weights[second] -= 0.2
    dnl, inl = sar_loop.linearity(sar_loop.transitions(sar_loop.levels(weights, BITS)))
    out = figures(weights)
    assert out["dnl_lsb"] == [min(dnl.values()), max(dnl.values())]
    assert out["inl_lsb"] == [min(inl.values()), max(inl.values())]
    assert out["dnl_lsb"][0] < -0.1 and out["dnl_lsb"][1] > 0.1


# BAD INPUT
def test_missing_bit_fails():
    weights = ideal()
    del weights["B3"]
    with pytest.raises(LoopError, match="no weight for B3"):
        sar_loop.read_weights(text(weights), BITS)


@pytest.mark.parametrize("value, message", [("nan", "not a number"), ("-3.8e-03", "not a positive number"),
                                            ("0", "not a positive number"), ("inf", "not a number"),
                                            ("1e999", "not a positive number"),
                                            ("4.87e-01,", "not a number"), ("fourty", "not a number")])
def test_bad_weight_fails(value, message):
    lines = text(ideal()).replace("weight_b5 = 3.2000000000e+01", f"weight_b5 = {value}")
    with pytest.raises(LoopError, match=message):
        sar_loop.read_weights(lines, BITS)


@pytest.mark.parametrize("line, message", [("weight_b5 3.2e+01", "cannot read"), ("weight_b9 = 1.0", "not a port"),
                                           ("weight_b5 = 3.2e+01 extra", "cannot read"),
                                           ("weight_b5 = 32", "a second weight")])
def test_garbled_line_fails(line, message):
    lines = text(ideal()) + line + "\n"
    with pytest.raises(LoopError, match=message):
        sar_loop.read_weights(lines, BITS)


def test_command_prints_both_bounds_and_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    record = ROOT / "tests/cases/sizing_record.json"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text((CASES / "dac_weights.txt").read_text())
    assert sar_loop.main(["--record", str(record)]) == 0
    printed = capsys.readouterr().out
    assert printed.count("dnl_lsb = ") == 2 and printed.count("inl_lsb = ") == 2
    assert "error_code218_lsb = " in printed and "weight_error_bt_lsb = " in printed

    (tmp_path / "run.log").write_text("weight_b7 = nan\n")
    assert sar_loop.main(["--record", str(record)]) == 2
    assert "weight of B7 is 'nan', not a number" in capsys.readouterr().err
    assert sar_loop.main(["--record", str(record), str(tmp_path / "absent.log")]) == 2
    assert "cannot be read" in capsys.readouterr().err


# REAL NGSPICE
def bench(netlist, library="cap_typ"):
    body = (ROOT / "benches/dac.sp").read_text().split("\n", 1)[1]
    return (f"dac bench test\n.lib cornerCAP.lib {library}\n.include {netlist}\n.temp 27\n.param vdd=1.2\n"
            f".option seed=3\n{body}")


def test_bench_on_the_schematic_gives_binary_weights(tmp_path):
    netlist = ROOT / "build/netlist/cdac.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no netlist (make views)")
    weights = sar_loop.read_weights(ngspice.run(bench(netlist), tmp_path), BITS)
    total = sum(weights.values())
    for index, net in enumerate(PORTS):
        units = 2 ** (7 - index) if net != "BT" else 1
        assert weights[net] / total * 256 == pytest.approx(units, rel=1e-6, abs=0)
    out = figures(weights)
    assert max(abs(value) for value in out["dnl_lsb"]) < 1e-4


def test_bench_on_an_array_short_of_one_msb_unit(tmp_path):
    netlist = (ROOT / "build/netlist/cdac.spice").read_text()
    start = netlist.index("xc7_128")
    end = netlist.index("\n\n", start)
    short = tmp_path / "cdac_short.spice"
    short.write_text(netlist[:start] + netlist[end + 2:])
    weights = sar_loop.read_weights(ngspice.run(bench(short), tmp_path / "run"), BITS)
    assert min(figures(weights)["dnl_lsb"]) == pytest.approx(-1.0, abs=1e-4)


def test_bench_with_mismatch_moves_the_weights(tmp_path):
    netlist = ROOT / "build/netlist/cdac.spice"
    weights = sar_loop.read_weights(ngspice.run(bench(netlist, "cap_typ_mismatch"), tmp_path), BITS)
    errors = figures(weights)
    assert any(abs(errors[f"weight_error_{net.lower()}_lsb"][0]) > 1e-3 for net in PORTS)
    assert all(math.isfinite(value) for value in errors["dnl_lsb"])
