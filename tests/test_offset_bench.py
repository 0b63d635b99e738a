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


@pytest.mark.parametrize("volts", [0.31, 0.4, -0.31])
def test_source_beyond_quarter_supply_gives_no_figure(tmp_path, volts):
    output = run(with_series_source(volts), tmp_path)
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
