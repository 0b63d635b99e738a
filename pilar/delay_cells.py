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

CELL = "sg13g2_dlygate4sd3_1"
REGISTER = re.compile(r"^sg13g2_s?df")
BITS = 8
CHAINS = (("u_top_gap", "TOP_CELLS"), ("u_vin_gap", "VIN_CELLS"))
BIT_CHAIN = ("g_bit[{bit}].u_gap", "BIT_CELLS")
OUTPUTS = {"X", "Q", "Q_N", "Y", "L_HI", "L_LO"}  # the kit's output pin names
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
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*;$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?|\d+'[bh][01xz]+)?\s*\)")
DECLARATION = re.compile(r"^(input|output|inout|wire|assign)\b")


def _name(token):
    token = token.strip()
    return token[1:] if token.startswith("\\") else token


def read_netlist(path):
    """{instance: (cell, {pin: net})} of the one flat module of a gate-level netlist. Any statement
    that is neither a declaration nor an instance with named connections fails."""
    path = Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise DelayCellError(f"{path}: expected one module, found {len(modules)}")
    instances = {}
    for statement in modules[0][2].split(";"):
        statement = " ".join(statement.split())
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.match(statement + ";")
        if not match:
            raise DelayCellError(f"{path}: unparsed statement: {statement[:80]}")
        cell, instance, body = match.groups()
        pins = {}
        for piece in body.split(","):
            piece = piece.strip()
            if not piece:
                continue
            connection = CONNECTION.fullmatch(piece)
            if not connection:
                raise DelayCellError(f"{path}: unparsed connection of {_name(instance)}: {piece[:80]}")
            pins[connection.group(1)] = _name(connection.group(2)) if connection.group(2) else None
        instances[_name(instance)] = (_name(cell), pins)
    if not instances:
        raise DelayCellError(f"{path}: no instance")
    return instances


def net_pins(instances):
    """{net: [(instance, pin)]} over every connection."""
    pins = {}
    for instance, (_, connections) in instances.items():
        for pin, net in connections.items():
            if net is not None:
                pins.setdefault(net, []).append((instance, pin))
    return pins


# CHECK
def check(instances, lengths):
    """Problems with the delay cells, and the names of delay cells that are not the RTL's."""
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

    def drivers(net):
        return [(instance, pin) for instance, pin in nets.get(net, []) if pin in OUTPUTS]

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
