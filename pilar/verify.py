"""Predicted ID and gm of every logged lookup against the real device simulated in ngspice."""
import itertools
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .provenance import generated
from .spec import KIT_DEVICES

LIMIT = 0.10
STEP_V = 1e-3           # central difference for gm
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
            if not _number(point[field]):
                raise VerifyError(f"{path}: lookup {number} has {field} = {point[field]!r}, not a number")
    return lookups


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _shown(value, form):
    return format(value, form) if _number(value) else "n/a"


def relative_error(predicted, simulated):
    """(predicted - simulated) / simulated; None where it cannot be formed."""
    if not (_number(predicted) and _number(simulated)):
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
def verify(log_path, report_path, runs, workers=None, command="pilar verify"):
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
    write_report(report_path, rows, log_path, command)
    return rows


def failures(rows):
    return [row for row in rows if any(reason for _, reason in row["verdicts"].values())]


def worst(rows):
    """The row and quantity of the largest error; an unformed error counts as the worst."""
    found = None
    for row, quantity in itertools.product(rows, ("id", "gm")):
        error, _ = row["verdicts"][quantity]
        size = math.inf if error is None else abs(error)
        if found is None or size > found[0]:
            found = (size, row, quantity)
    return found


def write_report(path, rows, log_path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    failed = failures(rows)
    size, row, quantity = worst(rows)
    point = row["point"]
    where = (f"{point['label'] or point['device']}, {quantity}, {point['corner']}, {point['temperature']:g} C, "
             f"VGS {point['vgs']:.4g} V, VDS {point['vds']:.4g} V, VSB {point['vsb']:.4g} V")
    lines = [
        "# Accuracy of the table lookups",
        "",
        generated(command, f"from the lookups in `{log_path}` and ngspice {ngspice.version()}"),
        "",
        f"Every logged point was simulated as its own device with its fingers and its own sources. "
        f"gm is the central difference of the drain current over plus and minus {1e3 * STEP_V:g} mV of VGS. "
        f"A point fails when ID or gm differs by more than {100 * LIMIT:g} %, or when the error cannot be formed.",
        "",
        f"- points: {len(rows)}, failed: {len(failed)}",
        f"- worst error: {'not formed' if math.isinf(size) else f'{100 * size:.2f} %'} ({where})",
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
    path.write_text("\n".join(lines) + "\n")
    return path
