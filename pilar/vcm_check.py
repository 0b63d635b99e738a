"""Divider resistance and VCM capacitance of the extracted VCM network, in ngspice and by hand, against the record."""
import argparse
import math
import re
import sys
from pathlib import Path

from . import ngspice, vcm_network as circuit
from .bench_post import NUMBER
from .cdac_caps import CapacitanceError, number, subcircuit
from .provenance import generated
from .sizing import load
from .sizing.worst import SizingError

CELL = "vcm_network"
HIGH, MIDDLE, LOW = circuit.PORTS
RECORD_LIMIT = 0.02  # ngspice against the record, of the record
HAND_LIMIT = 0.01  # the hand figures against ngspice, of ngspice
VREF_V = 1.2  # nominal supply
FREQUENCY = 1e3  # far below the divider's own RC corner, so that the segments act as lumped
FLOATING_OHM = 1e12  # Magic ties every floating net to ground through at least this
COMMAND = "python -m pilar.vcm_check"


class NetworkCheckError(RuntimeError):
    pass


# EXTRACTED NETLIST
def _sizes(fields, where, allowed):
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    if set(sizes) != allowed or len(sizes) != len(fields):
        raise NetworkCheckError(f"{where}: expected exactly {', '.join(sorted(allowed))}")
    return sizes


def read_netlist(path):
    """Ports, rhigh segments (a, b, bulk, w um, l um), cmim squares (a, b, w um, l um) and wiring
    capacitors (a, b, F) of the one flat subcircuit. Any other line fails, so that an element of a
    new kind is never left out."""
    ports, elements = subcircuit(path, CELL, NetworkCheckError)
    segments, squares, wiring = [], [], []
    for where, fields, line in elements:
        head = fields[0].lower()
        try:
            if head.startswith("x") and len(fields) >= 5 and fields[4] == "rhigh":
                sizes = _sizes(fields[5:], where, {"w", "l", "b"})
                if number(sizes["b"], where) != 0:
                    raise NetworkCheckError(f"{where}: a bent segment (b = {sizes['b']})")
                segments.append((fields[1], fields[2], fields[3], number(sizes["w"], where) * 1e6,
                                 number(sizes["l"], where) * 1e6))
            elif head.startswith("x") and len(fields) >= 4 and fields[3] == "cap_cmim":
                sizes = _sizes(fields[4:], where, {"w", "l"})
                squares.append((fields[1], fields[2], number(sizes["w"], where) * 1e6,
                                number(sizes["l"], where) * 1e6))
            elif head.startswith("c") and len(fields) == 4:
                wiring.append((fields[1], fields[2], number(fields[3], where)))
            elif head.startswith("r") and len(fields) == 4 and fields[2] == "0" \
                    and number(fields[3], where) >= FLOATING_OHM:
                continue
            else:
                raise NetworkCheckError(f"{where}: cannot read {line.strip()!r}")
        except CapacitanceError as error:
            raise NetworkCheckError(str(error)) from None
    missing = [port for port in circuit.PORTS if port not in ports]
    if missing:
        raise NetworkCheckError(f"{path}: {missing[0]} is not a port of {CELL}")
    if not segments or not squares:
        raise NetworkCheckError(f"{path}: {CELL} has no {'rhigh segment' if not segments else 'cap_cmim'}")
    return ports, segments, squares, wiring


# HAND FIGURES
def chain(segments):
    """The segments in order from VREF to VSS, with the net at each joint. Refuses a divider that
    is not one chain through VCM, since the sums below hold only for one."""
    by_net = {}
    for segment in segments:
        for net in segment[:2]:
            by_net.setdefault(net, []).append(segment)
    order, nets, net, previous = [], [HIGH], HIGH, None
    while net != LOW and len(order) <= len(segments):
        onward = [segment for segment in by_net.get(net, []) if segment is not previous]
        if len(onward) != 1 or (net != HIGH and len(by_net[net]) != 2):
            raise NetworkCheckError(f"the divider is not one chain from {HIGH} to {LOW} (at {net})")
        previous = onward[0]
        net = previous[1] if previous[0] == net else previous[0]
        order.append(previous)
        nets.append(net)
    if len(order) != len(segments) or MIDDLE not in nets or len(set(nets)) != len(nets):
        raise NetworkCheckError(f"the divider is not one chain from {HIGH} through {MIDDLE} to {LOW}")
    return order, nets


