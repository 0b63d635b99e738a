import pytest

from ngspice_run import ROOT, BenchError, figure, run

DECK = ROOT / "benches/offset.sp"
DUT = "xdut vdd vss clk inp inn outp outn comparator"
RESOLUTION_MV = 0.2


def with_series_source(volts):
    deck = DECK.read_text()
    if deck.count(DUT) != 1:
        raise BenchError(f"{DECK}: expected one line {DUT!r}")

    # The source sits between the bench's INP and the comparator's, positive side at the bench,
    # so the comparator sees INP lowered by volts and the bench must read back +volts.
    series = f"vseries inp inp_dut dc {volts}\n" + DUT.replace(" inp ", " inp_dut ")
    return deck.replace(DUT, series)


@pytest.mark.parametrize("volts", [5e-3, -5e-3, 40e-3, -0.29])
def test_series_source_read_back(tmp_path, volts):
    output = run(with_series_source(volts), tmp_path)
    assert figure(output, "offset_mv") == pytest.approx([1e3 * volts], abs=RESOLUTION_MV)


# The first bracket is VDD / 128 either side, 9.4 mV at 1.2 V. A run that stays in it takes two
# end checks and 8 steps, and one that falls back to VDD / 4 two more end checks and 13 steps.
@pytest.mark.parametrize("volts, transients", [
    (9.0e-3, 10), (-9.0e-3, 10), (9.8e-3, 17), (-9.8e-3, 17), (40e-3, 17), (-40e-3, 17),
])
def test_first_bracket_and_fall_back(tmp_path, volts, transients):
    output = run(with_series_source(volts), tmp_path)
    assert figure(output, "offset_mv") == pytest.approx([1e3 * volts], abs=RESOLUTION_MV)
    assert output.count("Doing analysis") == transients


@pytest.mark.parametrize("volts", [0.31, 0.4, -0.31])
def test_source_beyond_quarter_supply_gives_no_figure(tmp_path, volts):
    output = run(with_series_source(volts), tmp_path)
    assert figure(output, "offset_mv") == []
    assert "offset search failed" in output
    assert output.count("Doing analysis") == 4


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    clock = "vclk clk 0 pulse(0 {vdd} 200p {edge} {edge} 1 2)"
    deck = with_series_source(0)
    if deck.count(clock) != 1:
        raise BenchError(f"{DECK}: expected one line {clock!r}")
    output = run(deck.replace(clock, "vclk clk 0 dc 0"), tmp_path)
    assert figure(output, "offset_mv") == []
    assert "offset search failed" in output


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        run(with_series_source(0), tmp_path, netlist=tmp_path / "comparator.spice")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run(with_series_source(0), tmp_path, netlist=ROOT / "tests/cases/garbled_comparator.spice")


@pytest.mark.parametrize("line", ["offset_mv = ", "offset_mv = 1.2.3", "offset_mv = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        figure(f"{line}\n", "offset_mv")
