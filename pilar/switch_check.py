"""On-resistance of the switch cells in ngspice against the sizing record's prediction."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .netlist import spice, switches, write
from .provenance import generated
from .spec import is_number

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {"bottom": ROOT / "benches/bottom_switch_ron.sp", "top": ROOT / "benches/top_switch_ron.sp"}
LIMITS = {"bottom": 0.10, "top": 0.15}
BOTTOM_FIGURES = ("vin", "ref_p", "ref_n")
PRINTED = {"vin": "ron_vin_ohm", "ref_p": "ron_ref_p_ohm", "ref_n": "ron_ref_n_ohm", "ron": "ron_ohm"}
READ = tuple(PRINTED.values()) + ("gate_drive",)
BIASES = {"ref_p": "source on VREF", "ref_n": "source on VSS"}
PLACEHOLDER = re.compile(r"\bCELL\b")
COMMAND = "python -m pilar.switch_check"


class SwitchCheckError(RuntimeError):
    pass


# RECORD
def read_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise SwitchCheckError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SwitchCheckError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise SwitchCheckError(f"{path}: not a sizing record")
    return record


def _point(entry, where, path, bias):
    """The corner, temperature, supply and bias of one figure, checked before anything runs."""
    if not isinstance(entry, dict):
        raise SwitchCheckError(f"{path}: {where} is missing")
    missing = [key for key in ("corner", "temperature", "vdd", *bias) if key not in entry]
    if missing:
        raise SwitchCheckError(f"{path}: {where} has no {', '.join(missing)}")
    if not isinstance(entry["corner"], str) or not re.fullmatch(r"mos_\w+", entry["corner"]):
        raise SwitchCheckError(f"{path}: {where}.corner = {entry['corner']!r} is not a MOS corner")
    for key in ("temperature", "vdd", *bias):
        if not is_number(entry[key]):
            raise SwitchCheckError(f"{path}: {where}.{key} = {entry[key]!r} is not a number")
    if entry["vdd"] <= 0:
        raise SwitchCheckError(f"{path}: {where}.vdd = {entry['vdd']!r} is not a supply")
    if "vin_fraction" in bias and not 0 <= entry["vin_fraction"] <= 1:
        raise SwitchCheckError(f"{path}: {where}.vin_fraction = {entry['vin_fraction']!r} is outside 0 to 1")
    return {key: entry[key] for key in ("corner", "temperature", "vdd", *bias)}


def cases(record, path):
    """One case a figure: the cell, its module, the bench and the point it runs at."""
    out = []
    try:
        cells = switches.bottom_cells(record)
        top = switches.top_entry(record)
        modules = {switches.cell_name(cell): switches.bottom_switch(cell) for cell in cells}
        modules["top_switch"] = switches.top_switch(top["sizes"], top["bootstrap_capacitor"])
    except switches.SwitchRecordError as error:
        raise SwitchCheckError(f"{path}: {error}") from None

    for cell in cells:
        name = cell["name"]
        figures = cell.get("on_resistance")
        if not isinstance(figures, dict):
            raise SwitchCheckError(f"{path}: {name} has no on_resistance")
        for figure in BOTTOM_FIGURES:
            entry = figures.get(figure)
            bias = ("vin_fraction",) if figure == "vin" else ()
            point = _point(entry, f"{name}.on_resistance.{figure}", path, bias)
            out.append({"cell": name, "figure": figure, "kind": "bottom", "predicted": entry.get("ohm"),
                        "point": point, "module": modules[name]})

    entry = top.get("on_resistance")
    point = _point(entry, "top_switch.on_resistance", path, ("source_v",))
    case = {"cell": "top_switch", "figure": "ron", "kind": "top", "predicted": entry.get("ohm"),
            "point": point, "module": modules["top_switch"]}

    # The bench carries the layout's wiring that the capacitor was sized with, as the sizing runs did.
    capacitor = top["bootstrap_capacitor"]
    wiring = capacitor.get("wiring_ff") if isinstance(capacitor, dict) else None
    if wiring is not None:
        if not isinstance(wiring, dict):
            raise SwitchCheckError(f"{path}: top_switch.bootstrap_capacitor.wiring_ff is not a table of nets")
        try:
            case["bench"] = switches.top_switch(top["sizes"], capacitor, wiring)
        except switches.SwitchRecordError as error:
            raise SwitchCheckError(f"{path}: {error}") from None
        case["wiring"] = dict(wiring)
    out.append(case)
    return out


def netlist_of(case, netlist_dir):
    """The cell's netlist, refused when it is not the one that the record gives."""
    path = Path(netlist_dir) / f"{case['cell']}.spice"
    if not path.is_file():
        raise SwitchCheckError(f"{path}: no netlist (python -m pilar.netlist.switches)")
    if path.read_text() != spice(case["module"]):
        raise SwitchCheckError(f"{path}: not the netlist of the record's {case['cell']} (write it again)")
    return path


