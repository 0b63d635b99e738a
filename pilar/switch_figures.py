import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import cdac
from .bench_post import NUMBER, emit, run_folder
from .sizing import array_unit, load
from .sizing.worst import SizingError

SETTLE_FRACTION = 1 / 32  # of an LSB
SETTLED_TAIL = 10e-9  # the trace must stay settled this long before the window ends
BEFORE_OPENING = 1e-9
RETURN_TAIL = 10e-9  # VX - VXR is averaged over the end of the return to VIN
TERMINAL_LIMIT = 1.32  # V, |VGS|, |VGD| and |VDS|
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
OTHER_MODELS = ("cap_cmim",)
GROUNDS = ("0", "gnd")


class FigureError(RuntimeError):
    pass


# FILES
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise FigureError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise FigureError(f"{path}: the first line is not a header of time and distinct vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.match(field) for field in fields):
            raise FigureError(f"{path}:{number}: cannot read {line.strip()[:80]!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: fewer than two rows or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FigureError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path, names):
    """'name = number' lines of an ngspice print; every one of names must be there once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            if line.strip():
                raise FigureError(f"{path}: cannot read {line.strip()!r}")
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in values or not NUMBER.match(value) or not math.isfinite(float(value)):
            raise FigureError(f"{path}: {line.strip()!r} is a second value or not a number")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return values


def wave(waves, node, where="waves"):
    key = f"v({node.lower()})"
    if key not in waves:
        raise FigureError(f"{where}: no vector {key}")
    return waves[key]


def at(waves, values, instant, where="waves"):
    time = waves["time"]
    if not time[0] <= instant <= time[-1]:
        raise FigureError(f"{where}: {instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, values))


def mean_between(waves, values, begin, end, where="waves"):
    time = waves["time"]
    chosen = (time >= begin) & (time <= end)
    if chosen.sum() < 2:
        raise FigureError(f"{where}: fewer than two points between {begin:.4g} and {end:.4g} s")
    return float(values[chosen].mean())


# SETTLE
def settle_time(waves, values, drive, end, tolerance, where="waves"):
    """Time from drive until values stay within tolerance of their value at end."""
    time = waves["time"]
    final = at(waves, values, end, where)
    chosen = np.nonzero((time >= drive) & (time <= end))[0]
    if len(chosen) < 2:
        raise FigureError(f"{where}: no points between drive and end")
    error = np.abs(values[chosen] - final)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[chosen[last]] > end - SETTLED_TAIL:
        raise FigureError(f"{where}: the trace has not settled {SETTLED_TAIL * 1e9:g} ns before the window ends")
    a, b = chosen[last], chosen[last + 1]
    crossing = time[a] + (time[b] - time[a]) * (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(crossing - drive)


def track_error(waves, stop, bits, share, where="waves"):
    """Input-referred error of the sampled charge at the top-plate switch's opening, in VIN volts:
    each plate's lag behind VIN weighted by its units, less VX's distance from VCM over the
    array's share of the top-plate capacitance."""
    total = 2 ** bits
    vin = at(waves, wave(waves, "vin", where), stop, where)
    lag = sum(count * (at(waves, wave(waves, net, where), stop, where) - vin)
              for net, count in cdac.units(bits).items()) / total
    top = at(waves, wave(waves, "vx", where), stop, where) - at(waves, wave(waves, "vcm", where), stop, where)
    return lag - top / share


def settle(folder, bits):
    times = read_values(folder / "settle_times.txt", ("stop", "drive", "period", "supply", "share"))
    waves = read_waves(folder / "settle.txt")
    lsb = times["supply"] / 2 ** bits
    where = str(folder / "settle.txt")
    settled = settle_time(waves, wave(waves, "vx", where), times["drive"], times["drive"] + times["period"],
                          lsb * SETTLE_FRACTION, where)
    error = track_error(waves, times["stop"], bits, times["share"], where)
    return [("msb_settle_ns", settled * 1e9), ("track_error_lsb", error / lsb)]


# HOLD
def hold_figures(waves, stop, done, settle_ns, lsb, opened, where="waves"):
    """Injection left after the replica and the drift of the hold, both of VX - VXR, in LSB.
    opened is the time after stop at which the top-plate switches are off and the VIN gates
    have not yet begun to open."""
    difference = wave(waves, "vx", where) - wave(waves, "vxr", where)
    before = at(waves, difference, stop - BEFORE_OPENING, where)
    after = at(waves, difference, stop + opened, where)
    end = done + settle_ns
    returned = mean_between(waves, difference, end - RETURN_TAIL, end, where)
    return (after - before) / lsb, (returned - after) / lsb


# TERMINAL VOLTAGES
def join_lines(text):
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise FigureError(f"a continuation with nothing before it: {stripped!r}")
            out[-1] += " " + stripped[1:]
        else:
            out.append(stripped)
    return out


def read_cell(text, name, where="netlist"):
    """Ports and MOS devices (name, d, g, s, b) of one subcircuit. Capacitors are passed over;
    any other element fails, so that no device is left out of the check."""
    ports, devices, inside = None, [], False
    for line in join_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            ports, inside = [field.lower() for field in fields[2:] if "=" not in field], True
        elif not inside:
            continue
        elif head == ".ends":
            break
        elif head.startswith("c"):
            continue
        elif head.startswith("x"):
            models = [index for index, field in enumerate(fields) if field.lower() in MOS_MODELS + OTHER_MODELS]
            if len(models) != 1:
                raise FigureError(f"{where}: cannot read {line[:80]!r}")
            index = models[0]
            if fields[index].lower() in OTHER_MODELS:
                continue
            if index != 5:
                raise FigureError(f"{where}: a MOS device needs four terminals: {line[:80]!r}")
            devices.append((fields[0].lower(), *[field.lower() for field in fields[1:5]]))
        else:
            raise FigureError(f"{where}: cannot read {line[:80]!r}")
    if ports is None:
        raise FigureError(f"{where}: no subcircuit {name}")
    if not devices:
        raise FigureError(f"{where}: {name} holds no MOS device")
    return ports, devices


def instance_nodes(deck, instance, cell, where="deck"):
    for line in join_lines(deck):
        fields = line.split()
        if fields[0].lower() == instance.lower():
            if fields[-1].lower() != cell.lower():
                raise FigureError(f"{where}: {instance} is not a {cell}")
            return [field.lower() for field in fields[1:-1]]
    raise FigureError(f"{where}: no instance {instance}")


def terminal_voltages(waves, ports, devices, nodes, instance, where="waves"):
    """The greatest |VGS|, |VGD| and |VDS| of every device over the run, as
    (value, device, pair, time), greatest first."""
    if len(nodes) != len(ports):
        raise FigureError(f"{where}: {instance} has {len(nodes)} nodes for {len(ports)} ports")
    time = waves["time"]

    def net(name):
        if name in ports:
            node = nodes[ports.index(name)]
            return np.zeros_like(time) if node in GROUNDS else wave(waves, node, where)
        return wave(waves, f"{instance}.{name}", where)

    out = []
    for device, drain, gate, source, _ in devices:
        d, g, s = net(drain), net(gate), net(source)
        for pair, values in (("VGS", g - s), ("VGD", g - d), ("VDS", d - s)):
            index = int(np.argmax(np.abs(values)))
            out.append((float(abs(values[index])), device, pair, float(time[index])))
    return sorted(out, key=lambda item: (-item[0], item[1], item[2]))


def hold(folder, bits, instance, cell):
    times = read_values(folder / "hold_times.txt", ("stop", "done", "settle", "supply", "code", "gap", "edge"))
    waves = read_waves(folder / "hold.txt")
    lsb = times["supply"] / 2 ** bits
    where = str(folder / "hold.txt")
    # The switch takes up to 0.4 ns from PHI_B to open at ss_cold_low, so the injection is read
    # at the end of the gap, just before the VIN gates' edge.
    opened = times["gap"] - times["edge"]
    injection, drift = hold_figures(waves, times["stop"], times["done"], times["settle"], lsb, opened, where)
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    netlist = folder / "cells.spice"
    try:
        cells = netlist.read_text()
    except OSError as error:
        raise FigureError(f"{netlist}: cannot be read ({error.strerror})") from None
    ports, devices = read_cell(cells, cell, str(netlist))
    nodes = instance_nodes(deck, instance, cell, str(folder / "run.sp"))
    terminals = read_waves(folder / f"{cell}_nets.txt")
    voltages = terminal_voltages(terminals, ports, devices, nodes, instance, str(folder / f"{cell}_nets.txt"))
    notes = [f"{value:.4f} V {pair} of {device} at {moment * 1e9:.2f} ns" for value, device, pair, moment in voltages[:3]]
    figures = [("injection_lsb", injection), ("drift_lsb", drift), (f"{cell}_terminal_v", voltages[0][0])]
    return figures, notes


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilar.switch_figures",
                                     description="Figures of the settle and hold benches from their waveforms.")
    parser.add_argument("bench", choices=("settle", "hold"))
    parser.add_argument("--dir", default=None, help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--instance", default="xtop")
    parser.add_argument("--cell", default="top_switch")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.dir, FigureError)
        _, bits = array_unit(load(args.record), args.record)
        if args.bench == "settle":
            figures, notes = settle(folder, bits), []
        else:
            figures, notes = hold(folder, bits, args.instance, args.cell)
    except (FigureError, SizingError) as error:
        print(f"switch_figures: {error}", file=sys.stderr)
        return 2
    emit("switch_figures", notes, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
