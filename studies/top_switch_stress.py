"""Terminal voltages of every device of the top-plate switch over several sample and hold periods.

The cell's own netlist runs at each corner with VX on a 1.5 pF array whose plates take VX to 0 V
and to VDD in turn through each hold and back to VCM before the next sampling time. Run from the
project's root after `make`:

    .venv/bin/python studies/top_switch_stress.py --out build/studies/top_switch_stress
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pilar import ngspice
from pilar.switch_figures import FigureError, instance_nodes, read_cell, read_waves, terminal_voltages, wave

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/top_switch.spice"
CELL = "top_switch"
INSTANCE = "xdut"
LIMIT = 1.32  # V, |VGS|, |VGD| and |VDS|
OVER = 0.01  # V above LIMIT that the duration column counts, clear of the settled values' last millivolt

# corner name: process corner, temperature, supply
CORNERS = {
    "tt": ("mos_tt", 27.0, 1.2),
    "ss_cold_low": ("mos_ss", -40.0, 1.08),
    "ff_hot_high": ("mos_ff", 125.0, 1.32),
}
HOLD = 640e-9
SAMPLE = 160e-9
EDGE = 100e-12
PERIODS = 4
ARRAY_PF = 1.5
SETTLED = 1e-9  # after a PHI_B edge, where the edge's kicks are taken to be over
TURN_ON_SHARE = 0.9  # of the gate drive 20 ns into sampling
STEP = 20e-12


class StudyError(RuntimeError):
    pass


# DECK
def excursions(vdd, vcm, periods=PERIODS):
    """PWL points of the array's plates: VX to 0 V in odd holds and to VDD in even ones, each
    from 5 ns into the hold to 10 ns before its end."""
    points = [(0.0, 0.0)]
    for index in range(1, periods):
        begin = index * (HOLD + SAMPLE)
        step = -vcm if index % 2 else vdd - vcm
        for moment, value in ((begin + 5e-9, 0.0), (begin + 6e-9, step), (begin + HOLD - 10e-9, step),
                              (begin + HOLD - 9e-9, 0.0)):
            points.append((moment, value))
    return points


def deck(netlist, corner, temperature, vdd, shift=0.0, periods=PERIODS):
    vcm = vdd / 2 + shift
    plates = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in excursions(vdd, vcm, periods))
    stop = periods * (HOLD + SAMPLE) + 100e-9
    internal = " ".join(f"v({INSTANCE}.{net})" for net in nets(netlist)[1])
    return "\n".join([
        "top-plate switch terminal voltages over sample and hold periods",
        f".lib cornerMOSlv.lib {corner}",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temperature:g}",
        f".include {Path(netlist).resolve()}",
        f".param vdd={vdd:.9g} vcm={vcm:.9g} hold={HOLD:.9g} sample={SAMPLE:.9g} edge={EDGE:.9g}",
        "",
        "* The top plate floats while the bootstrap capacitor first charges, so the operating point",
        "* holds it at VCM to have a solution.",
        ".ic v(vx)={vcm}",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vcm}",
        "vphi_b phi_b 0 pulse({vdd} 0 {hold} {edge} {edge} {sample-edge} {hold+sample})",
        f"carray vx plates {ARRAY_PF}p",
        f"vplates plates 0 pwl({plates})",
        f"{INSTANCE} vdd 0 phi_b vcm vx {CELL}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {stop:.9g} 0 {STEP:.3g}",
        f"wrdata nets.txt v(vdd) v(phi_b) v(vcm) v(vx) {internal}",
        ".endc",
        ".end",
        "",
    ])


def nets(netlist):
    """Ports and internal nets of the cell's devices."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    ports, devices = read_cell(text, CELL, str(path))
    internal = sorted({net for device in devices for net in device[1:]} - set(ports))
    return ports, internal, devices


