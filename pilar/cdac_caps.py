"""Top-plate capacitance of the extracted array and of its replica, in ngspice and by hand."""
import argparse
import math
import re
import sys
from pathlib import Path

from . import cdac, ngspice
from .provenance import generated
from .sizing import array_unit, load
from .sizing.worst import SizingError

CELLS = {"cdac": cdac.TOP, "cdac_replica": cdac.REPLICA_TOP}
REPLICA_LIMIT = 0.02  # VXR against VX, of VX
HAND_LIMIT = 0.01  # the hand sum against ngspice, of ngspice
FREQUENCY = 1e6
COMMAND = "python -m pilar.cdac_caps"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?$", re.IGNORECASE)


class CapacitanceError(RuntimeError):
    pass


# EXTRACTED NETLIST
def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise CapacitanceError(f"{where}: {text!r} is not a number")
    suffix = (match.group(2) or "").lower()
    scale = 1e6 if suffix == "meg" else SUFFIXES[suffix]
    return float(match.group(1)) * scale


def subcircuit(path, cell, error=CapacitanceError):
    """Ports and element lines (where, fields, line) of the one flat subcircuit cell of an extracted
    netlist. A second subcircuit, a line outside it or a missing .ends fails with error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror}); run signoff first") from None
    ports, elements, ended = None, [], False
    for number_, line in enumerate(lines, 1):
        where = f"{path}:{number_}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None or len(fields) < 2 or fields[1] != cell:
                raise error(f"{where}: expected one subcircuit {cell}")
            ports = fields[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise error(f"{where}: a line outside the subcircuit")
        else:
            elements.append((where, fields, line))
    if ports is None or not ended:
        raise error(f"{path}: no complete subcircuit {cell}")
    return ports, elements


def read_netlist(path, cell):
    """Ports, capacitors (a, b, w um, l um) and wiring capacitors (a, b, F) of one flat subcircuit.
    Any other line fails, so that a new kind of element is never left out of the sum."""
    ports, elements = subcircuit(path, cell)
    units, wiring = [], []
    for where, fields, line in elements:
        head = fields[0].lower()
        if head.startswith("x") and len(fields) >= 4 and fields[3] == "cap_cmim":
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if set(sizes) != {"w", "l"} or len(fields) != 6:
                raise CapacitanceError(f"{where}: a cap_cmim needs exactly w and l")
            units.append((fields[1], fields[2], number(sizes["w"], where) * 1e6, number(sizes["l"], where) * 1e6))
        elif head.startswith("c") and len(fields) == 4:
            wiring.append((fields[1], fields[2], number(fields[3], where)))
        else:
            raise CapacitanceError(f"{where}: cannot read {line.strip()!r}")
    return ports, units, wiring


def hand_sum(top, units, wiring, kit):
    """Capacitance of top to each other net: every unit from its drawn area and edge with the
    kit's values, plus the extracted wiring."""
    out = {}
    for a, b, width, length in units:
        if top not in (a, b) or a == b:
            continue
        other = b if a == top else a
        value = (kit["area_f_per_um2"] * width * length + kit["fringe_f_per_um"] * 2 * (width + length))
        out[other] = out.get(other, 0.0) + value
    for a, b, value in wiring:
        if top in (a, b) and a != b:
            other = b if a == top else a
            out[other] = out.get(other, 0.0) + value
    return out


# BENCH
def deck(cell, netlist, ports, top):
    sources = [f"v{port.lower()} {port} 0 dc 0 ac {1 if port == top else 0}" for port in ports]
    figures = [f"let c_{port.lower()} = mag(i(v{port.lower()}))/(2*pi*{FREQUENCY:g})" for port in ports]
    prints = [f"print c_{port.lower()}" for port in ports]
    return "\n".join([
        f"top-plate capacitance of the extracted {cell}",
        "",
        ".lib cornerCAP.lib cap_typ",
        f".include {Path(netlist).resolve()}",
        ".temp 27",
        "",
        "* PORTS",
        "* 1 V of AC on the top plate, every other port held at 0 V by its own source",
        *sources,
        f"xarray {' '.join(ports)} {cell}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=7",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        *figures,
        *prints,
        ".endc",
        ".end",
        "",
    ])


