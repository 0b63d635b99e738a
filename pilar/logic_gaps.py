"""Break-before-make gaps of the routed SAR logic at transistor level, at the switch cells' gates."""
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice, routed_block
from .switch_figures import FigureError, at, read_values, read_waves, wave

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/logic_gaps.sp"
LEAST_GAP = 0.1e-9
LOADS = ("bottom_switch_1", "bottom_switch_2", "bottom_switch_3", "bottom_switch_4", "bottom_switch_5",
         "top_switch", "comparator", "cdac", "cdac_replica")
BLOCK = "sar_logic"
BITS = 8

# corner name: process corner, temperature, supply
CORNERS = {
    "ff_cold_high": ("mos_ff", -40.0, 1.32),
    "ff_hot_high": ("mos_ff", 125.0, 1.32),
    "ss_cold_low": ("mos_ss", -40.0, 1.08),
}

# Clock edges of a frame, counted from the first edge that sees START high: two synchroniser
# edges, the edge that starts the frame, four of sampling, then two a bit.
SAMPLE_END_EDGE = 6
FIRST_DECISION_EDGE = 8
SAMPLE_START_EDGE = 23
BEFORE_CAPTURE = 1e-9  # DECISION is read this long before the edge that captures it



class GapError(RuntimeError):
    pass


# CONTROLS
# control: node, True when the control is on above its level, level (half the supply, or VCM
# plus half the supply for a bootstrapped gate)
def controls():
    found = {"top": ("xtop.gate", True, "gate"), "top_replica": ("xtopr.gate", True, "gate"),
             "sample": ("sample", True, "half"), "sample_b": ("sample_b", False, "half"),
             "zero_t": ("zero_t", True, "half")}
    for bit in range(BITS):
        found[f"ref_b{bit}"] = (f"ref_b{bit}", False, "half")
        found[f"zero{bit}"] = (f"zero{bit}", True, "half")
    return found


# An event is a tuple of (control, state) that happen together; VIN gates are off once both
# devices are off and on as soon as either is on.
VIN = (("sample", "off"), ("sample_b", "off"))
VIN_ON = (("sample", "on"), ("sample_b", "on"))
TOPS = ("top", "top_replica")
NAMES = {"top": "top-plate switch", "top_replica": "replica top-plate switch", "zero_t": "ZERO_T"}


def label(event):
    if event in (VIN, VIN_ON):
        return f"VIN gates {event[0][1]}"
    control, state = event[0]
    name = NAMES.get(control, control.upper())
    return f"{name} {state}"


def pairs(times, keeps):
    """Every ordered pair of one conversion: (kind, first event, second event, window start).
    keeps holds the decision of bits 7 to 0 in that order."""
    period = times["period"]
    begin = times["edge"]
    found = []

    # sampling ends
    edge = begin + SAMPLE_END_EDGE * period
    drivers = ["ref_b7"] + [f"zero{bit}" for bit in range(BITS - 2, -1, -1)] + ["zero_t"]
    for top in TOPS:
        found.append(("sampling ends: top-plate switch off, VIN gates off", ((top, "off"),), VIN, edge))
    for driver in drivers:
        found.append(("sampling ends: VIN gates off, driver on", VIN, ((driver, "on"),), edge))

    # bits
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        edge = begin + (FIRST_DECISION_EDGE + 2 * index) * period
        if not keeps[index]:
            found.append(("drop: VREF driver off, VSS driver on", ((f"ref_b{bit}", "off"),),
                          ((f"zero{bit}", "on"),), edge))
        if bit > 0:
            found.append(("trial: VSS driver off, VREF driver on", ((f"zero{bit - 1}", "off"),),
                          ((f"ref_b{bit - 1}", "on"),), edge))

    # sampling starts
    edge = begin + SAMPLE_START_EDGE * period
    drivers = [f"ref_b{bit}" if keep else f"zero{bit}" for keep, bit in zip(keeps, range(BITS - 1, -1, -1))]
    drivers.append("zero_t")
    for top in TOPS:
        for driver in drivers:
            found.append(("sampling starts: top-plate switch on, driver off", ((top, "on"),),
                          ((driver, "off"),), edge))
    for driver in drivers:
        found.append(("sampling starts: driver off, VIN gates on", ((driver, "off"),), VIN_ON, edge))
    return found