def shares(order, nets, rhigh):
    """Each chain net's AC voltage with 1 V on VCM and VREF and VSS at ground, from the segments'
    resistances; a divider of resistors sets these at low frequency."""
    middle = nets.index(MIDDLE)
    ohms = [rhigh.ohms(length, width) for _, _, _, width, length in order]
    voltage = {}
    for side in (range(middle, -1, -1), range(middle, len(nets))):
        side = list(side)
        total = sum(ohms[min(a, b)] for a, b in zip(side, side[1:]))
        passed = 0.0
        for a, b in zip(side, side[1:]):
            voltage[nets[a]] = 1 - passed / total
            passed += ohms[min(a, b)]
        voltage[nets[side[-1]]] = 0.0
    return voltage


def hand(segments, squares, wiring, rhigh, kit):
    """The divider's resistance as the sum of its segments (body over the model's width and the two
    ends), and VCM's capacitance as the cmim squares by the kit's area and edge values, plus the
    segments' end capacitances and the wiring, each weighted by the square of its nets' difference
    of AC voltage. Wiring to nets off the chain is left out."""
    order, nets = chain(segments)
    voltage = shares(order, nets, rhigh)
    ohms = sum(rhigh.ohms(length, width) for _, _, _, width, length in order)
    body = sum(rhigh.body_ohm_per_um(width) * length for _, _, _, width, length in order)
    cmim = 0.0
    for a, b, width, length in squares:
        if {a, b} != {MIDDLE, LOW}:
            raise NetworkCheckError(f"a cap_cmim from {a} to {b}, not from {MIDDLE} to {LOW}")
        cmim += kit["area_f_per_um2"] * width * length + kit["fringe_f_per_um"] * 2 * (width + length)
    ends = sum(rhigh.end_farad(length, width) * (voltage[a] ** 2 + voltage[b] ** 2)
               for a, b, _, width, length in order)
    wires = sum(value * (voltage[a] - voltage[b]) ** 2 for a, b, value in wiring
                if a in voltage and b in voltage)
    middle = nets.index(MIDDLE)
    return {"ohm": ohms, "body_ohm": body, "end_ohm": ohms - body, "segments": len(order),
            "upper": middle, "lower": len(order) - middle, "cmim_farad": cmim, "divider_farad": ends,
            "wiring_farad": wires, "farad": cmim + ends + wires}


# BENCH
def deck(netlist, ports):
    def nodes(given, tag):
        return " ".join(given.get(port, f"{port.lower()}_{tag}") for port in ports)

    divider = nodes({HIGH: "vref_dc", LOW: "0"}, "divider")
    node = nodes({HIGH: "vref_ac", MIDDLE: "vcm_ac", LOW: "0"}, "node")
    return "\n".join([
        f"divider and VCM node of the extracted {CELL}",
        "",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".include {Path(netlist).resolve()}",
        ".temp 27",
        "",
        "* DIVIDER",
        "* VREF at the nominal supply, VCM open",
        f"vref_dc vref_dc 0 dc {VREF_V:g}",
        f"xdivider {divider} {CELL}",
        "",
        "* VCM NODE",
        "* 1 V of AC on VCM at its own bias, VREF and VSS at AC ground",
        f"vref_ac vref_ac 0 dc {VREF_V:g} ac 0",
        f"vcm_ac vcm_ac 0 dc {VREF_V / 2:g} ac 1",
        f"xnode {node} {CELL}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=7",
        "op",
        f"let r_divider = {VREF_V:g} / (-i(vref_dc))",
        "print r_divider",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_vcm = imag(-i(vcm_ac)) / (2*pi*{FREQUENCY:g})",
        "print c_vcm",
        ".endc",
        ".end",
        "",
    ])


