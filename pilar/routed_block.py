"""SPICE subcircuit of a routed digital block: the kit's cells at transistor level and the route's
RC network from the flow's SPEF."""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import ngspice

SUPPLIES = ("VDD", "VSS")
TOTAL_TOLERANCE = 1e-3  # relative, the SPEF's totals are rounded to six digits
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT")


class BlockError(RuntimeError):
    pass


def cdl_path():
    return ngspice.kit_path() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


# CELLS
def read_cdl(text, where="cdl"):
    """Cells of a CDL library: their pins in order, pin directions and device lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"{where}:{number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.startswith("*.PININFO"):
            lines.append((number, line))
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))
    cells, cell = {}, None
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if cell is not None:
                raise BlockError(f"{where}:{number}: .SUBCKT inside {cell['name']}")
            if len(fields) < 2:
                raise BlockError(f"{where}:{number}: .SUBCKT without a name")
            cell = {"name": fields[1], "pins": fields[2:], "directions": {}, "devices": []}
        elif keyword == ".ENDS":
            if cell is None:
                raise BlockError(f"{where}:{number}: .ENDS outside a cell")
            cells[cell["name"]] = cell
            cell = None
        elif cell is None:
            raise BlockError(f"{where}:{number}: cannot read {line.strip()[:80]!r} outside a cell")
        elif keyword == "*.PININFO":
            for entry in fields[1:]:
                pin, _, direction = entry.rpartition(":")
                cell["directions"][pin] = direction
        else:
            cell["devices"].append((number, fields))
    if cell is not None:
        raise BlockError(f"{where}: {cell['name']} has no .ENDS")
    return cells


def spice_cell(cell, where="cdl"):
    """A CDL cell as an ngspice subcircuit. The kit's MOS models are subcircuits, so every M
    device becomes an X instance with its parameters as they stand."""
    lines = [f".subckt {cell['name']} {' '.join(cell['pins'])}"]
    for number, fields in cell["devices"]:
        if fields[0][0].upper() != "M" or len(fields) < 6:
            raise BlockError(f"{where}:{number}: {cell['name']} holds {fields[0]}, which is not a MOS device")
        lines.append(" ".join([f"X{fields[0]}"] + fields[1:]))
    lines.append(f".ends {cell['name']}")
    return lines


# VERILOG
TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+)|(\d+)|([()\[\]:;,.{}=]))")


def tokens(text, where="verilog"):
    text = re.sub(r"/\*.*?\*/", lambda match: " " * len(match.group(0)), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    found, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return found
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise BlockError(f"{where}:{line}: cannot read {text[position:position + 40]!r}")
        escaped, name, constant, number, mark = match.groups()
        line = text.count("\n", 0, position) + 1
        if escaped:
            found.append(("name", escaped[1:], line))
        elif name:
            found.append(("name", name, line))
        elif constant:
            found.append(("constant", constant, line))
        elif number:
            found.append(("number", number, line))
        else:
            found.append(("mark", mark, line))
        position = match.end()


class Reader:
    def __init__(self, found, where):
        self.found, self.index, self.where = found, 0, where

    def peek(self):
        return self.found[self.index] if self.index < len(self.found) else ("end", "", self.line())

    def line(self):
        return self.found[min(self.index, len(self.found) - 1)][2] if self.found else 0

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = value or kind or "a token"
            raise BlockError(f"{self.where}:{token[2]}: expected {wanted!r}, found {token[1] or 'the end'!r}")
        self.index += 1
        return token[1]

    def next_is(self, value):
        return self.peek()[0] in ("mark", "name") and self.peek()[1] == value


def read_verilog(text, where="verilog"):
    """The one module of a flat gate-level netlist: ports with directions, bus ranges and cell
    instances with their pin connections. A bus bit is named as in SPEF, D[7]."""
    reader = Reader(tokens(text, where), where)
    reader.take("name", "module")
    module = {"name": reader.take("name"), "ports": [], "directions": {}, "buses": {}, "instances": []}
    reader.take("mark", "(")
    while not reader.next_is(")"):
        module["ports"].append(reader.take("name"))
        if not reader.next_is(")"):
            reader.take("mark", ",")
    reader.take("mark", ")")
    reader.take("mark", ";")
    while not reader.next_is("endmodule"):
        kind, word, line = reader.peek()
        if kind != "name":
            raise BlockError(f"{where}:{line}: expected a declaration or an instance, found {word!r}")
        reader.take()
        if word in ("input", "output", "inout", "wire"):
            bounds = None
            if reader.next_is("["):
                reader.take("mark", "[")
                high = int(reader.take("number"))
                reader.take("mark", ":")
                low = int(reader.take("number"))
                reader.take("mark", "]")
                bounds = (high, low)
            while True:
                name = reader.take("name")
                if word != "wire":
                    module["directions"][name] = word
                if bounds:
                    module["buses"][name] = bounds
                if reader.next_is(";"):
                    break
                reader.take("mark", ",")
            reader.take("mark", ";")
        elif word == "assign":
            raise BlockError(f"{where}:{line}: assign statements are not supported; the netlist must hold cells only")
        else:
            instance = {"cell": word, "name": reader.take("name"), "pins": {}, "line": line}
            reader.take("mark", "(")
            while not reader.next_is(")"):
                reader.take("mark", ".")
                pin = reader.take("name")
                reader.take("mark", "(")
                net = None
                if not reader.next_is(")"):
                    token = reader.peek()
                    if token[0] != "name":
                        raise BlockError(f"{where}:{token[2]}: {instance['name']}.{pin} is tied to {token[1]!r};"
                                         " only nets are supported")
                    net = reader.take("name")
                    if reader.next_is("["):
                        reader.take("mark", "[")
                        net = f"{net}[{reader.take('number')}]"
                        reader.take("mark", "]")
                reader.take("mark", ")")
                if pin in instance["pins"]:
                    raise BlockError(f"{where}:{line}: {instance['name']} connects {pin} twice")
                instance["pins"][pin] = net
                if not reader.next_is(")"):
                    reader.take("mark", ",")
            reader.take("mark", ")")
            reader.take("mark", ";")
            module["instances"].append(instance)
    reader.take("name", "endmodule")
    if reader.peek()[0] != "end":
        raise BlockError(f"{where}:{reader.peek()[2]}: text after endmodule")
    missing = [port for port in module["ports"] if port not in module["directions"]]
    if missing:
        raise BlockError(f"{where}: ports without a direction: {', '.join(missing)}")
    return module


def port_bits(module):
    """Every port bit in header order, a bus from its first index to its last."""
    bits = []
    for port in module["ports"]:
        if port in module["buses"]:
            high, low = module["buses"][port]
            step = -1 if high >= low else 1
            bits += [(f"{port}[{index}]", module["directions"][port]) for index in range(high, low + step, step)]
        else:
            bits.append((port, module["directions"][port]))
    return bits


# SPEF
def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def split_node(token, delimiter):
    """A SPEF node as (name or map index, suffix or None), split at the last unescaped delimiter."""
    for index in range(len(token) - 1, 0, -1):
        if token[index] == delimiter and token[index - 1] != "\\":
            return token[:index], token[index + 1:]
    return token, None


def read_spef(text, where="spef"):
    """Name map, ports and every D_NET with its total, connections, capacitors and resistors, in
    farads and ohms, by resolved names. A node is (net or instance, suffix or None)."""
    spef = {"ports": {}, "nets": {}, "delimiter": ":"}
    names = {}
    c_unit = r_unit = None
    section, net = None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        fields = line.split()
        keyword = fields[0]

        def node(token):
            prefix, suffix = split_node(token, spef["delimiter"])
            if prefix.startswith("*"):
                if prefix not in names:
                    raise BlockError(f"{where}:{number}: {prefix} is not in the name map")
                prefix = names[prefix]
            else:
                prefix = unescape(prefix)
            return prefix, suffix

        def value(token, unit):
            try:
                result = float(token)
            except ValueError:
                raise BlockError(f"{where}:{number}: {token!r} is not a number") from None
            if not math.isfinite(result) or result < 0:
                raise BlockError(f"{where}:{number}: {token!r} is not a value")
            return result * unit

        if keyword in HEADER:
            if keyword == "*DELIMITER":
                spef["delimiter"] = fields[1]
            section = "header"
        elif keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in C_UNITS:
                raise BlockError(f"{where}:{number}: cannot read the capacitance unit {line!r}")
            c_unit = float(fields[1]) * C_UNITS[fields[2].upper()]
        elif keyword == "*R_UNIT":
            if len(fields) != 3 or fields[2].upper() not in R_UNITS:
                raise BlockError(f"{where}:{number}: cannot read the resistance unit {line!r}")
            r_unit = float(fields[1]) * R_UNITS[fields[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*PORTS":
            section = "ports"
        elif keyword == "*D_NET":
            if net is not None:
                raise BlockError(f"{where}:{number}: *D_NET inside {net['name']}, which has no *END")
            if c_unit is None or r_unit is None:
                raise BlockError(f"{where}:{number}: *D_NET before *C_UNIT and *R_UNIT")
            if len(fields) != 3:
                raise BlockError(f"{where}:{number}: cannot read {line!r}")
            name = node(fields[1])[0]
            if name in spef["nets"]:
                raise BlockError(f"{where}:{number}: a second *D_NET for {name}")
            net = {"name": name, "total": value(fields[2], c_unit), "pins": {}, "ground": [], "coupling": [],
                   "resistors": [], "sections": set(), "line": number}
            section = "net"
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise BlockError(f"{where}:{number}: {keyword} outside a *D_NET")
            if keyword in net["sections"]:
                raise BlockError(f"{where}:{number}: a second {keyword} in {net['name']}")
            net["sections"].add(keyword)
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise BlockError(f"{where}:{number}: *END outside a *D_NET")
            if "*CONN" not in net["sections"] or "*CAP" not in net["sections"]:
                raise BlockError(f"{where}:{net['line']}: {net['name']} lacks a *CONN or *CAP section")
            spef["nets"][net["name"]] = net
            net, section = None, "between"
        elif section == "names" and keyword.startswith("*") and len(fields) == 2:
            names[keyword] = unescape(fields[1])
        elif section == "ports" and len(fields) >= 2 and fields[1] in ("I", "O", "B"):
            spef["ports"][unescape(fields[0])] = fields[1]
        elif section == "*CONN" and keyword in ("*I", "*P") and len(fields) >= 3:
            pin = node(fields[1])
            if keyword == "*I" and pin[1] is None:
                raise BlockError(f"{where}:{number}: {fields[1]} names no pin")
            cell = fields[fields.index("*D") + 1] if "*D" in fields[:-1] else None
            net["pins"][pin] = cell
        elif section == "*CAP" and len(fields) in (3, 4) and fields[0].isdigit():
            if len(fields) == 3:
                net["ground"].append((node(fields[1]), value(fields[2], c_unit), number))
            else:
                net["coupling"].append((node(fields[1]), node(fields[2]), value(fields[3], c_unit), number))
        elif section == "*RES" and len(fields) == 4 and fields[0].isdigit():
            net["resistors"].append((node(fields[1]), node(fields[2]), value(fields[3], r_unit), number))
        else:
            raise BlockError(f"{where}:{number}: cannot read {line[:80]!r}")
    if net is not None:
        raise BlockError(f"{where}: {net['name']} has no *END")
    if not spef["nets"]:
        raise BlockError(f"{where}: no *D_NET section")
    return spef


def check_net(net, where="spef"):
    """Every node of a net's own capacitors and resistors is one of its pins or its own internal
    nodes, the route joins every pin, and its capacitors add up to its total."""
    name = net["name"]

    def own(node):
        return node in net["pins"] or (node[0] == name and node[1] is not None)

    for node_a, node_b, ohms, number in net["resistors"]:
        for node in (node_a, node_b):
            if not own(node):
                raise BlockError(f"{where}:{number}: resistor of {name} at {format_node(node)}, not a node of {name}")
        if ohms <= 0:
            raise BlockError(f"{where}:{number}: resistor of {name} of {ohms} ohm")
    for node, _, number in net["ground"]:
        if not own(node):
            raise BlockError(f"{where}:{number}: capacitor of {name} at {format_node(node)}, not a node of {name}")
    for node_a, node_b, _, number in net["coupling"]:
        if not own(node_a) and not own(node_b):
            raise BlockError(f"{where}:{number}: coupling capacitor in {name} touches none of its nodes")

    total = sum(farads for _, farads, _ in net["ground"]) + sum(farads for _, _, farads, _ in net["coupling"])
    if abs(total - net["total"]) > TOTAL_TOLERANCE * max(net["total"], 1e-18):
        raise BlockError(f"{where}:{net['line']}: the capacitors of {name} add up to {total:.6g} F, "
                         f"its total is {net['total']:.6g} F")

    if len(net["pins"]) > 1 and "*RES" not in net["sections"]:
        raise BlockError(f"{where}:{net['line']}: {name} has {len(net['pins'])} pins and no *RES section")
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for node_a, node_b, _, _ in net["resistors"]:
        parent[root(node_a)] = root(node_b)
    groups = {root(pin) for pin in net["pins"]}
    if len(groups) > 1:
        raise BlockError(f"{where}:{net['line']}: the route does not join every pin of {name}")


def format_node(node):
    return node[0] if node[1] is None else f"{node[0]}:{node[1]}"


# SUBCIRCUIT
def spice_name(name, taken):
    """A node or instance name of letters, digits and underscores, made unique in taken."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
    candidate, index = base, 1
    while candidate.lower() in taken:
        index += 1
        candidate = f"{base}_{index}"
    taken.add(candidate.lower())
    return candidate