# CROSSINGS
def crossings(time_axis, values, level, rising):
    """Times where values cross level in one direction, interpolated between samples."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time_axis[index], time_axis[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def switching(waves, levels, control, state, begin, end, last, where="waves"):
    """The first (or last) time in [begin, end) where the control turns to state."""
    node, on_high, level = controls()[control]
    try:
        values = wave(waves, node, where)
    except FigureError as error:
        raise GapError(str(error)) from None
    rising = on_high == (state == "on")
    found = crossings(waves["time"], values, levels[level], rising)
    found = found[(found >= begin) & (found < end)]
    if not len(found):
        raise GapError(f"{where}: {node} never turns {state} between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(found[-1] if last else found[0])


def event_time(waves, levels, event, begin, end, first, where="waves"):
    """A pair's first event at its last crossing and its second at its first, so that a glitch
    shortens the gap rather than hiding it. VIN gates off take the later device, on the earlier."""
    instants = [switching(waves, levels, control, state, begin, end, first, where) for control, state in event]
    return max(instants) if event[0][1] == "off" else min(instants)


def pair_gap(waves, levels, first, second, begin, end, where="waves"):
    """Both events of a pair in the window [begin, end) and the gap from the first to the second."""
    at_first = event_time(waves, levels, first, begin, end, True, where)
    at_second = event_time(waves, levels, second, begin, end, False, where)
    return at_first, at_second, at_second - at_first


def measure(waves, times, keeps_of, where="waves"):
    """Every pair of every conversion: (conversion, kind, pair label, first time, second time, gap)."""
    levels = {"half": times["supply"] / 2, "gate": times["vcm"] + times["supply"] / 2}
    results = []
    for conversion, keeps in enumerate(keeps_of, 1):
        edge_times = dict(times, edge=times[f"edge{conversion}"])
        for kind, first, second, begin in pairs(edge_times, keeps):
            found = pair_gap(waves, levels, first, second, begin, begin + times["period"], where)
            results.append((conversion, kind, f"{label(first)}, then {label(second)}") + found)
    return results


def least(results):
    """The least gap of each kind, with its pair, in the order the kinds first appear."""
    found = {}
    for result in results:
        kind, gap = result[1], result[5]
        if kind not in found or gap < found[kind][5]:
            found[kind] = result
    return list(found.values())


def misses(results, limit=LEAST_GAP):
    return [result for result in results if result[5] < limit]


def order(gap):
    return "right" if gap >= 0 else "wrong"


# RUN FOLDER
def first_edge(start, period):
    """The first CLK rising edge after START rises; the bench's clock rises at half periods."""
    return (np.floor((start - period / 2) / period) + 1) * period + period / 2


def times_of(folder):
    path = Path(folder) / "gaps_times.txt"
    times = read_values(path, ("supply", "vcm", "period", "start1", "start2", "finish"))
    if times["supply"] <= 0 or times["period"] <= 0:
        raise GapError(f"{path}: supply and period must be positive")
    for conversion in (1, 2):
        times[f"edge{conversion}"] = first_edge(times[f"start{conversion}"], times["period"])
        if times[f"edge{conversion}"] + (SAMPLE_START_EDGE + 1) * times["period"] > times["finish"] + 1e-12:
            raise GapError(f"{path}: the run ends before conversion {conversion} starts sampling again")
    return times


def decisions(waves, times, where="waves"):
    """Bits 7 to 0 of each conversion as DECISION stands before the edge that captures them."""
    found = []
    for conversion in (1, 2):
        keeps = []
        for index in range(BITS):
            instant = times[f"edge{conversion}"] + (FIRST_DECISION_EDGE + 2 * index) * times["period"] - BEFORE_CAPTURE
            keeps.append(at(waves, wave(waves, "decision", where), instant, where) > times["supply"] / 2)
        found.append(tuple(keeps))
    return found


def figures(folder):
    folder = Path(folder)
    try:
        waves = read_waves(folder / "gaps.txt")
        times = times_of(folder)
        return measure(waves, times, decisions(waves, times, str(folder / "gaps.txt")), str(folder / "gaps.txt"))
    except FigureError as error:
        raise GapError(str(error)) from None


