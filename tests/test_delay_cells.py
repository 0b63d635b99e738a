from pathlib import Path

import pytest

from pilar import delay_cells
from pilar.delay_cells import DelayCellError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/delay_cells"
ROUTED = CASES / "routed.v"
CHAINS = CASES / "chains.v"


# RTL
def test_lengths_from_rtl():
    assert delay_cells.chain_lengths(CHAINS) == {"TOP_CELLS": 2, "VIN_CELLS": 1, "BIT_CELLS": 1}
    assert delay_cells.chain_lengths(ROOT / "digital/sar_logic.v") == {"TOP_CELLS": 4, "VIN_CELLS": 2, "BIT_CELLS": 2}


def test_expected_names():
    names = delay_cells.expected_cells({"TOP_CELLS": 2, "VIN_CELLS": 1, "BIT_CELLS": 1})
    assert len(names) == 11
    assert names["u_top_gap.g_cell[1].u_delay"] == ("u_top_gap", 1)
    assert names["g_bit[7].u_gap.g_cell[0].u_delay"] == ("g_bit[7].u_gap", 0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("parameter integer VIN_CELLS = 1,", ""),
    lambda text: text.replace("VIN_CELLS = 1", "VIN_CELLS = 0"),
    lambda text: text + "module other #(parameter integer BIT_CELLS = 3) ();\nendmodule\n",
])
def test_rtl_without_one_default_fails(tmp_path, edit):
    rtl = tmp_path / "chains.v"
    rtl.write_text(edit(CHAINS.read_text()))
    with pytest.raises(DelayCellError):
        delay_cells.chain_lengths(rtl)


# NETLIST
def test_case_passes_and_lists_hold_cells(tmp_path, capsys):
    assert delay_cells.main([str(ROUTED), "--rtl", str(CHAINS)]) == 0
    output = capsys.readouterr().out
    assert "PASS, all 11 cells" in output and "hold93" in output


def test_escaped_names_and_buses_are_read():
    instances = delay_cells.read_netlist(ROUTED)
    cell, pins = instances["u_top_gap.g_cell[1].u_delay"]
    assert cell == "sg13g2_dlygate4sd3_1"
    assert pins == {"A": "u_top_gap.node[1]", "X": "u_top_gap.X"}
    assert instances["_001_"][1]["X"] == "Q[0]"
    assert instances["FILLER_0_0"] == ("sg13g2_fill_1", {})


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace(" sg13g2_dlygate4sd3_1 \\g_bit[3].u_gap.g_cell[0].u_delay  (.A(\\g_bit[3].u_gap.A ),\n"
                               "    .X(\\g_bit[3].u_gap.X ));", ""), "g_bit[3].u_gap.g_cell[0].u_delay: missing"),
    (lambda text: text.replace("sg13g2_dlygate4sd3_1 \\u_vin_gap", "sg13g2_buf_1 \\u_vin_gap"), "is a sg13g2_buf_1"),
    # a buffer put between the two cells of the first chain
    (lambda text: text.replace("(.A(\\u_top_gap.node[1] ),", "(.A(net9),") .replace(
        " sg13g2_fill_1", " sg13g2_buf_1 rebuffer (.A(\\u_top_gap.node[1] ),\n    .X(net9));\n sg13g2_fill_1"),
     "not by u_top_gap.g_cell[0].u_delay"),
    # a load taken from inside the first chain
    (lambda text: text.replace(" sg13g2_fill_1", " sg13g2_inv_1 tap (.A(\\u_top_gap.node[1] ),\n    .Y(net8));\n sg13g2_fill_1"),
     "inside the chain has other loads"),
    # the VIN gates' chain fed from the register instead of the first chain
    (lambda text: text.replace("sg13g2_dlygate4sd3_1 \\u_vin_gap.g_cell[0].u_delay  (.A(\\u_top_gap.X ),",
                               "sg13g2_dlygate4sd3_1 \\u_vin_gap.g_cell[0].u_delay  (.A(track),"),
     "not by u_top_gap.g_cell[1].u_delay"),
    # a bit's chain fed through a gate instead of straight from its register
    (lambda text: text.replace(".Q(\\g_bit[5].u_gap.A ),", ".Q(net7),").replace(
        " sg13g2_fill_1", " sg13g2_buf_1 extra (.A(net7),\n    .X(\\g_bit[5].u_gap.A ));\n sg13g2_fill_1"),
     "not by a register"),
    (lambda text: text.replace("(.A(\\u_top_gap.X ),\n    .X(\\u_vin_gap.X ));", "(.A(),\n    .X(\\u_vin_gap.X ));"),
     "pin A or X is not connected"),
])
def test_broken_chain_fails(tmp_path, capsys, edit, says):
    text = edit(ROUTED.read_text())
    assert text != ROUTED.read_text()
    path = tmp_path / "routed.v"
    path.write_text(text)
    assert delay_cells.main([str(path), "--rtl", str(CHAINS)]) == 1
    captured = capsys.readouterr()
    assert says in captured.err and "FAIL" in captured.out