def port_name(bit):
    return re.sub(r"\[(\d+)\]$", r"\1", bit)


def subcircuit(module, spef, cells, where_verilog="verilog", where_spef="spef"):
    """The block's subcircuit: its port bits in header order, then VDD and VSS; the cells used,
    each once; an instance per cell with devices; and every net's route."""
    ports = port_bits(module)
    taken = set()
    port_nodes = {bit: spice_name(port_name(bit), taken) for bit, _ in ports}
    for supply in SUPPLIES:
        if supply.lower() in taken:
            raise BlockError(f"{where_verilog}: a port is named {supply}")
        taken.add(supply.lower())

    # nets that the netlist uses
    used = defaultdict(list)
    for instance in module["instances"]:
        cell = cells.get(instance["cell"])
        if cell is None:
            raise BlockError(f"{where_verilog}:{instance['line']}: {instance['name']} is a {instance['cell']},"
                             " which the cell library lacks")
        if not cell["devices"]:
            continue
        for pin, net in instance["pins"].items():
            if pin not in cell["pins"] or pin in SUPPLIES:
                raise BlockError(f"{where_verilog}:{instance['line']}: {instance['cell']} has no signal pin {pin}")
            if net is not None:
                used[net].append((instance["name"], pin, instance["cell"]))
    for bit, _ in ports:
        used.setdefault(bit, [])

    missing = sorted(net for net in used if net not in spef["nets"])
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise BlockError(f"{where_spef}: no *D_NET for nets of the netlist: {shown}")
    extra = sorted(net for net in spef["nets"] if net not in used)
    if extra:
        raise BlockError(f"{where_spef}: *D_NET for nets that the netlist lacks: {', '.join(extra[:5])}")

    # pins of each net against the SPEF's connections
    instances = {instance["name"]: instance for instance in module["instances"]}
    for name, connections in used.items():
        net = spef["nets"][name]
        check_net(net, where_spef)
        expected = {(instance, pin): cell for instance, pin, cell in connections}
        if name in port_nodes:
            expected[(name, None)] = None
        for node, cell in net["pins"].items():
            if node not in expected:
                if node[0] in instances and not cells[instances[node[0]]["cell"]]["devices"]:
                    continue
                raise BlockError(f"{where_spef}:{net['line']}: {name} connects {format_node(node)}, "
                                 "which the netlist does not")
            if cell is not None and expected[node] is not None and cell != expected[node]:
                raise BlockError(f"{where_spef}:{net['line']}: {format_node(node)} is a {cell} in the SPEF and a "
                                 f"{expected[node]} in the netlist")
        absent = [format_node(node) for node in expected if node not in net["pins"]]
        if absent:
            raise BlockError(f"{where_spef}:{net['line']}: {name} lacks the connections {', '.join(absent)}")

    # node names: ports, then pins and internal nodes net by net
    nodes = {}
    for name in sorted(used):
        net = spef["nets"][name]
        for node in net["pins"]:
            if node in nodes:
                raise BlockError(f"{where_spef}:{net['line']}: {format_node(node)} is in two nets")
            nodes[node] = port_nodes[name] if node == (name, None) else spice_name(format_node(node), taken)
        for node_a, node_b, _, _ in net["resistors"]:
            for node in (node_a, node_b):
                if node not in nodes:
                    nodes[node] = spice_name(format_node(node), taken)
        for node, _, _ in net["ground"]:
            if node not in nodes:
                nodes[node] = spice_name(format_node(node), taken)
    for name in sorted(used):
        for node_a, node_b, _, number in spef["nets"][name]["coupling"]:
            for node in (node_a, node_b):
                if node not in nodes:
                    raise BlockError(f"{where_spef}:{number}: coupling capacitor at {format_node(node)}, "
                                     "a node of no net")

    lines = []
    for cell_name in sorted({instance["cell"] for instance in module["instances"]}):
        if cells[cell_name]["devices"]:
            lines += spice_cell(cells[cell_name]) + [""]
    lines.append(f".subckt {module['name']} {' '.join(port_nodes[bit] for bit, _ in ports)} {' '.join(SUPPLIES)}")

    # cells
    instance_names = set()
    for instance in module["instances"]:
        cell = cells[instance["cell"]]
        if not cell["devices"]:
            continue
        terminals = []
        for pin in cell["pins"]:
            if pin in SUPPLIES:
                terminals.append(pin)
            elif instance["pins"].get(pin) is not None:
                terminals.append(nodes[(instance["name"], pin)])
            elif cell["directions"].get(pin) == "O":
                terminals.append(spice_name(f"{instance['name']}:{pin}:open", taken))
            else:
                raise BlockError(f"{where_verilog}:{instance['line']}: input {pin} of {instance['name']} "
                                 "is not connected")
        lines.append(f"X{spice_name(instance['name'], instance_names)} {' '.join(terminals)} {instance['cell']}")

    # route
    lines.append("")
    resistors = capacitors = 0
    coupled = {}
    for name in sorted(used):
        net = spef["nets"][name]
        lines.append(f"* {name}")
        for node_a, node_b, ohms, _ in net["resistors"]:
            resistors += 1
            lines.append(f"R{resistors} {nodes[node_a]} {nodes[node_b]} {ohms:.6g}")
        for node, farads, _ in net["ground"]:
            if farads > 0:
                capacitors += 1
                lines.append(f"C{capacitors} {nodes[node]} VSS {farads:.6g}")
        for node_a, node_b, farads, number in net["coupling"]:
            pair = frozenset((node_a, node_b))
            if pair in coupled:
                if not math.isclose(coupled[pair], farads, rel_tol=TOTAL_TOLERANCE):
                    raise BlockError(f"{where_spef}:{number}: coupling capacitor between {format_node(node_a)} "
                                     f"and {format_node(node_b)} of {farads:.6g} F here, {coupled[pair]:.6g} F before")
                continue
            coupled[pair] = farads
            if farads > 0:
                capacitors += 1
                lines.append(f"C{capacitors} {nodes[node_a]} {nodes[node_b]} {farads:.6g}")
    lines.append(f".ends {module['name']}")
    return lines


def write(verilog, spef, cdl, out):
    verilog, spef, cdl, out = Path(verilog), Path(spef), Path(cdl), Path(out)
    texts = []
    for path in (verilog, spef, cdl):
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise BlockError(f"{path}: cannot be read ({error.strerror})") from None
    module = read_verilog(texts[0], str(verilog))
    lines = subcircuit(module, read_spef(texts[1], str(spef)), read_cdl(texts[2], str(cdl)), str(verilog), str(spef))
    title = f"* {module['name']}: {verilog.name} with the route of {spef.name}, cells of {cdl.name}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([title] + lines) + "\n")
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", required=True, help="the flow's 6_final.v")
    parser.add_argument("--spef", required=True, help="the flow's 6_final.spef")
    parser.add_argument("--cdl", help="cell library, the kit's sg13g2_stdcell.cdl unless given")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.verilog, args.spef, args.cdl or cdl_path(), args.out)
    except (BlockError, ngspice.NgspiceError) as error:
        print(f"routed_block: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