def table(results):
    lines = ["| Conversion | Kind | Pair | Gap (ns) | Order |", "|---|---|---|---|---|"]
    for conversion, kind, pair, _, _, gap in results:
        lines.append(f"| {conversion} | {kind} | {pair} | {gap * 1e9:.3f} | {order(gap)} |")
    return lines


def least_table(results):
    lines = ["| Kind | Least gap (ns) | Pair | Conversion | Order |", "|---|---|---|---|---|"]
    for conversion, kind, pair, _, _, gap in least(results):
        lines.append(f"| {kind} | {gap * 1e9:.3f} | {pair} | {conversion} | {order(gap)} |")
    return lines


# RUNS
def cells(loads, block):
    texts = []
    for name in LOADS:
        path = Path(loads) / f"{name}.spice"
        if not path.is_file():
            raise GapError(f"{path}: the extracted {name} is missing")
        texts.append(path.read_text())
    texts.append(Path(block).read_text())
    return "\n".join(texts)


def subckt_pins(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise GapError(f"no subcircuit {name}")
    return [pin.lower() for pin in match.group(1).split()]


def instance_nodes(text, instance, cell):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{instance}\s+([^\n]*?)\s+{cell}\s*$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise GapError(f"no instance {instance} of {cell} in the bench")
    return [node.lower() for node in match.group(1).split()]


def run_deck(text, corner):
    process, temperature, supply = CORNERS[corner]
    models = ngspice.models_path()
    lines = text.splitlines()
    head = [f"{lines[0]}, {corner}", f".lib {models}/cornerMOSlv.lib {process}", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", f".temp {temperature:g}", f".param vdd={supply:g}",
            ".include cells.spice"]
    return "\n".join(head + lines[1:]) + "\n"


def run(corner, out, loads, block, deck=DECK):
    """One corner in its own folder: the bench, its log and waves, and the wall time."""
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text()
    joined = cells(loads, block)
    if subckt_pins(joined, BLOCK) != instance_nodes(text, "xlogic", BLOCK):
        raise GapError(f"{block}: the pins of {BLOCK} are not in the order that {deck} wires")
    (folder / "cells.spice").write_text(joined)
    begin = time.monotonic()
    log = ngspice.run(run_deck(text, corner), folder, "run")
    seconds = time.monotonic() - begin
    return corner, seconds, statistics(log)


def statistics(log):
    found = {}
    for name, pattern in ngspice.STATISTICS.items():
        match = re.search(pattern, log)
        if match:
            found[name] = float(match.group(1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", help="the flow's 6_final.v; with --spef, the block is written afresh")
    parser.add_argument("--spef", help="the flow's 6_final.spef")
    parser.add_argument("--loads", default="build/signoff/sar_adc/netlists", help="folder of the extracted cells")
    parser.add_argument("--out", default="build/logic_gaps")
    parser.add_argument("--corners", default="ff_cold_high,ff_hot_high")
    parser.add_argument("--workers", type=int, default=2, help="runs at a time, one thread each")
    parser.add_argument("--measure", action="store_true", help="measure the runs already in --out")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"logic_gaps: unknown corners {unknown}", file=sys.stderr)
        return 2
    block = out / f"{BLOCK}.spice"
    try:
        if not args.measure:
            if args.verilog and args.spef:
                routed_block.write(args.verilog, args.spef, routed_block.cdl_path(), block)
            elif not block.is_file():
                raise GapError(f"{block}: no block netlist; give --verilog and --spef")
            with ThreadPoolExecutor(max(1, args.workers)) as pool:
                runs = list(pool.map(lambda corner: run(corner, out, args.loads, block), corners))
            for corner, seconds, found in runs:
                stats = ", ".join(f"{name} {value:g}" for name, value in found.items())
                print(f"logic_gaps: {corner}: {seconds:.0f} s wall, {stats}")
        failed = False
        for corner in corners:
            results = figures(out / corner)
            print(f"\n{corner}\n")
            print("\n".join(least_table(results)))
            print()
            print("\n".join(table(results)))
            for conversion, kind, pair, _, _, gap in misses(results):
                failed = True
                print(f"logic_gaps: {corner}: miss in conversion {conversion}: {pair} {gap * 1e9:.3f} ns "
                      f"({order(gap)} order)", file=sys.stderr)
    except (GapError, routed_block.BlockError, ngspice.NgspiceError, OSError) as error:
        print(f"logic_gaps: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