# FIGURES
def crossings(time, values, level, rising):
    """Times at which values pass level in the given direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def edges(waves, vdd, where="waves"):
    """PHI_B falling (sampling starts) and rising (sampling ends) edges at VDD / 2."""
    phase = wave(waves, "phi_b", where)
    falls = crossings(waves["time"], phase, vdd / 2, False)
    rises = crossings(waves["time"], phase, vdd / 2, True)
    if len(falls) == 0 or len(rises) != len(falls) or np.any(rises <= falls):
        raise StudyError(f"{where}: PHI_B does not fall and rise once in every period")
    return falls, rises


def switching(waves, vdd, vcm, where="waves"):
    """Turn-on and turn-off times of every sampling time, in s, and the least gate drive at its
    end, as a share of VDD. Turn-on runs to TURN_ON_SHARE of the drive 20 ns into sampling,
    turn-off until the gate falls below VCM."""
    time = waves["time"]
    drive = wave(waves, f"{INSTANCE}.gate", where) - vcm
    falls, rises = edges(waves, vdd, where)
    on, off, held = [], [], []
    for fall, rise in zip(falls, rises):
        target = TURN_ON_SHARE * float(np.interp(fall + 20e-9, time, drive))
        up = crossings(time, drive, target, True)
        up = up[(up > fall) & (up < rise)]
        down = crossings(time, drive, 0.0, False)
        down = down[down > rise]
        if target <= 0 or len(up) == 0 or len(down) == 0:
            raise StudyError(f"{where}: the gate does not rise and fall in the sampling time from {fall:.4g} s")
        on.append(up[0] - fall)
        off.append(down[0] - rise)
        held.append(float(np.interp(rise - 1e-9, time, drive)) / vdd)
    return max(on), max(off), min(held)


def settled_mask(time, falls, rises):
    """True away from the PHI_B edges, from SETTLED after each edge until the next one."""
    near = np.zeros(len(time), dtype=bool)
    for edge in np.concatenate([falls, rises]):
        near |= (time >= edge - EDGE) & (time <= edge + SETTLED)
    return ~near


def table(waves, ports, devices, nodes, vdd, limit=LIMIT + OVER, where="waves"):
    """Per device: the greatest |VGS|, |VGD| and |VDS| of the run and away from the edges, and the
    time that any of them spends above limit."""
    time = waves["time"]
    falls, rises = edges(waves, vdd, where)
    calm = settled_mask(time, falls, rises)
    peaks = terminal_voltages(waves, ports, devices, nodes, INSTANCE, where)
    calm_waves = {name: values[calm] for name, values in waves.items()}
    calm_peaks = terminal_voltages(calm_waves, ports, devices, nodes, INSTANCE, where)
    rows = {}
    for device, drain, gate, source, _ in devices:
        rows[device] = {"peak": {}, "calm": {}, "over_s": 0.0}
    for source_peaks, key in ((peaks, "peak"), (calm_peaks, "calm")):
        for value, device, pair, moment in source_peaks:
            rows[device][key][pair] = (value, moment)

    def net(name):
        if name in ports:
            node = nodes[ports.index(name)]
            return np.zeros_like(time) if node in ("0", "gnd") else wave(waves, node, where)
        return wave(waves, f"{INSTANCE}.{name}", where)

    for device, drain, gate, source, _ in devices:
        d, g, s = net(drain), net(gate), net(source)
        worst = np.maximum.reduce([np.abs(g - s), np.abs(g - d), np.abs(d - s)])
        rows[device]["over_s"] = float(np.trapezoid((worst > limit).astype(float), time))
    return rows


def names(devices, reference):
    """The schematic name of each device of an extracted netlist, matched by gate, bulk and the pair
    of source and drain nets. The fingers of one schematic device share its name."""
    by_nets = {}
    for name, drain, gate, source, bulk in reference:
        by_nets.setdefault((gate, bulk, frozenset((drain, source))), []).append(name)
    out = {}
    for name, drain, gate, source, bulk in devices:
        found = by_nets.get((gate, bulk, frozenset((drain, source))), [])
        if len(found) != 1:
            raise StudyError(f"{name} ({drain} {gate} {source} {bulk}) matches {len(found)} schematic devices")
        out[name] = found[0]
    return out


def merged(rows, renamed):
    """Rows by schematic name, each the greatest of its devices."""
    out = {}
    for device, row in rows.items():
        name = renamed[device]
        if name not in out:
            out[name] = row
            continue
        kept = out[name]
        for key in ("peak", "calm"):
            for pair, value in row[key].items():
                if value[0] > kept[key][pair][0]:
                    kept[key][pair] = value
        kept["over_s"] = max(kept["over_s"], row["over_s"])
    return out


# RUN
def run(netlist, out, corners, shift=0.0, workers=2, reference=None):
    ports, _, devices = nets(netlist)
    renamed = names(devices, nets(reference)[2]) if reference else {device[0]: device[0] for device in devices}
    results = {}

    def one(name):
        corner, temperature, vdd = CORNERS[name]
        folder = Path(out) / (name if shift == 0 else f"{name}_shift{shift * 1000:+.0f}mv")
        text = deck(netlist, corner, temperature, vdd, shift)
        ngspice.run(text, folder, "run")
        where = str(folder / "nets.txt")
        waves = read_waves(folder / "nets.txt")
        nodes = instance_nodes(text, INSTANCE, CELL, str(folder / "run.sp"))
        rows = merged(table(waves, ports, devices, nodes, vdd, where=where), renamed)
        return name, (rows, switching(waves, vdd, vdd / 2 + shift, where), folder)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        for name, result in pool.map(one, corners):
            results[name] = result
    return results


def report(results, shift=0.0):
    lines = []
    for name, (rows, (on, off, held), folder) in results.items():
        corner, temperature, vdd = CORNERS[name]
        lines.append(f"## {name}: {corner}, {temperature:g} C, {vdd:g} V, VCM = VDD / 2 {shift * 1000:+.0f} mV")
        lines.append("")
        lines.append(f"Run folder {folder}. Turn-on {on * 1e12:.0f} ps, turn-off {off * 1e12:.0f} ps, "
                     f"least gate drive at the end of sampling {held:.3f} VDD.")
        lines.append("")
        lines.append(f"| Device | VGS | VGD | VDS | VGS settled | VGD settled | VDS settled | above {LIMIT + OVER:g} V (ps) |")
        lines.append("|---|---|---|---|---|---|---|---|")
        for device, row in rows.items():
            peak = [f"{row['peak'][pair][0]:.3f}" for pair in ("VGS", "VGD", "VDS")]
            calm = [f"{row['calm'][pair][0]:.3f}" for pair in ("VGS", "VGD", "VDS")]
            lines.append(f"| {device} | " + " | ".join(peak + calm) + f" | {row['over_s'] * 1e12:.0f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Terminal voltages of the top-plate switch's devices.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/studies/top_switch_stress")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--shift", type=float, default=0.0, help="VCM above VDD / 2, in V")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--names", default=None,
                        help="the schematic netlist, to name an extracted netlist's devices after it")
    args = parser.parse_args(argv)
    try:
        results = run(args.netlist, args.out, args.corners, args.shift, args.workers, args.names)
    except (StudyError, FigureError, ngspice.NgspiceError) as error:
        print(f"top_switch_stress: {error}", file=sys.stderr)
        return 2
    print(report(results, args.shift))
    return 0


if __name__ == "__main__":
    sys.exit(main())