def read_printed(output, where):
    """r_divider and c_vcm, each printed once as a positive finite number."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(r_divider|c_vcm)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        if match[1] in values:
            raise NetworkCheckError(f"{where}: {match[1]} printed twice")
        if not NUMBER.match(match[2]):
            raise NetworkCheckError(f"{where}: {match[1]} = {match[2]!r} is not a number")
        values[match[1]] = float(match[2])
    for name in ("r_divider", "c_vcm"):
        if name not in values:
            raise NetworkCheckError(f"{where}: ngspice printed no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise NetworkCheckError(f"{where}: {name} = {values[name]!r} is not a positive number")
    return values["r_divider"], values["c_vcm"]


def simulate(netlist, ports, runs):
    folder = Path(runs)
    output = ngspice.run(deck(netlist, ports), folder, "bench")
    return read_printed(output, folder / "bench.log")


# JUDGEMENT
def relative(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0 or value <= 0:
        raise NetworkCheckError(f"cannot compare {value!r} with {reference!r}")
    return (value - reference) / reference


def judge(figures):
    """Faults of the measured figures: each against the record and each hand figure against ngspice."""
    faults = []
    for name, label, unit, scale in (("ohm", "divider", "Mohm", 1e-6), ("farad", "VCM capacitance", "pF", 1e12)):
        entry = figures[name]
        entry["record_error"] = relative(entry["bench"], entry["record"])
        entry["hand_error"] = relative(entry["hand"], entry["bench"])
        if abs(entry["record_error"]) > RECORD_LIMIT:
            faults.append(f"the {label} of {scale * entry['bench']:.4f} {unit} is {100 * entry['record_error']:+.2f} % "
                          f"from the record's {scale * entry['record']:.4f} {unit} (limit {100 * RECORD_LIMIT:g} %)")
        if abs(entry["hand_error"]) > HAND_LIMIT:
            faults.append(f"the {label} by hand, {scale * entry['hand']:.4f} {unit}, is {100 * entry['hand_error']:+.2f} % "
                          f"from ngspice's {scale * entry['bench']:.4f} {unit} (limit {100 * HAND_LIMIT:g} %)")
    return faults


def measure(record_path, netlist_dir, runs):
    record = load(record_path)
    try:
        values = circuit.record_entry(record, record_path)
        rhigh = circuit.kit_rhigh(values["rhigh_sheet_ohm"])
    except circuit.NetworkError as error:
        raise NetworkCheckError(str(error)) from None
    kit = {"area_f_per_um2": values["cmim_area_f_per_um2"], "fringe_f_per_um": values["cmim_fringe_f_per_um"]}
    netlist = Path(netlist_dir) / f"{CELL}.spice"
    ports, segments, squares, wiring = read_netlist(netlist)
    by_hand = hand(segments, squares, wiring, rhigh, kit)
    ohms, farad = simulate(netlist, ports, runs)
    return {
        "netlist": str(netlist), "rhigh": rhigh, "hand": by_hand,
        "sizes": sorted({(width, length) for _, _, _, width, length in segments}),
        "squares": sorted({(width, length) for _, _, width, length in squares}),
        "ohm": {"record": values["divider_ohm"], "bench": ohms, "hand": by_hand["ohm"]},
        "farad": {"record": 1e-12 * values["decap_pf"], "bench": farad, "hand": by_hand["farad"]},
    }


# REPORT
def write_report(figures, faults, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    by_hand, rhigh = figures["hand"], figures["rhigh"]
    ohm, farad = figures["ohm"], figures["farad"]
    sizes = ", ".join(f"{width:g} x {length:g} um" for width, length in figures["sizes"])
    squares = ", ".join(f"{width:g} x {length:g} um" for width, length in figures["squares"])
    lines = [
        "# Divider and VCM capacitance of the VCM network",
        "",
        generated(command, f"with ngspice {ngspice.version()}"),
        "",
        f"The extracted `{CELL}` was run in ngspice with the kit's typical resistor and capacitor models at 27 C. "
        f"The divider's resistance is {VREF_V:g} V over the current that VREF draws in an operating point with VCM "
        f"open. VCM's capacitance is the imaginary part of the current that 1 V of AC at {FREQUENCY:g} Hz drives into "
        "VCM, biased at half of VREF, with VREF and VSS at AC ground.",
        "",
        "| Figure | Record | ngspice | By hand | ngspice against the record | Hand against ngspice |",
        "|---|---|---|---|---|---|",
        f"| divider, VREF to VSS (Mohm) | {1e-6 * ohm['record']:.4f} | {1e-6 * ohm['bench']:.4f} "
        f"| {1e-6 * ohm['hand']:.4f} | {100 * ohm['record_error']:+.3f} % | {100 * ohm['hand_error']:+.3f} % |",
        f"| VCM to VSS (pF) | {1e12 * farad['record']:.4f} | {1e12 * farad['bench']:.4f} "
        f"| {1e12 * farad['hand']:.4f} | {100 * farad['record_error']:+.3f} % | {100 * farad['hand_error']:+.3f} % |",
        "",
        f"The limits are {100 * RECORD_LIMIT:g} % against the record and {100 * HAND_LIMIT:g} % for the hand figures "
        "against ngspice.",
        "",
        "## By hand",
        "",
        f"The divider has {by_hand['segments']} rhigh segments ({by_hand['upper']} from VREF to VCM and "
        f"{by_hand['lower']} from VCM to VSS) of {sizes}. Each has a body of {rhigh.sheet_ohm:g} ohm a square over "
        f"the model's width, {rhigh.width_loss_um:g} um less than drawn, and an end resistance of "
        f"{rhigh.end_ohm_um:g} ohm um over the drawn width at each of its two contacts.",
        "",
        "| Part | Value |",
        "|---|---|",
        f"| bodies (Mohm) | {1e-6 * by_hand['body_ohm']:.4f} |",
        f"| ends (Mohm) | {1e-6 * by_hand['end_ohm']:.4f} |",
        f"| divider (Mohm) | {1e-6 * by_hand['ohm']:.4f} |",
        f"| cmim, {squares}, by the kit's area and edge values (pF) | {1e12 * by_hand['cmim_farad']:.4f} |",
        f"| segments' end capacitance, weighted (pF) | {1e12 * by_hand['divider_farad']:.4f} |",
        f"| extracted wiring, weighted (pF) | {1e12 * by_hand['wiring_farad']:.4f} |",
        f"| VCM to VSS (pF) | {1e12 * by_hand['farad']:.4f} |",
        "",
        "The segments' end capacitance is the model's area and edge capacitance of each segment at each of its ends. "
        "It and every wiring capacitor between two nets of the chain count with the square of the difference of "
        "their nets' AC voltages, which the divider sets to 1 V at VCM falling to 0 V at VREF and at VSS.",
        "",
        f"Verdict: {'fail' if faults else 'pass'}.",
    ]
    lines += [f"- {fault}" for fault in faults]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--netlists", default="build/signoff/sar_adc/netlists",
                        help=f"folder of the extracted {CELL}.spice")
    parser.add_argument("--runs", default="build/runs/vcm_check")
    parser.add_argument("--report", default="reports/vcm_network.md")
    args = parser.parse_args(argv)
    command = f"{COMMAND} --record {args.record} --netlists {args.netlists} --runs {args.runs} --report {args.report}"
    try:
        figures = measure(args.record, args.netlists, args.runs)
        faults = judge(figures)
        write_report(figures, faults, args.report, command)
    except (NetworkCheckError, SizingError, ngspice.NgspiceError) as problem:
        print(f"vcm_check: {problem}", file=sys.stderr)
        return 2
    for name, label, unit, scale in (("ohm", "divider", "Mohm", 1e-6), ("farad", "VCM to VSS", "pF", 1e12)):
        entry = figures[name]
        print(f"{label}: {scale * entry['bench']:.4f} {unit} in ngspice, {scale * entry['record']:.4f} {unit} in the "
              f"record ({100 * entry['record_error']:+.3f} %), {scale * entry['hand']:.4f} {unit} by hand "
              f"({100 * entry['hand_error']:+.3f} %)")
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"wrote {args.report}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
