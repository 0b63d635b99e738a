import argparse
import datetime
import itertools
import json
import math
import os
import re
import shlex
import signal
import statistics
import subprocess
import sys
import time
import zipfile
from pathlib import Path

import numpy as np

from pilar import lookup, ngspice, verify
from pilar import spec as spec_file
from pilar.lookup import Bias, QueryError
from pilar.spec import KIT_DEVICES, MosSize, SpecError
from pilar.tables import TableError

ROOT = Path(__file__).resolve().parents[1]

SWEEP_CORES = 2
SWEEP_TARGET_S = 180.0
SWEEP_TIMEOUT_S = 1800.0

LOOKUPS = 2000
LOOKUP_SEED = 2
OPERATING_POINTS = 10

ACCURACY_POINTS = 400
ACCURACY_SEED = 1
WORST_SHOWN = 5
THRESHOLDS = (0.03, 0.10)

# random points
FINGERS = (1, 4)
VGS_V = (0.3, 1.32)
VDS_V = (0.05, 1.32)
VSB_V = (0.0, 0.8)
ON_GRID_SHARE = 0.5
LENGTH_STEP_UM = 0.001

MB = 1e6


class StudyError(RuntimeError):
    pass


# RUN CONDITIONS
def check_cores(count, cores_ok, sweeping):
    """Refuses to time the sweep on more than SWEEP_CORES CPUs unless told to."""
    if sweeping and count > SWEEP_CORES and not cores_ok:
        raise StudyError(f"{count} CPUs in the affinity mask, the sweep is timed on {SWEEP_CORES}: "
                         f"run under `taskset -c 0,1`, pass --cores-ok to time it on {count}, or --skip-sweep")


def load_average(path="/proc/loadavg"):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    if len(fields) < 3:
        raise StudyError(f"{path}: unparsed load average {' '.join(fields)!r}")
    return " ".join(fields[:3])


def peak_rss(text, path="/proc/self/status"):
    """VmHWM of a /proc status text, in bytes."""
    match = re.search(r"^VmHWM:\s*(\d+)\s*kB\s*$", text, re.MULTILINE)
    if not match:
        raise StudyError(f"{path}: no VmHWM line")
    return int(match[1]) * 1024


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"{ROOT}: git cannot name the commit ({error})") from None
    changes = status.stdout.splitlines()
    if not changes:
        return f"{head.stdout.strip()} (clean tree)"
    untracked = sum(line.startswith("??") for line in changes)
    return (f"{head.stdout.strip()} with uncommitted changes ({len(changes) - untracked} changed, "
            f"{untracked} untracked files)")


# SWEEP
def run_sweep(spec_path, out, workers):
    """Times `pilar tables` as its own process group, so that a time-out also ends its ngspice runs."""
    tables, runs = out / "tables", out / "runs"
    for stale in tables.glob("*.npz"):
        stale.unlink()
    command = [sys.executable, "-m", "pilar", "tables", str(spec_path), "--out", str(tables), "--runs", str(runs),
               "--workers", str(workers)]
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = ngspice.KIT
    log_path = out / "sweep.log"
    out.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        begin = time.monotonic()
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            process.wait(timeout=SWEEP_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise StudyError(f"{log_path}: pilar tables timed out after {SWEEP_TIMEOUT_S:.0f} s") from None
        seconds = time.monotonic() - begin
    if process.returncode != 0:
        lines = log_path.read_text().strip().splitlines()
        raise StudyError(f"{log_path}: pilar tables exit {process.returncode} ({lines[-1] if lines else 'no output'})")
    shown = ["pilar", "tables", str(spec_path), "--out", str(tables), "--runs", str(runs), "--workers", str(workers)]
    return seconds, shlex.join(shown), tables


def sweep_records(folder, corners):
    """sweep_seconds and the date of every corner's table, read from the npz metadata alone."""
    records = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.npz"
        if not path.is_file():
            raise StudyError(f"{path}: no table")
        try:
            with np.load(path, allow_pickle=False) as data:
                meta = json.loads(str(data["meta"]))
        except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError, json.JSONDecodeError) as error:
            raise StudyError(f"{path}: unreadable metadata ({type(error).__name__}: {error})") from None
        seconds = meta.get("sweep_seconds") if isinstance(meta, dict) else None
        if (not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or not math.isfinite(seconds)
                or seconds <= 0):
            raise StudyError(f"{path}: metadata has no valid sweep_seconds ({seconds!r})")
        records[corner] = {"seconds": float(seconds), "made": str(meta.get("made", "unknown")),
                           "bytes": path.stat().st_size}
    return records


