import re
from collections import defaultdict
from pathlib import Path

import pytest

from pilar import routed_block
from pilar.routed_block import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VERILOG = (CASES / "routed_small.v").read_text()
SPEF = (CASES / "routed_small.spef").read_text()
FLOW = ROOT / "build/sar_logic/results/ihp-sg13g2/sar_logic/base"
CELLS = """.SUBCKT sg13g2_buf_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 X A VDD VDD sg13_lv_pmos
+ m=1 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
.SUBCKT sg13g2_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""


def build(verilog=VERILOG, spef=SPEF, cells=CELLS):
    return routed_block.subcircuit(routed_block.read_verilog(verilog), routed_block.read_spef(spef),
                                   routed_block.read_cdl(cells))


def net_capacitance(lines, port):
    """The capacitance on the nodes that the resistors join to port, a coupling capacitor once."""
    neighbours = defaultdict(set)
    for line in lines:
        if line.startswith("R"):
            _, node_a, node_b, _ = line.split()
            neighbours[node_a].add(node_b)
            neighbours[node_b].add(node_a)
    nodes, todo = {port}, [port]
    while todo:
        for node in neighbours[todo.pop()] - nodes:
            nodes.add(node)
            todo.append(node)
    total = 0.0
    for line in lines:
        if line.startswith("C"):
            _, node_a, node_b, farads = line.split()
            if node_a in nodes or node_b in nodes:
                total += float(farads)
    return total


# SMALL CASE
def test_small_block_has_its_cells_ports_and_route():
    lines = build()
    subckt = lines[lines.index(".subckt small IN OUT1 OUT0 VDD VSS"):]
    assert [line.split()[-1] for line in subckt if line.startswith("X")] == \
        ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"]
    assert "Xu1 u1_X u1_A VDD VSS sg13g2_buf_1" in subckt
    assert sum(line.startswith("R") for line in subckt) == 8
    assert sum(line.startswith("C") and " VSS " not in line for line in subckt) == 1
    assert not any("fill" in line for line in lines)
    assert "XMP0 X A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1" in lines


def test_net_capacitance_matches_the_spef_total():
    lines = build()
    assert net_capacitance(lines, "IN") == pytest.approx(0.0044e-12, rel=1e-6)
    assert net_capacitance(lines, "OUT1") == pytest.approx(0.002e-12, rel=1e-6)


def test_written_file_has_a_title_and_the_kit_cells(tmp_path):
    out = tmp_path / "small.spice"
    (tmp_path / "small.v").write_text(VERILOG)
    (tmp_path / "small.spef").write_text(SPEF)
    routed_block.write(tmp_path / "small.v", tmp_path / "small.spef", routed_block.cdl_path(), out)
    text = out.read_text()
    assert text.startswith("* small: small.v with the route of small.spef")
    assert text.count(".subckt sg13g2_") == 3 and ".subckt small " in text


# FAULTS
def test_missing_d_net_section_fails():
    spef = SPEF[:SPEF.index("*D_NET *4")]
    with pytest.raises(BlockError, match=r"no \*D_NET for nets of the netlist: OUT\[1\]"):
        build(spef=spef)


def test_spef_without_any_net_fails():
    with pytest.raises(BlockError, match=r"no \*D_NET section"):
        routed_block.read_spef(SPEF[:SPEF.index("*D_NET *1")])


def test_net_without_end_or_conn_fails():
    with pytest.raises(BlockError, match="has no \\*END"):
        routed_block.read_spef(SPEF.rstrip()[:-len("*END")])
    with pytest.raises(BlockError, match="lacks a \\*CONN or \\*CAP"):
        routed_block.read_spef(SPEF.replace("*CONN\n*P OUT[1] O\n*I *7:Y O *D sg13g2_nand2_1\n", ""))


def test_unparsed_spef_line_fails():
    with pytest.raises(BlockError, match=r"spef:\d+: cannot read 'something else'"):
        routed_block.read_spef(SPEF.replace("*RES\n1 *7:Y", "*RES\nsomething else\n1 *7:Y"))


def test_garbled_value_and_unmapped_name_fail():
    with pytest.raises(BlockError, match="'0.00x1' is not a number"):
        routed_block.read_spef(SPEF.replace("1 *6:Y OUT[0] 12", "1 *6:Y OUT[0] 0.00x1"))
    with pytest.raises(BlockError, match=r"\*9 is not in the name map"):
        routed_block.read_spef(SPEF.replace("2 *7:Y 0.0005", "2 *9:Y 0.0005"))


def test_capacitors_that_miss_the_total_fail():
    with pytest.raises(BlockError, match="add up to"):
        build(spef=SPEF.replace("*D_NET *3 0.002", "*D_NET *3 0.0021"))


def test_route_that_leaves_a_pin_apart_fails():
    with pytest.raises(BlockError, match=r"does not join every pin of mid\[0\]"):
        build(spef=SPEF.replace("3 *2:1 *7:A 35\n", ""))


def test_net_of_two_pins_without_resistors_fails():
    with pytest.raises(BlockError, match="no \\*RES section"):
        build(spef=SPEF.replace("*RES\n1 *7:Y OUT[1] 18\n", ""))


def test_unknown_cell_fails():
    with pytest.raises(BlockError, match="u3 is a sg13g2_nand3_1, which the cell library lacks"):
        build(verilog=VERILOG.replace("sg13g2_nand2_1 u3", "sg13g2_nand3_1 u3"))


def test_cell_type_that_differs_from_the_spef_fails():
    cells = CELLS + CELLS.split(".SUBCKT sg13g2_inv_1")[0].replace("sg13g2_buf_1", "sg13g2_buf_2")
    with pytest.raises(BlockError, match="is a sg13g2_buf_1 in the SPEF and a sg13g2_buf_2"):
        build(verilog=VERILOG.replace("sg13g2_buf_1 u1", "sg13g2_buf_2 u1"), cells=cells)


def test_connections_that_differ_between_netlist_and_spef_fail():
    verilog = VERILOG.replace(".B(IN),", ".B(\\mid[0] ),")
    with pytest.raises(BlockError, match="IN connects u3:B, which the netlist does not"):
        build(verilog=verilog)
    spef = SPEF.replace("*I *7:A I *D sg13g2_nand2_1\n", "").replace("4 *7:A 0.0005\n", "").replace(
        "3 *2:1 *7:A 35\n", "").replace("*D_NET *2 0.0054", "*D_NET *2 0.0049")
    with pytest.raises(BlockError, match=r"mid\[0\] lacks the connections u3:A"):
        build(spef=spef)


def test_open_input_and_assign_and_constants_fail():
    with pytest.raises(BlockError, match="input B of u3 is not connected"):
        build(verilog=VERILOG.replace("    .B(IN),\n", ""), spef=SPEF.replace(
            "*I *7:B I *D sg13g2_nand2_1\n", "").replace("4 *7:B 0.0005\n", "").replace(
            "3 *1:1 *7:B 30\n", "").replace("*D_NET *1 0.0044", "*D_NET *1 0.0039"))
    with pytest.raises(BlockError, match="assign statements are not supported"):
        routed_block.read_verilog(VERILOG.replace("endmodule", "assign OUT[0] = IN;\nendmodule"))
    with pytest.raises(BlockError, match="tied to \"1'b0\""):
        routed_block.read_verilog(VERILOG.replace(".B(IN)", ".B(1'b0)"))


def test_unreadable_verilog_fails():
    with pytest.raises(BlockError, match=r"verilog:\d+: cannot read '#"):
        routed_block.read_verilog(VERILOG.replace("sg13g2_buf_1 u1", "sg13g2_buf_1 #1 u1"))


def test_cell_with_a_device_other_than_mos_fails():
    cells = CELLS.replace("MN0 Y A VSS VSS sg13_lv_nmos", "DD0 Y VSS dantenna\nMN0 Y A VSS VSS sg13_lv_nmos")
    with pytest.raises(BlockError, match="sg13g2_inv_1 holds DD0, which is not a MOS device"):
        build(cells=cells)


def test_coupling_capacitors_that_disagree_fail():
    spef = SPEF.replace("5 *2:1 *1:1 0.0004", "5 *2:1 *1:1 0.0005").replace("*D_NET *2 0.0054", "*D_NET *2 0.0055")
    with pytest.raises(BlockError, match="coupling capacitor between"):
        build(spef=spef)


def test_missing_files_fail(tmp_path):
    with pytest.raises(BlockError, match="cannot be read"):
        routed_block.write(tmp_path / "none.v", tmp_path / "none.spef", tmp_path / "none.cdl", tmp_path / "out.spice")


# ROUTED SAR LOGIC
def test_routed_sar_logic_has_every_cell_and_its_net_totals():
    verilog, spef = FLOW / "6_final.v", FLOW / "6_final.spef"
    assert verilog.is_file() and spef.is_file(), "run make digital first"
    module = routed_block.read_verilog(verilog.read_text())
    parsed = routed_block.read_spef(spef.read_text())
    cells = routed_block.read_cdl(routed_block.cdl_path().read_text())
    lines = routed_block.subcircuit(module, parsed, cells)
    header = next(line for line in lines if line.startswith(".subckt sar_logic "))
    assert header.split()[2:] == ["CLK", "COMP_CLK", "DECISION", "EOC", "SAMPLE", "SAMPLE_B", "START", "TOP_B",
                                  "ZERO_T"] + [f"{bus}{bit}" for bus in ("D", "REF_B", "ZERO")
                                               for bit in range(7, -1, -1)] + ["VDD", "VSS"]
    body = lines[lines.index(header):]
    instances = [line for line in body if line.startswith("X")]
    assert len(instances) == len(module["instances"])
    # the RTL's 22 delay cells and whatever the flow's hold repair added
    delay_cells = sum(instance["cell"] == "sg13g2_dlygate4sd3_1" for instance in module["instances"])
    assert delay_cells >= 22
    assert sum(line.endswith(" sg13g2_dlygate4sd3_1") for line in instances) == delay_cells
    for port in ("CLK", "SAMPLE", "TOP_B", "ZERO_T"):
        assert net_capacitance(body, port) == pytest.approx(parsed["nets"][port]["total"], rel=2e-3)
    assert not re.search(r"\bnan\b|\binf\b", "\n".join(lines))
