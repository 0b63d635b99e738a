"""Finds every break-before-make delay cell of the SAR logic in the routed netlist.

The RTL's chain parameters give the cells that must be there; each must be the kit's delay cell,
in its chain order, with nothing else on the nodes between the cells of one chain. The chain
of the tracking register's copy must feed the VIN gates' chain directly, and every chain must
start at a register. Cells that the flow added for hold (other instance names) are listed and
allowed.
"""
import argparse
import re
import sys
from pathlib import Path

from . import routed_block

CELL = "sg13g2_dlygate4sd3_1"
REGISTER = re.compile(r"^sg13g2_s?df")
BITS = 8
CHAINS = (("u_top_gap", "TOP_CELLS"), ("u_vin_gap", "VIN_CELLS"))
BIT_CHAIN = ("g_bit[{bit}].u_gap", "BIT_CELLS")
COMMAND = "python -m pilar.delay_cells"


class DelayCellError(RuntimeError):
    pass


# RTL
def chain_lengths(rtl):
    """Cells of each chain, from the parameters' default values in the RTL."""
    text = Path(rtl).read_text()
    lengths = {}
    for name in ("TOP_CELLS", "VIN_CELLS", "BIT_CELLS"):
        found = re.findall(rf"\bparameter\s+integer\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise DelayCellError(f"{rtl}: no single default for parameter {name}")
        lengths[name] = int(found[0])
        if lengths[name] < 1:
            raise DelayCellError(f"{rtl}: {name} = {lengths[name]}, a chain needs one cell at least")
    return lengths


def expected_cells(lengths):
    """{instance: (chain, index)} for every delay cell of the RTL."""
    chains = [(prefix, lengths[parameter]) for prefix, parameter in CHAINS]
    chains += [(BIT_CHAIN[0].format(bit=bit), lengths[BIT_CHAIN[1]]) for bit in range(BITS)]
    return {f"{prefix}.g_cell[{index}].u_delay": (prefix, index) for prefix, count in chains for index in range(count)}


# NETLIST
def read_netlist(path):
    """{instance: (cell, {pin: net})} of the one flat module of a gate-level netlist, read by the
    routed block's reader, which fails on any statement that is not a declaration or a cell."""
    path = Path(path)
    try:
        module = routed_block.read_verilog(path.read_text(), str(path))
    except routed_block.BlockError as error:
        raise DelayCellError(str(error)) from error
    if not module["instances"]:
        raise DelayCellError(f"{path}: no instance")
    return {instance["name"]: (instance["cell"], instance["pins"]) for instance in module["instances"]}


def outputs(cdl=None):
    """{cell: output pins} from the kit's CDL pin directions."""
    path = Path(cdl) if cdl else routed_block.cdl_path()
    try:
        cells = routed_block.read_cdl(path.read_text(), str(path))
    except (OSError, routed_block.BlockError) as error:
        raise DelayCellError(f"{path}: {error}") from error
    return {name: {pin for pin, direction in cell["directions"].items() if direction == "O"}
            for name, cell in cells.items()}


def net_pins(instances):
    """{net: [(instance, pin)]} over every connection."""
    pins = {}
    for instance, (_, connections) in instances.items():
        for pin, net in connections.items():
            if net is not None:
                pins.setdefault(net, []).append((instance, pin))
    return pins


# CHECK
def check(instances, lengths, output_pins=None):
    """Problems with the delay cells, and the names of delay cells that are not the RTL's. A
    driver is a pin that the kit's CDL gives as an output."""
    output_pins = outputs() if output_pins is None else output_pins
    expected = expected_cells(lengths)
    problems = []
    for instance in sorted(expected):
        if instance not in instances:
            problems.append(f"{instance}: missing")
        elif instances[instance][0] != CELL:
            problems.append(f"{instance}: is a {instances[instance][0]}, not a {CELL}")
    if problems:
        return problems, []
    nets = net_pins(instances)

    unknown = sorted({cell for cell, _ in instances.values() if cell not in output_pins})
    if unknown:
        return [f"cells that the kit's CDL lacks: {', '.join(unknown)}"], []

    def drivers(net):
        return [(instance, pin) for instance, pin in nets.get(net, [])
                if pin in output_pins[instances[instance][0]]]

    chains = {}
    for instance, (prefix, index) in expected.items():
        chains.setdefault(prefix, {})[index] = instance
    for prefix, cells in sorted(chains.items()):
        for index in range(len(cells)):
            cell = cells[index]
            pins = instances[cell][1]
            if pins.get("A") is None or pins.get("X") is None:
                problems.append(f"{cell}: pin A or X is not connected")
                continue
            source = drivers(pins["A"])
            if len(source) != 1:
                problems.append(f"{cell}: input net {pins['A']} has {len(source)} drivers")
                continue
            if index > 0:
                if source[0] != (cells[index - 1], "X"):
                    problems.append(f"{cell}: driven by {source[0][0]}, not by {cells[index - 1]}")
                elif len(nets[pins["A"]]) != 2:
                    problems.append(f"{cell}: net {pins['A']} inside the chain has other loads")
            elif prefix == "u_vin_gap":
                last = chains["u_top_gap"][len(chains["u_top_gap"]) - 1]
                if source[0] != (last, "X"):
                    problems.append(f"{cell}: driven by {source[0][0]}, not by {last}")
            elif not REGISTER.match(instances[source[0][0]][0]):
                problems.append(f"{cell}: driven by {source[0][0]} ({instances[source[0][0]][0]}), not by a register")
    extra = sorted(instance for instance, (cell, _) in instances.items() if cell == CELL and instance not in expected)
    return problems, extra


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("netlist", help="the routed block's gate-level Verilog")
    parser.add_argument("--rtl", default="digital/sar_logic.v")
    args = parser.parse_args(argv)
    try:
        lengths = chain_lengths(args.rtl)
        problems, extra = check(read_netlist(args.netlist), lengths)
    except (OSError, DelayCellError) as error:
        print(f"delay cells: {error}", file=sys.stderr)
        return 2
    expected = len(expected_cells(lengths))
    for problem in problems:
        print(f"delay cells: {problem}", file=sys.stderr)
    if problems:
        print(f"delay cells: FAIL, {len(problems)} problems among the {expected} cells of the RTL")
        return 1
    print(f"delay cells: PASS, all {expected} cells of the RTL in their chains; "
          f"{len(extra)} more delay cells added by the flow: {', '.join(extra) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