# RANDOM POINTS
def draw_points(grid, corners, count, seed):
    """Points cycle through every device type, corner and temperature. About half take a swept
    length and the rest a length between two swept ones, on a 1 nm step."""
    for name, (low, high) in (("vgs", VGS_V), ("vds", VDS_V), ("vsb", VSB_V)):
        if low < grid[name][0] or high > grid[name][-1]:
            raise StudyError(f"{name} from {low:g} to {high:g} V leaves the tables' grid "
                             f"({grid[name][0]:g} to {grid[name][-1]:g} V)")
    lengths = list(grid["length_um"])
    combinations = list(itertools.product(KIT_DEVICES, corners, grid["temperature"]))
    rng = np.random.default_rng(seed)
    points = []
    for index in range(count):
        kind, corner, temperature = combinations[index % len(combinations)]
        finger = float(rng.choice(grid["finger_um"]))
        fingers = int(rng.integers(FINGERS[0], FINGERS[1] + 1))
        if rng.random() < ON_GRID_SHARE:
            length = float(rng.choice(lengths))
        else:
            low = int(rng.integers(len(lengths) - 1))
            a, b = lengths[low], lengths[low + 1]
            length = round(math.exp(rng.uniform(math.log(a), math.log(b))) / LENGTH_STEP_UM) * LENGTH_STEP_UM
            length = round(min(max(length, a + LENGTH_STEP_UM), b - LENGTH_STEP_UM), 6)
        bias = Bias(round(float(rng.uniform(*VGS_V)), 4), round(float(rng.uniform(*VDS_V)), 4),
                    round(float(rng.uniform(*VSB_V)), 4))
        points.append({"label": f"p{index + 1}", "size": MosSize(kind, finger, fingers, length),
                       "corner": corner, "temperature": float(temperature), "bias": bias})
    return points


def on_grid(length, lengths):
    return any(math.isclose(length, swept, rel_tol=0, abs_tol=1e-9) for swept in lengths)


