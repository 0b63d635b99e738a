import pytest

from ngspice_run import ROOT, BenchError, figure, run

DECK = ROOT / "benches/decision.sp"
CASES = [f"decision_{sign}_{level}_ns" for level in ["mid", "high", "low"] for sign in ["pos", "neg"]]


DUT = "xdut vdd vss clk inp inn outp outn comparator"


def timing_only(replacements):
    deck = DECK.read_text()

    # Only the picking of the worst case is under test, so the offset search is cut and the
    # time step relaxed.
    start, end = deck.find("* OFFSET END CHECKS"), deck.find(".endc")
    if start < 0 or end < start:
        raise BenchError(f"{DECK}: offset section not found")
    deck = deck[:start] + deck[end:]
    replacements = {"tran 20p $&stop": "tran 100p $&stop", **replacements}
    for old, new in replacements.items():
        if deck.count(old) != 1:
            raise BenchError(f"{DECK}: expected one {old!r}")
        deck = deck.replace(old, new)
    return deck


@pytest.mark.parametrize(
    "load, slowest, faster",
    [
        ("cloadp outp 0 {cload}", "decision_pos_low_ns", "decision_neg_low_ns"),
        ("cloadn outn 0 {cload}", "decision_neg_low_ns", "decision_pos_low_ns"),
    ],
)
def test_worst_case_is_reported(tmp_path, load, slowest, faster):
    heavy = load.replace("{cload}", "100f")
    output = run(timing_only({load: heavy}), tmp_path)
    cases = {name: figure(output, name) for name in CASES}
    assert all(len(values) == 1 for values in cases.values()), cases
    assert cases[slowest][0] > cases[faster][0] + 0.05
    assert figure(output, "decision_ns") == pytest.approx([max(v[0] for v in cases.values())], rel=1e-6)
    assert figure(output, "decision_ns") == pytest.approx(cases[slowest], rel=1e-6)


def test_no_decision_fails(tmp_path):
    # The low common mode of 0.05 V leaves the input pair off, so the low cases never decide.
    with pytest.raises(BenchError, match="measure"):
        run(timing_only({"shift=0.25": "shift=0.55"}), tmp_path)
    output = (tmp_path / "run.log").read_text()
    assert figure(output, "decision_ns") == []
    assert "decision missing" in output


def offset_only(volts):
    deck = DECK.read_text()

    # The timed cycles are cut, and a source in series with INP lowers the comparator's input
    # by volts, so the search must read back +volts.
    start, end = deck.find("* DECISION TIMES"), deck.find("* OFFSET END CHECKS")
    if start < 0 or end < start or deck.count(DUT) != 1:
        raise BenchError(f"{DECK}: decision section or {DUT!r} not found")
    deck = deck[:start] + deck[end:]
    return deck.replace(DUT, f"vseries inp inp_dut dc {volts}\n" + DUT.replace(" inp ", " inp_dut "))


# A search that stays in the first bracket takes two end checks and 9 steps, one that falls
# back two more end checks and 14 steps.
@pytest.mark.parametrize("volts, transients", [(5e-3, 11), (-5e-3, 11), (40e-3, 18), (-40e-3, 18)])
def test_offset_trials_read_back_a_series_source(tmp_path, volts, transients):
    output = run(offset_only(volts), tmp_path)
    assert figure(output, "offset_nominal_mv") == pytest.approx([1e3 * volts], abs=0.1)
    assert output.count("Doing analysis") == transients


def test_offset_search_without_flip_gives_no_figure(tmp_path):
    output = run(offset_only(0.31), tmp_path)
    assert figure(output, "offset_nominal_mv") == []
    assert "offset search failed" in output