def read_printed(output, ports, where):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*c_(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = number(match.group(2).rstrip(","), where)
    missing = [port for port in ports if port.lower() not in values]
    if missing:
        raise CapacitanceError(f"{where}: ngspice printed no c_{missing[0].lower()}")
    return {port: values[port.lower()] for port in ports}


def simulate(cell, netlist, ports, top, runs):
    folder = Path(runs) / cell
    output = ngspice.run(deck(cell, netlist, ports, top), folder, "bench")
    return read_printed(output, ports, folder / "bench.log")


# JUDGEMENT
def relative(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0 or value < 0:
        raise CapacitanceError(f"cannot compare {value!r} with {reference!r}")
    return (value - reference) / reference


def judge(cells):
    """Faults of the measured cells: VXR's total against VX's, and each hand sum against ngspice."""
    faults = []
    for name, entry in cells.items():
        error = relative(entry["hand_total"], entry["bench_total"])
        entry["hand_error"] = error
        if abs(error) > HAND_LIMIT:
            faults.append(f"{name}: the hand sum {1e15 * entry['hand_total']:.1f} fF is {100 * error:+.2f} % "
                          f"from ngspice's {1e15 * entry['bench_total']:.1f} fF (limit {100 * HAND_LIMIT:g} %)")
    error = relative(cells["cdac_replica"]["bench_total"], cells["cdac"]["bench_total"])
    if abs(error) > REPLICA_LIMIT:
        faults.append(f"VXR's total is {100 * error:+.2f} % from VX's (limit {100 * REPLICA_LIMIT:g} %)")
    return error, faults


def weight_errors(values, bits):
    """Each bottom-plate net's capacitance to the top plate in LSB of the whole array, less its
    unit count. Every net of the array must be there."""
    want = cdac.units(bits)
    missing = [net for net in want if net not in values]
    if missing:
        raise CapacitanceError(f"no capacitance to {missing[0]}")
    for net in want:
        if not math.isfinite(values[net]) or values[net] <= 0:
            raise CapacitanceError(f"the capacitance to {net} is {values[net]!r}")
    lsb = sum(values[net] for net in want) / sum(want.values())
    return {net: values[net] / lsb - count for net, count in want.items()}


def measure(record_path, netlist_dir, runs):
    record = load(record_path)
    _, bits = array_unit(record, record_path)
    kit = record["capacitor"].get("kit")
    if not isinstance(kit, dict) or not all(isinstance(kit.get(key), (int, float))
                                            for key in ("area_f_per_um2", "fringe_f_per_um")):
        raise CapacitanceError(f"{record_path}: capacitor.kit has no area and fringe values")
    cells = {}
    for cell, top in CELLS.items():
        netlist = Path(netlist_dir) / f"{cell}.spice"
        ports, units, wiring = read_netlist(netlist, cell)
        if top not in ports:
            raise CapacitanceError(f"{netlist}: {top} is not a port of {cell}")
        bench = simulate(cell, netlist, ports, top, runs)
        hand = hand_sum(top, units, wiring, kit)
        others = {port: bench[port] for port in ports if port != top}
        cells[cell] = {"top": top, "netlist": str(netlist), "bench": others, "hand": hand,
                       "bench_total": bench[top], "hand_total": sum(hand.values()),
                       "units": sum(1 for a, b, _, _ in units if top in (a, b) and a != b)}
    cells["cdac"]["weight_errors"] = weight_errors(cells["cdac"]["bench"], bits)
    return cells


# REPORT
def write_report(cells, error, faults, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# Top-plate capacitance of the capacitor array and its replica",
        "",
        generated(command, f"with ngspice {ngspice.version()}"),
        "",
        f"Each extracted cell was run in ngspice with 1 V of AC at {FREQUENCY / 1e6:g} MHz on its top plate and "
        "every other port held at 0 V (the kit's typical capacitor models, 27 C). The current into each port "
        "gives the top plate's capacitance to that net. The hand sum takes every unit from its drawn w and l "
        "with the kit's area and edge capacitance and adds the extracted wiring capacitors.",
        "",
        "The weight error of a bottom-plate net is its capacitance to the top plate in LSB of the whole "
        "array (the sum over the bit and terminating nets divided by their units) less its unit count. "
        "It leaves out the random mismatch of the units.",
        "",
        "| Cell | Net | ngspice (fF) | Hand sum (fF) | Weight error (LSB) |",
        "|---|---|---|---|---|",
    ]
    for name, entry in cells.items():
        errors = entry.get("weight_errors", {})
        for net, value in entry["bench"].items():
            shown = f"{errors[net]:+.4f}" if net in errors else ""
            lines.append(f"| {name} | {net} | {1e15 * value:.2f} | {1e15 * entry['hand'].get(net, 0.0):.2f} "
                         f"| {shown} |")
        lines.append(f"| {name} | total of {entry['top']} | {1e15 * entry['bench_total']:.2f} "
                     f"| {1e15 * entry['hand_total']:.2f} | |")
    lines += [
        "",
        f"- VXR's total is {100 * error:+.3f} % from VX's (limit {100 * REPLICA_LIMIT:g} %).",
    ]
    for name, entry in cells.items():
        lines.append(f"- {name}: the hand sum is {100 * entry['hand_error']:+.3f} % from ngspice "
                     f"(limit {100 * HAND_LIMIT:g} %), over {entry['units']} units.")
    lines += ["", f"Verdict: {'fail' if faults else 'pass'}."]
    lines += [f"- {fault}" for fault in faults]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--netlists", default="build/signoff/sar_adc/netlists",
                        help="folder of the extracted cdac.spice and cdac_replica.spice")
    parser.add_argument("--runs", default="build/runs/cdac_caps")
    parser.add_argument("--report", default="reports/cdac_caps.md")
    args = parser.parse_args(argv)
    command = f"{COMMAND} --record {args.record} --netlists {args.netlists} --runs {args.runs} --report {args.report}"
    try:
        cells = measure(args.record, args.netlists, args.runs)
        error, faults = judge(cells)
        write_report(cells, error, faults, args.report, command)
    except (CapacitanceError, SizingError, ngspice.NgspiceError) as problem:
        print(f"cdac_caps: {problem}", file=sys.stderr)
        return 2
    for name, entry in cells.items():
        vss = entry["bench"].get(cdac.SUPPLY, float("nan"))
        print(f"{name}: {entry['top']} {1e15 * entry['bench_total']:.2f} fF in all, {1e15 * vss:.2f} fF to VSS; "
              f"hand sum {1e15 * entry['hand_total']:.2f} fF ({100 * entry['hand_error']:+.3f} %)")
    print(f"VXR against VX: {100 * error:+.3f} % (limit {100 * REPLICA_LIMIT:g} %)")
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"wrote {args.report}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