# BENCH
def deck(kind, cell, netlist, point):
    """The bench with the cell, corner, temperature, supply and bias filled in after its title."""
    path = BENCHES[kind]
    try:
        text = path.read_text()
    except OSError as error:
        raise SwitchCheckError(f"{path}: cannot be read ({error.strerror})") from None
    title, _, body = text.partition("\n")
    if not PLACEHOLDER.search(body):
        raise SwitchCheckError(f"{path}: no instance of CELL to fill in")
    # The driver instances do not depend on VIN, so their runs take mid-supply.
    bias = (f"vin_fraction={point.get('vin_fraction', 0.5):.9g}" if kind == "bottom"
            else f"source_v={point['source_v']:.9g}")
    header = [
        title,
        f"* {cell} at {point['corner']}, {point['temperature']:g} C, {point['vdd']:g} V",
        f".lib cornerMOSlv.lib {point['corner']}",
        f".include {Path(netlist).resolve()}",
        f".temp {point['temperature']:g}",
        f".param vdd={point['vdd']:.9g} {bias}",
    ]
    return "\n".join(header) + "\n" + PLACEHOLDER.sub(cell, body)


def figures(output, where):
    """Every figure that the bench printed; a line that starts with a figure's name must hold a number."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in READ:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise SwitchCheckError(f"{where}: unparsed line {line.strip()!r}")
        if words[0] in found:
            raise SwitchCheckError(f"{where}: {words[0]} printed twice")
        found[words[0]] = value
    return found


def simulate(case, netlist, folder):
    text = deck(case["kind"], case["cell"], netlist, case["point"])
    output = ngspice.run(text, folder, "bench")
    return figures(output, Path(folder) / "bench.log")


# JUDGEMENT
def judge(predicted, simulated, limit):
    """The error of the simulation against the prediction and the verdict."""
    for name, value in (("prediction", predicted), ("simulation", simulated)):
        if value is None:
            return None, f"fail: no {name}"
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            return None, f"fail: {name} {value!r} is not a number"
        if math.isnan(value):
            return None, f"fail: {name} is NaN"
        if not math.isfinite(value) or value <= 0:
            return None, f"fail: {name} is {value:g} ohm"
    error = (simulated - predicted) / predicted
    if abs(error) > limit:
        return error, f"fail: off by {100 * error:+.1f} %, limit {100 * limit:g} %"
    return error, "pass"


def failed(rows):
    return [row for row in rows if row["verdict"] != "pass"]


# RUN
def check(record_path, netlist_dir, runs, workers=None):
    record_path = Path(record_path)
    record = read_record(record_path)
    found = cases(record, record_path)
    checked = {}
    for case in found:
        if case["cell"] not in checked:
            checked[case["cell"]] = netlist_of(case, netlist_dir)
    netlists = [checked[case["cell"]] for case in found]
    if workers is None:
        workers = len(os.sched_getaffinity(0))

    def one(index):
        case = found[index]
        folder = Path(runs) / case["cell"] / case["figure"]
        try:
            netlist = netlists[index]
            if "bench" in case:
                netlist = write(case["bench"], folder / f"{case['cell']}_wiring.spice")
            return simulate(case, netlist, folder), ""
        except (ngspice.NgspiceError, SwitchCheckError) as error:
            return {}, str(error)

    with ThreadPoolExecutor(max(1, min(workers, len(found)))) as pool:
        results = list(pool.map(one, range(len(found))))

    rows = []
    for case, (printed, problem) in zip(found, results):
        name = PRINTED[case["figure"]]
        simulated = printed.get(name)
        if problem:
            error, verdict = None, f"fail: {problem}"
        elif name not in printed:
            error, verdict = None, f"fail: no {name} in {Path(runs) / case['cell'] / case['figure'] / 'bench.log'}"
        else:
            error, verdict = judge(case["predicted"], simulated, LIMITS[case["kind"]])
        row = {"cell": case["cell"], "figure": case["figure"], "predicted_ohm": case["predicted"],
               "simulated_ohm": simulated, "error": error, "verdict": verdict, "point": case["point"]}
        if "wiring" in case:
            row["wiring"] = case["wiring"]
        if "gate_drive" in printed:
            row["gate_drive"] = printed["gate_drive"]
        rows.append(row)
    return rows


# REPORT
def _wiring(rows):
    found = next((row.get("wiring") for row in rows if row.get("wiring")), None)
    return ", ".join(f"{net} {value:g} fF" for net, value in found.items()) if found else "none in the record"


def _ohm(value):
    return f"{value:.4g}" if is_number(value) else "n/a"


def _bias(row):
    point = row["point"]
    if "source_v" in point:
        return f"VCM {point['source_v']:.4g} V"
    if "vin_fraction" in point:
        return f"VIN {point['vin_fraction']:g} VDD"
    return BIASES.get(row["figure"], "")


def write_report(rows, path, record_path="build/sizing/sar_adc.json", command=COMMAND):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# On-resistance of the switch cells",
        "",
        generated(command, f"from `{record_path}` and ngspice {ngspice.version()}"),
        "",
        "Every figure was simulated once in ngspice at the worst point that the sizing record names for it, "
        "on the cell's own netlist, and compared with the record's prediction of VDS / ID at VDS = 50 mV.",
        "",
        f"- The bottom-plate cells run `{BENCHES['bottom'].relative_to(ROOT)}`. The VIN gate is read as two "
        "halves, each with its own instance and its source on the VIN side, and their conductances are added "
        "as in the prediction. A half without gate drive counts as open. The PMOS to VREF is read with its "
        "source at VREF = VDD and its gate at 0 V, the NMOS to VSS with its gate at VDD.",
        f"- The top-plate switch runs `{BENCHES['top'].relative_to(ROOT)}`, a transient of two hold and sampling "
        "times, so that the bootstrap capacitor is charged again once by its own devices. The figure is "
        "50 mV over the mean current from VX to VCM at the end of the second sampling time, so it includes the "
        "real bootstrapped gate drive. The cell's netlist carries the layout's wiring on the gate and "
        "boot_top as capacitors to VSS, the values that the bootstrap capacitor was sized with "
        f"({_wiring(rows)}).",
        f"- A bottom-plate row fails beyond {100 * LIMITS['bottom']:g} % and the top-plate row beyond "
        f"{100 * LIMITS['top']:g} %. A row also fails when either value is missing, zero or NaN, or when "
        "its run failed.",
        "",
        f"Rows: {len(rows)}, failed: {len(failed(rows))}.",
        "",
        "| Cell | Figure | Corner | T (C) | VDD (V) | Bias | Predicted (ohm) | Simulated (ohm) | Error | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point = row["point"]
        error = "n/a" if row["error"] is None else f"{100 * row['error']:+.2f} %"
        verdict = row["verdict"].replace("|", "/")
        lines.append(
            f"| {row['cell']} | {row['figure']} | {point['corner']} | {point['temperature']:g} | {point['vdd']:g} "
            f"| {_bias(row)} | {_ohm(row['predicted_ohm'])} | {_ohm(row['simulated_ohm'])} | {error} | {verdict} |"
        )
    drives = [row for row in rows if is_number(row.get("gate_drive"))]
    if drives:
        lines += ["", f"The mean gate drive of the top-plate switch in the same window was "
                      f"{drives[0]['gate_drive']:.3f} VDD."]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilar.switch_check",
                                     description="Switch on-resistance in ngspice against the sizing record.")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--runs", default="build/runs/switch_ron")
    parser.add_argument("--report", default="reports/switch_ron.md")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        rows = check(args.record, args.netlists, args.runs, workers=args.workers)
        command = (f"{COMMAND} --record {args.record} --netlists {args.netlists} --runs {args.runs} "
                   f"--report {args.report}")
        write_report(rows, args.report, args.record, command)
    except (SwitchCheckError, ngspice.NgspiceError) as error:
        print(f"switch_check: {error}", file=sys.stderr)
        return 2
    for row in rows:
        error = "n/a" if row["error"] is None else f"{100 * row['error']:+.2f} %"
        print(f"{row['cell']} {row['figure']}: predicted {_ohm(row['predicted_ohm'])} ohm, "
              f"simulated {_ohm(row['simulated_ohm'])} ohm, {error}, {row['verdict']}")
    print(f"wrote {args.report}")
    return 1 if failed(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