def test_two_drivers_on_a_chain_input_fail(tmp_path):
    text = ROUTED.read_text().replace(" sg13g2_fill_1", " sg13g2_buf_1 second (.A(CLK),\n    .X(track));\n sg13g2_fill_1")
    path = tmp_path / "routed.v"
    path.write_text(text)
    found, _ = delay_cells.check(delay_cells.read_netlist(path), delay_cells.chain_lengths(CHAINS))
    assert found == ["u_top_gap.g_cell[0].u_delay: input net track has 2 drivers"]


@pytest.mark.parametrize("text", [
    "",
    "module a (x);\n input x;\nendmodule\nmodule b (y);\n input y;\nendmodule\n",
    "module a (x);\n input x;\nendmodule\n",
    ROUTED.read_text().replace(".X(\\u_vin_gap.X ));", "X(\\u_vin_gap.X ));"),
    ROUTED.read_text().replace(" sg13g2_tiehi", " always @(posedge CLK) x <= 1;\n sg13g2_tiehi"),
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "routed.v"
    path.write_text(text)
    assert delay_cells.main([str(path), "--rtl", str(CHAINS)]) == 2


def test_missing_files_fail(tmp_path):
    assert delay_cells.main([str(tmp_path / "none.v"), "--rtl", str(CHAINS)]) == 2
    assert delay_cells.main([str(ROUTED), "--rtl", str(tmp_path / "none.v")]) == 2


def test_drivers_come_from_the_kit_pin_directions():
    pins = delay_cells.outputs()
    assert pins["sg13g2_dlygate4sd3_1"] == {"X"}
    assert pins["sg13g2_dfrbpq_1"] == {"Q"}
    assert pins["sg13g2_tiehi"] == {"L_HI"}


def test_cell_the_kit_lacks_fails(tmp_path):
    path = tmp_path / "routed.v"
    path.write_text(ROUTED.read_text().replace("sg13g2_and2_1 _001_", "nokit_and2 _001_"))
    assert delay_cells.main([str(path), "--rtl", str(CHAINS)]) == 1
    found, _ = delay_cells.check(delay_cells.read_netlist(path), delay_cells.chain_lengths(CHAINS))
    assert found == ["cells that the kit's CDL lacks: nokit_and2"]


def test_missing_or_garbled_cdl_fails(tmp_path):
    with pytest.raises(DelayCellError):
        delay_cells.outputs(tmp_path / "none.cdl")
    garbled = tmp_path / "cells.cdl"
    garbled.write_text(".SUBCKT sg13g2_buf_1 X A VDD VSS\n*.PININFO A:I X:O\n")
    with pytest.raises(DelayCellError):
        delay_cells.outputs(garbled)
