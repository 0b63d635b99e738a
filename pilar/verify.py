"""Predicted ID and gm of every logged lookup against the real device simulated in ngspice."""
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .provenance import generated
from .spec import KIT_DEVICES, is_number

LIMIT = 0.10
MARGIN = LIMIT / 2      # the error we aim to stay under, counted but not a failure
STEP_V = 1e-3           # central difference for gm
SHOWN = 10              # worst points in the short report
TABLE = "accuracy_points.md"
UNITS = {"id": "A", "gm": "S"}
FIELDS = ("label", "device", "type", "finger_um", "fingers", "length_um", "corner", "temperature", "vgs", "vds", "vsb")
NUMBERS = ("finger_um", "length_um", "temperature", "vgs", "vds", "vsb")


class VerifyError(RuntimeError):
    pass


def read_log(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise VerifyError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise VerifyError(f"{path}: not valid JSON ({error})") from None
    lookups = data.get("lookups") if isinstance(data, dict) else None
    if not isinstance(lookups, list) or not lookups:
        raise VerifyError(f"{path}: no lookups to verify")
    for number, point in enumerate(lookups, 1):
        missing = [field for field in FIELDS if field not in point]
        if missing or not isinstance(point.get("predicted"), dict):
            raise VerifyError(f"{path}: lookup {number} lacks {', '.join(missing) or 'predicted'}")
        if point["type"] not in KIT_DEVICES or KIT_DEVICES[point["type"]] != point["device"]:
            raise VerifyError(f"{path}: lookup {number} names device {point['device']!r} of type {point['type']!r}")
        if not isinstance(point["fingers"], int) or isinstance(point["fingers"], bool) or point["fingers"] < 1:
            raise VerifyError(f"{path}: lookup {number} has {point['fingers']!r} fingers")
        for field in NUMBERS:
            if not is_number(point[field]):
                raise VerifyError(f"{path}: lookup {number} has {field} = {point[field]!r}, not a number")
    return lookups


def _shown(value, form):
    return format(value, form) if is_number(value) else "n/a"


def relative_error(predicted, simulated):
    """(predicted - simulated) / simulated; None where it cannot be formed."""
    if not (is_number(predicted) and is_number(simulated)):
        return None
    if simulated == 0:
        return None
    return (predicted - simulated) / simulated


def judge(predicted, simulated, limit=LIMIT):
    """Pass or the reason of a failure for one quantity of one point."""
    error = relative_error(predicted, simulated)
    if error is None:
        if isinstance(simulated, (int, float)) and simulated == 0:
            return error, "zero denominator"
        return error, "NaN or missing value"
    if abs(error) > limit:
        return error, f"off by {100 * error:+.1f} %"
    return error, ""


# DECK
def deck(points, corner, temperature):
    """Each point is its own device with its own sources, at VGS and VGS plus and minus STEP_V."""
    lines = [f"* accuracy check at {corner}, {temperature:g} C", f".lib cornerMOSlv.lib {corner}",
             f".temp {temperature:g}", ".options reltol=1e-5 abstol=1e-14"]
    prints = []
    for number, point in enumerate(points):
        sign = 1 if point["type"] == "nmos" else -1
        for tag, shift in (("lo", -STEP_V), ("mid", 0.0), ("hi", STEP_V)):
            name = f"p{number}{tag}"
            lines += [
                f"vg_{name} g_{name} 0 {sign * (point['vgs'] + shift):.9g}",
                f"vd_{name} d_{name} 0 {sign * point['vds']:.9g}",
                f"vb_{name} b_{name} 0 {-sign * point['vsb']:.9g}",
                f"x{name} d_{name} g_{name} 0 b_{name} {point['device']} "
                f"w={point['finger_um'] * point['fingers']:.6g}u l={point['length_um']:.6g}u ng={point['fingers']}",
            ]
            prints.append(f"i(vd_{name})")
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print {name}" for name in prints]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(output, count):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*i\(vd_p(\d+)(lo|mid|hi)\)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[(int(match[1]), match[2])] = float(match[3])
            except ValueError:
                raise VerifyError(f"unparsed current line: {line.strip()}") from None
    expected = {(n, tag) for n in range(count) for tag in ("lo", "mid", "hi")}
    if set(found) != expected:
        raise VerifyError(f"{len(expected - set(found))} of {len(expected)} currents missing from the run")
    return found


def simulate(points, corner, temperature, folder):
    output = ngspice.run(deck(points, corner, temperature), folder, "verify")
    found = currents(output, len(points))
    results = []
    for number, point in enumerate(points):
        # i(vd) is positive into the source's positive node, so an NMOS drain current reads negative.
        sign = -1 if point["type"] == "nmos" else 1
        drain = {tag: sign * found[(number, tag)] for tag in ("lo", "mid", "hi")}
        results.append({"id": drain["mid"], "gm": (drain["hi"] - drain["lo"]) / (2 * STEP_V)})
    return results


# RUN
def verify(log_path, report_path, runs, workers=None, command="pilar verify", table_path=None):
    """Simulates every logged point, writes the row of each into table_path (by default in the
    runs folder) and the counts and worst points into report_path."""
    points = read_log(log_path)
    groups = {}
    for point in points:
        groups.setdefault((point["corner"], float(point["temperature"])), []).append(point)
    if workers is None:
        workers = len(os.sched_getaffinity(0))

    def one(key):
        corner, temperature = key
        folder = Path(runs) / f"{corner}_{temperature:g}C"
        return key, simulate(groups[key], corner, temperature, folder)

    with ThreadPoolExecutor(max(1, min(workers, len(groups)))) as pool:
        simulated = dict(pool.map(one, groups))

    rows = []
    for key, members in groups.items():
        for point, result in zip(members, simulated[key]):
            row = {"point": point, "simulated": result, "verdicts": {}}
            for quantity in ("id", "gm"):
                row["verdicts"][quantity] = judge(point["predicted"].get(quantity), result[quantity])
            rows.append(row)
    write_report(report_path, rows, log_path, command, Path(runs) / TABLE if table_path is None else table_path)
    return rows


def failures(rows):
    return [row for row in rows if any(reason for _, reason in row["verdicts"].values())]


def point_error(row):
    """The size and quantity of a row's larger error; an unformed error is infinite."""
    found = None
    for quantity in ("id", "gm"):
        error, _ = row["verdicts"][quantity]
        size = math.inf if error is None else abs(error)
        if found is None or size > found[0]:
            found = (size, quantity)
    return found


def ranked(rows, count):
    """(size, row, quantity) of the count largest errors, largest first; equal errors keep the
    order of the rows."""
    errors = [(*point_error(row), index) for index, row in enumerate(rows)]
    errors.sort(key=lambda item: (-item[0], item[2]))
    return [(size, rows[index], quantity) for size, quantity, index in errors[:count]]


def worst(rows):
    """The row and quantity of the largest error; an unformed error counts as the worst."""
    if not rows:
        raise VerifyError("no verified points")
    return ranked(rows, 1)[0]


def by_label(rows):
    """Points, failures, points above the margin and the largest error of every label."""
    groups = {}
    for row in rows:
        size, _ = point_error(row)
        group = groups.setdefault(row["point"]["label"] or row["point"]["device"],
                                  {"points": 0, "failed": 0, "above_margin": 0, "worst": 0.0})
        group["points"] += 1
        group["failed"] += bool(failures([row]))
        group["above_margin"] += size > MARGIN
        group["worst"] = max(group["worst"], size)
    return groups


def _percent(size):
    return "not formed" if math.isinf(size) else f"{100 * size:.2f} %"


def _where(point, quantity):
    return (f"{point['label'] or point['device']}, {quantity}, {point['corner']}, {point['temperature']:g} C, "
            f"VGS {point['vgs']:.4g} V, VDS {point['vds']:.4g} V, VSB {point['vsb']:.4g} V")


def _summary(rows):
    size, row, quantity = worst(rows)
    return [
        f"- points: {len(rows)}, failed: {len(failures(rows))}",
        f"- worst error: {_percent(size)} ({_where(row['point'], quantity)})",
        f"- points above {100 * MARGIN:g} %, half the limit: {sum(point_error(row)[0] > MARGIN for row in rows)}",
    ]


# REPORTS
def _source(log_path):
    cpus = ", ".join(str(cpu) for cpu in sorted(os.sched_getaffinity(0)))
    return f"from the lookups in `{log_path}`, with ngspice {ngspice.version()} on CPUs {cpus}"


def write_table(path, rows, log_path, command):
    """Every point with both quantities and its verdict."""
    lines = [
        "# Accuracy of the table lookups, every point",
        "",
        generated(command, _source(log_path)),
        "",
        *_summary(rows),
        "",
        "| Label | Device | Finger x count | L (um) | Corner | T (C) | VGS | VDS | VSB "
        "| ID predicted | ID simulated | ID error | gm predicted | gm simulated | gm error | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point, result = row["point"], row["simulated"]
        cells = []
        for quantity in ("id", "gm"):
            error, _ = row["verdicts"][quantity]
            cells += [_shown(point["predicted"].get(quantity), ".4g"), _shown(result[quantity], ".4g"),
                      "n/a" if error is None else f"{100 * error:+.2f} %"]
        reasons = [f"{q}: {reason}" for q, (_, reason) in row["verdicts"].items() if reason]
        lines.append(
            f"| {point['label']} | {point['device']} | {point['finger_um']:g} um x {point['fingers']} "
            f"| {point['length_um']:g} | {point['corner']} | {point['temperature']:g} | {point['vgs']:.4g} "
            f"| {point['vds']:.4g} | {point['vsb']:.4g} | " + " | ".join(cells)
            + f" | {'; '.join(reasons) or 'pass'} |"
        )
    _write(path, lines, "full table")


def write_report(path, rows, log_path, command, table_path):
    """The short report: counts, the worst points and the path of the full table, which is
    written first, so that a report never names a table that could not be written."""
    write_table(table_path, rows, log_path, command)
    lines = [
        "# Accuracy of the table lookups",
        "",
        generated(command, _source(log_path)),
        "",
        f"Every logged point was simulated as its own device with its fingers and its own sources. "
        f"gm is the central difference of the drain current over plus and minus {1e3 * STEP_V:g} mV of VGS. "
        f"A point fails when ID or gm differs by more than {100 * LIMIT:g} %, or when the error cannot be formed. "
        f"The row of every point is in `{table_path}`, which is written with this report and not committed.",
        "",
        *_summary(rows),
        "",
        "## By label",
        "",
        f"| Label | Points | Failed | Above {100 * MARGIN:g} % | Worst error |",
        "|---|---|---|---|---|",
    ]
    for label, group in sorted(by_label(rows).items()):
        lines.append(f"| {label} | {group['points']} | {group['failed']} | {group['above_margin']} "
                     f"| {_percent(group['worst'])} |")

    shown = ranked(rows, SHOWN)
    lines += [
        "",
        "## Worst points",
        "",
        f"The {len(shown)} points of the largest ID or gm error, largest first, with the quantity that sets each.",
        "",
        "| Label | Device | Finger x count | L (um) | Corner | T (C) | VGS (V) | VDS (V) | VSB (V) "
        "| Quantity | Predicted | Simulated | Error | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for _, row, quantity in shown:
        point = row["point"]
        error, _ = row["verdicts"][quantity]
        reasons = [f"{q}: {reason}" for q, (_, reason) in row["verdicts"].items() if reason]
        lines.append(
            f"| {point['label']} | {point['device']} | {point['finger_um']:g} um x {point['fingers']} "
            f"| {point['length_um']:g} | {point['corner']} | {point['temperature']:g} | {point['vgs']:.4g} "
            f"| {point['vds']:.4g} | {point['vsb']:.4g} | {quantity} "
            f"| {_shown(point['predicted'].get(quantity), '.4g')} {UNITS[quantity]} "
            f"| {_shown(row['simulated'][quantity], '.4g')} {UNITS[quantity]} "
            f"| {'n/a' if error is None else f'{100 * error:+.2f} %'} | {'; '.join(reasons) or 'pass'} |"
        )
    _write(path, lines, "report")


def _write(path, lines, what):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise VerifyError(f"{path}: the {what} cannot be written ({error.strerror})") from None
    return path