# ONE OPERATING POINT IN NGSPICE
def op_deck(point):
    size, bias = point["size"], point["bias"]
    sign = 1 if size.type == "nmos" else -1
    return "\n".join([
        f"* operating point of {size.model} at {point['corner']}, {point['temperature']:g} C",
        f".lib cornerMOSlv.lib {point['corner']}",
        f".temp {point['temperature']:g}",
        f"vg g 0 {sign * bias.vgs:.9g}",
        f"vd d 0 {sign * bias.vds:.9g}",
        f"vb b 0 {-sign * bias.vsb:.9g}",
        f"xm d g 0 b {size.model} w={size.width_um:.6g}u l={size.length_um:.6g}u ng={size.fingers}",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vd)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def drain_current(output, log_path):
    values = []
    for line in output.splitlines():
        match = re.fullmatch(r"\s*i\(vd\)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match[1])
            except ValueError:
                raise StudyError(f"{log_path}: unparsed current line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"{log_path}: unparsed current line {line.strip()!r}")
            values.append(value)
    if len(values) != 1:
        raise StudyError(f"{log_path}: {len(values)} lines of i(vd), expected one")
    return values[0]


def time_operating_points(points, folder):
    begin = time.perf_counter()
    for number, point in enumerate(points, 1):
        run = Path(folder) / f"op{number:02d}"
        output = ngspice.run(op_deck(point), run, "op")
        drain_current(output, run / "op.log")
    return time.perf_counter() - begin


# ACCURACY SUMMARY
def error_sizes(rows, quantity):
    """|relative error| of every row; an error that verify could not form counts as infinite."""
    if not isinstance(rows, list) or not rows:
        raise StudyError("no verified points to summarize")
    sizes = []
    for number, row in enumerate(rows, 1):
        try:
            verdict = row["verdicts"][quantity]
        except (KeyError, TypeError):
            raise StudyError(f"verified point {number} has no {quantity} verdict") from None
        if not isinstance(verdict, (tuple, list)) or len(verdict) != 2:
            raise StudyError(f"verified point {number}: garbled {quantity} verdict {verdict!r}")
        error = verdict[0]
        if error is None:
            sizes.append(math.inf)
        elif isinstance(error, (int, float)) and not isinstance(error, bool) and math.isfinite(error):
            sizes.append(abs(error))
        else:
            raise StudyError(f"verified point {number}: garbled {quantity} error {error!r}")
    return sizes


def summarize(sizes):
    """Median, nearest-rank 95th percentile, maximum and the counts above each threshold."""
    if not sizes:
        raise StudyError("no errors to summarize")
    ordered = sorted(sizes)
    if any(not isinstance(size, (int, float)) or math.isnan(size) or size < 0 for size in ordered):
        raise StudyError(f"garbled error sizes {ordered[:5]!r}")
    return {
        "points": len(ordered),
        "median": statistics.median(ordered),
        "p95": ordered[math.ceil(0.95 * len(ordered)) - 1],
        "max": ordered[-1],
        "above": {limit: sum(size > limit for size in ordered) for limit in THRESHOLDS},
        "unformed": sum(math.isinf(size) for size in ordered),
    }


def worst_rows(rows, count):
    """The rows of the largest ID or gm error, largest first; ties keep the order of rows."""
    largest = [max(pair) for pair in zip(error_sizes(rows, "id"), error_sizes(rows, "gm"))]
    order = sorted(range(len(rows)), key=lambda index: -largest[index])
    return [rows[index] for index in order[:count]]


def accuracy_table(rows, lengths):
    groups = {"every L": rows,
              "on-grid L": [row for row in rows if on_grid(row["point"]["length_um"], lengths)],
              "off-grid L": [row for row in rows if not on_grid(row["point"]["length_um"], lengths)]}
    table = []
    for quantity, name in (("id", "ID"), ("gm", "gm")):
        for group, members in groups.items():
            if not members:
                raise StudyError(f"no {group} points among the {len(rows)} verified points")
            table.append((name, group, summarize(error_sizes(members, quantity))))
    return table


# REPORT
def percent(size):
    return "not formed" if math.isinf(size) else f"{100 * size:.2f} %"


def signed_percent(verdict):
    return "not formed" if verdict[0] is None else f"{100 * verdict[0]:+.2f} %"


def write_report(path, facts):
    lines = [
        "# gm/ID table benchmark",
        "",
        f"Generated by `{facts['command']}` on {facts['date']} at commit {facts['commit']}, with "
        f"{facts['cores']} CPUs in the affinity mask and ngspice {facts['ngspice']}. Do not edit.",
        "",
        f"The load average (1, 5 and 15 min, from /proc/loadavg) was {facts['load_start']} at the start of the run "
        f"and {facts['load_end']} at its end. Other runs on the machine can slow every timing below.",
        "",
        "## Sweep",
        "",
    ]
    sweep = facts["sweep"]
    if sweep["seconds"] is None:
        lines += [
            f"The sweep was not run or timed in this run (--skip-sweep). The tables in `{facts['tables']}` were "
            f"reused, and the ngspice times below are those of the run that made them.",
        ]
    else:
        verdict = "met" if sweep["seconds"] <= SWEEP_TARGET_S else "missed"
        lines += [
            f"`{sweep['command']}` swept {len(sweep['records'])} process corners at {facts['temperatures']} "
            f"temperatures ({len(sweep['records']) * facts['temperatures']} points) in {sweep['seconds']:.1f} s of "
            f"wall time on {facts['cores']} CPUs. The target is {SWEEP_TARGET_S:.0f} s, so it is {verdict}.",
        ]
    lines += ["", "| Corner | ngspice time (s) | Made |", "|---|---|---|"]
    for corner, record in sweep["records"].items():
        lines.append(f"| {corner} | {record['seconds']:.1f} | {record['made']} |")

    sizes = facts["sizes"]
    lines += [
        "",
        "## Size",
        "",
        f"Sizes are in MB of 10^6 bytes. The memory figure is `CornerTable.stack` of every corner loaded by "
        f"`lookup.Tables`, and the peak RSS is that of this study's Python process with every corner held.",
        "",
        "| Measure | Value |",
        "|---|---|",
        f"| On disk, {len(sweep['records'])} npz files | {sizes['disk'] / MB:.1f} MB |",
        f"| In memory, arrays of {len(sweep['records'])} corners | {sizes['memory'] / MB:.1f} MB |",
        f"| Peak RSS (VmHWM) | {sizes['peak_rss'] / MB:.1f} MB |",
        f"| Load time of {len(sweep['records'])} corners | {sizes['load_seconds']:.2f} s |",
    ]

    rates = facts["rates"]
    lookup_rate = rates["lookups"] / rates["lookup_seconds"]
    ngspice_rate = rates["operating_points"] / rates["ngspice_seconds"]
    lines += [
        "",
        "## Lookup rate",
        "",
        f"Random points (seed {LOOKUP_SEED}) were looked up through `Tables.at` one after another. The first "
        f"{rates['operating_points']} of them were then simulated in ngspice one at a time, each as its own process "
        f"in its own folder with one thread, computing one operating point of one device.",
        "",
        "| Method | Queries | Time (s) | Rate (1/s) |",
        "|---|---|---|---|",
        f"| `Tables.at` | {rates['lookups']} | {rates['lookup_seconds']:.3f} | {lookup_rate:.4g} |",
        f"| ngspice operating point | {rates['operating_points']} | {rates['ngspice_seconds']:.2f} | "
        f"{ngspice_rate:.4g} |",
        "",
        f"A lookup is {lookup_rate / ngspice_rate:.4g} times as fast as an ngspice operating point.",
    ]

    accuracy = facts["accuracy"]
    lines += [
        "",
        "## Accuracy",
        "",
        f"This is a score, not a pass or fail. {accuracy['points']} random points (seed {ACCURACY_SEED}) cover both "
        f"device types at every corner and temperature, with finger widths of the grid, {FINGERS[0]} to {FINGERS[1]} "
        f"fingers, VGS {VGS_V[0]:g} to {VGS_V[1]:g} V, VDS {VDS_V[0]:g} to {VDS_V[1]:g} V and VSB {VSB_V[0]:g} to "
        f"{VSB_V[1]:g} V. About half take a swept L and the rest an L between two swept ones "
        f"({facts['lengths'][0]:g} to {facts['lengths'][-1]:g} um). Every point was looked up and then simulated by "
        f"`pilar.verify`, whose report is `{accuracy['report']}`. The error is relative to ngspice, and the 95th "
        f"percentile is the nearest rank.",
        "",
        "| Quantity | L | Points | Median | 95th percentile | Maximum | Above 3 % | Above 10 % | Not formed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, group, summary in accuracy["table"]:
        lines.append(f"| {name} | {group} | {summary['points']} | {percent(summary['median'])} "
                     f"| {percent(summary['p95'])} | {percent(summary['max'])} | {summary['above'][0.03]} "
                     f"| {summary['above'][0.10]} | {summary['unformed']} |")
    lines += [
        "",
        f"The {len(accuracy['worst'])} points of the largest ID or gm error:",
        "",
        "| Point | Device | Finger x count | L (um) | Corner | T (C) | VGS (V) | VDS (V) | VSB (V) "
        "| ID error | gm error |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in accuracy["worst"]:
        point = row["point"]
        grid_mark = "" if on_grid(point["length_um"], facts["lengths"]) else " (off grid)"
        lines.append(
            f"| {point['label']} | {point['device']} | {point['finger_um']:g} um x {point['fingers']} "
            f"| {point['length_um']:g}{grid_mark} | {point['corner']} | {point['temperature']:g} | {point['vgs']:.4g} "
            f"| {point['vds']:.4g} | {point['vsb']:.4g} | {signed_percent(row['verdicts']['id'])} "
            f"| {signed_percent(row['verdicts']['gm'])} |")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


# STUDY
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Sweep time, size, lookup rate and accuracy of the gm/ID tables.")
    parser.add_argument("--spec", type=Path, default=Path("specs/sar_adc.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/studies/table_benchmark"))
    parser.add_argument("--report", type=Path, default=Path("reports/table_benchmark.md"))
    parser.add_argument("--skip-sweep", action="store_true", help="reuse the tables of --tables, untimed")
    parser.add_argument("--tables", type=Path, default=Path("build/tables"), help="tables reused with --skip-sweep")
    parser.add_argument("--cores-ok", action="store_true", help=f"time the sweep on more than {SWEEP_CORES} CPUs")
    args = parser.parse_args(argv)

    cores = len(os.sched_getaffinity(0))
    check_cores(cores, args.cores_ok, not args.skip_sweep)
    facts = {
        "command": shlex.join(["studies/table_benchmark.py", *argv]),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit(),
        "cores": cores,
        "ngspice": ngspice.version(),
        "load_start": load_average(),
    }
    spec = spec_file.load(args.spec)
    facts["temperatures"] = len(spec.temperatures)

    # sweep
    if args.skip_sweep:
        folder = args.tables
        sweep = {"seconds": None, "command": None}
        print(f"sweep skipped, reusing {folder}", flush=True)
    else:
        print(f"sweeping {len(spec.corners)} corners on {cores} CPUs", flush=True)
        seconds, command, folder = run_sweep(args.spec, args.out, SWEEP_CORES)
        sweep = {"seconds": seconds, "command": command}
        print(f"sweep took {seconds:.1f} s", flush=True)
    sweep["records"] = sweep_records(folder, spec.corners)
    facts["sweep"], facts["tables"] = sweep, folder

    # load and size
    tables = lookup.Tables(folder, spec.kit)
    begin = time.perf_counter()
    loaded = [tables.corner(corner) for corner in spec.corners]
    load_seconds = time.perf_counter() - begin
    grid = {name: list(loaded[0].axes[name]) for name in ("finger_um", "length_um", "temperature", "vsb", "vds",
                                                          "vgs")}
    for table in loaded[1:]:
        if any(not np.array_equal(table.axes[name], grid[name]) for name in grid):
            raise StudyError(f"{table.path}: its grid differs from that of {loaded[0].path}")
    facts["lengths"] = grid["length_um"]

    # accuracy lookups
    points = draw_points(grid, spec.corners, ACCURACY_POINTS, ACCURACY_SEED)
    for point in points:
        tables.at(point["size"], point["corner"], point["temperature"], point["bias"], label=point["label"])
    if len(tables.log) != len(points):
        raise StudyError(f"{len(tables.log)} lookups logged for {len(points)} accuracy points")
    log_path = tables.write_log(args.out / "accuracy_lookups.json")

    # lookup rate
    timed = draw_points(grid, spec.corners, LOOKUPS, LOOKUP_SEED)
    begin = time.perf_counter()
    for point in timed:
        tables.at(point["size"], point["corner"], point["temperature"], point["bias"], label=point["label"])
    lookup_seconds = time.perf_counter() - begin
    print(f"{LOOKUPS} lookups in {lookup_seconds:.3f} s", flush=True)
    ngspice_seconds = time_operating_points(timed[:OPERATING_POINTS], args.out / "runs" / "op")
    print(f"{OPERATING_POINTS} ngspice operating points in {ngspice_seconds:.2f} s", flush=True)
    facts["rates"] = {"lookups": LOOKUPS, "lookup_seconds": lookup_seconds,
                      "operating_points": OPERATING_POINTS, "ngspice_seconds": ngspice_seconds}

    status_path = Path("/proc/self/status")
    try:
        status = status_path.read_text()
    except OSError as error:
        raise StudyError(f"{status_path}: cannot be read ({error.strerror})") from None
    facts["sizes"] = {
        "disk": sum(record["bytes"] for record in sweep["records"].values()),
        "memory": sum(table.stack.nbytes for table in loaded),
        "peak_rss": peak_rss(status, status_path),
        "load_seconds": load_seconds,
    }

    # accuracy
    accuracy_report = args.out / "accuracy.md"
    print(f"simulating {len(points)} accuracy points", flush=True)
    rows = verify.verify(log_path, accuracy_report, args.out / "runs" / "verify", workers=min(cores, SWEEP_CORES),
                         command="studies/table_benchmark.py")
    if len(rows) != len(points):
        raise StudyError(f"{accuracy_report}: {len(rows)} verified points for {len(points)} lookups")
    facts["accuracy"] = {"points": len(rows), "report": accuracy_report,
                         "table": accuracy_table(rows, grid["length_um"]), "worst": worst_rows(rows, WORST_SHOWN)}

    facts["load_end"] = load_average()
    path = write_report(args.report, facts)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, SpecError, QueryError, TableError, ngspice.NgspiceError, verify.VerifyError) as error:
        print(f"table_benchmark: {error}", file=sys.stderr)
        sys.exit(1)
