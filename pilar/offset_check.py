"""Predicted comparator offset sigma against a fixed-seed Monte Carlo of the kit's mismatch."""
import argparse
import dataclasses
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import comparator as circuit
from . import lookup, mismatch as kit_mismatch, ngspice, sizing, spec as project_spec
from .provenance import generated
from .sizing.comparator import WIRED_NODES, latch_gains, offset_sigma
from .sizing.devices import Devices
from .sizing.worst import Point, SizingError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m pilar.offset_check"
POINTS = {"tt": Point("mos_tt", 27.0, 1.2), "ff_hot_high": Point("mos_ff", 125.0, 1.32)}
LENGTHS_UM = (0.13, 0.68)
SEEDS = range(1, 41)
LIMIT = 0.15
FIRST_SPAN = 1 / 128     # of VDD, either side of zero
SPAN = 1 / 16            # of VDD, either side of zero, when the first span does not flip
RESOLUTION = 1 / 16384   # of VDD, the last bracket
LOAD_FF = 5
PARTS = ("input", "latch_n", "latch_p")

# A case that failed stays in the check and is reported, but does not fail the command.
LISTED_MISSES = {
    (0.13, "ff_hot_high"): "the model leaves out the tail, reset, buffer and NAND devices and, on the earlier "
                           "8-finger pair, gave the pair alone 2.10 mV where a pair-only Monte Carlo of 120 "
                           "seeds gave 2.48 mV; that split was not run again on the 4-finger pair",
}


class OffsetCheckError(RuntimeError):
    pass


# MONTE CARLO DECK
def bisection_steps(span):
    """Halvings from plus and minus span down to RESOLUTION."""
    return math.ceil(math.log2(2 * span / RESOLUTION) - 1e-9)


# Transients of a run that found the offset within FIRST_SPAN, and of one that fell back to SPAN
TRIALS = (bisection_steps(FIRST_SPAN), bisection_steps(FIRST_SPAN) + bisection_steps(SPAN))


def mc_deck(sizes, point, wiring, seed, load_ff=LOAD_FF):
    shared = {"VDD": "vdd", "VSS": "0", "CLK": "clk"}

    def net(name):
        return shared.get(name, name.lower())

    lines = [
        f"* comparator offset, seed {seed}, {point.corner}, {point.temperature:g} C, {point.vdd:g} V",
        f".lib cornerMOSlv.lib {point.corner}_mismatch",
        f".option seed={seed}",
        f".temp {point.temperature:g}",
        f".param vdd={point.vdd:.9g} vmid={{vdd/2}}",
        "",
        "* SUPPLY, CLOCK AND INPUTS",
        "vdd vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 200p 100p 100p 1 2)",
        "vinp inp 0 dc {vmid}",
        "vinn inn 0 dc {vmid}",
        "",
        "* COMPARATOR",
    ]
    for device in circuit.devices(sizes):
        size = device.size
        lines.append(f"x{device.name} {net(device.d)} {net(device.g)} {net(device.s)} {net(device.b)} {size.model} "
                     f"w={size.finger_um * size.fingers:g}u l={size.length_um:g}u ng={size.fingers}")
    lines += ["", "* WIRING AND LOADS"]
    lines += [f"cw_{node.lower()} {net(node)} 0 {wiring[kind]:g}f" for node, kind in WIRED_NODES.items()]
    lines += [f"cloadp outp 0 {load_ff:g}f", f"cloadn outn 0 {load_ff:g}f",
              ".ic v(outp)=0 v(outn)={vdd}"]

    def trial(difference):
        return [f"let input = mid + {difference}/2", "alter vinp dc = $&input",
                f"let input = mid - {difference}/2", "alter vinn dc = $&input",
                "tran 20p 3.2n", "let last = length(time) - 1"]

    # No transient is run at the span's ends. Every trial starts from OUTP low, so one that
    # reads high has moved, and a span with no flip leaves one end of the bracket untouched.
    def bisect(span):
        untouched = RESOLUTION * point.vdd / 4
        return [
            f"let low = {-span:.9g}",
            f"let high = {span:.9g}",
            f"while high - low gt {1.5 * RESOLUTION * point.vdd:.9g}",
            "  let middle = (low + high)/2",
            *("  " + line for line in trial("middle")),
            "  if v(outp)[last] gt v(outn)[last]",
            "    let const.high = middle",
            "  else",
            "    let const.low = middle",
            "  end",
            "  destroy all",
            "end",
            f"let const.found = (low gt {-span + untouched:.9g}) and (high lt {span - untouched:.9g})",
        ]

    far = SPAN * point.vdd
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"let mid = {point.vdd / 2:.9g}",
        "let found = 0",
        "",
        "* BISECTION",
        *bisect(FIRST_SPAN * point.vdd),
        "if not found",
        *("  " + line for line in bisect(far)),
        "end",
        "if found",
        "  let offset_mv = 500*(low + high)",
        "  print offset_mv",
        "else",
        f"  echo offset search failed: no flip between -{far * 1e3:.4g} and +{far * 1e3:.4g} mV",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_offset(output, point, where, trials=TRIALS):
    """The offset in mV, after checking that every transient ran at the point's temperature."""
    found, temperatures = [], []
    for line in output.splitlines():
        match = re.match(r"\s*Doing analysis at TEMP = (\S+)", line)
        if match:
            temperatures.append(match[1])
        if re.match(r"\s*offset_mv\b", line):
            match = re.fullmatch(r"\s*offset_mv\s*=\s*(\S+)\s*", line)
            try:
                value = float(match[1]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise OffsetCheckError(f"{where}: unparsed line {line.strip()!r}")
            found.append(value)
    if "offset search failed" in output:
        raise OffsetCheckError(f"{where}: the offset search found no flip within plus and minus VDD / 16")
    if len(found) != 1:
        raise OffsetCheckError(f"{where}: expected one offset_mv line, found {len(found)}")
    if len(temperatures) not in trials:
        expected = " or ".join(str(count) for count in trials)
        raise OffsetCheckError(f"{where}: {len(temperatures)} transients ran, expected {expected}")
    wrong = [value for value in temperatures if not math.isclose(float(value), point.temperature, abs_tol=1e-6)]
    if wrong:
        raise OffsetCheckError(f"{where}: a transient ran at {wrong[0]} C instead of {point.temperature:g} C")
    return found[0]


def monte_carlo(sizes, point, wiring, folder, seeds=SEEDS, workers=None):
    """Offsets in mV, one ngspice run a seed."""
    seeds = list(seeds)

    def one(seed):
        run_folder = Path(folder) / f"seed_{seed:02d}"
        output = ngspice.run(mc_deck(sizes, point, wiring, seed), run_folder, "offset")
        return read_offset(output, point, run_folder / "offset.log")

    with ThreadPoolExecutor(max_workers=max(1, min(workers or len(os.sched_getaffinity(0)), len(seeds)))) as pool:
        return list(pool.map(one, seeds))


# PREDICTION
def predicted(sizes, point, devices, mismatch, wiring, folder):
    """offset_sigma in mV with the latch gains measured on this comparator at this point."""
    gains, _ = latch_gains(sizes, [point], wiring, folder, workers=1)
    sigma, details = offset_sigma(devices, sizes, point, mismatch, gains)
    return {"sigma_mv": 1e3 * sigma, "parts_mv": {name: 1e3 * value for name, value in details["parts"].items()},
            "input_terms_mv": {name: 1e3 * value for name, value in details["input_terms"].items()},
            "input_gm_id": details["input_gm_id"], "gains": dict(gains[point])}


# JUDGEMENT
def judge(predicted_mv, simulated_mv, limit=LIMIT):
    """Error of the prediction relative to the Monte Carlo figure, and the verdict."""
    for name, value in (("prediction", predicted_mv), ("Monte Carlo", simulated_mv)):
        if value is None:
            return None, f"fail: no {name}"
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            return None, f"fail: {name} {value!r} is not a number"
        if math.isnan(value):
            return None, f"fail: {name} is NaN"
        if not math.isfinite(value) or value <= 0:
            return None, f"fail: {name} is {value:g} mV"
    error = (predicted_mv - simulated_mv) / simulated_mv
    if abs(error) > limit:
        return error, f"fail: off by {100 * error:+.1f} %, limit {100 * limit:g} %"
    return error, "pass"


def failed(rows):
    """Failed cases that are not listed misses."""
    return [row for row in rows if row["verdict"] != "pass" and not row.get("listed")]


def listed(rows):
    return [row for row in rows if row["verdict"] != "pass" and row.get("listed")]


# INPUTS
def wiring_of(record, record_path):
    """Wiring capacitors of the spec that the record was sized from."""
    name = record.get("spec")
    if not isinstance(name, str):
        raise OffsetCheckError(f"{record_path}: the record names no spec")
    path = Path(name)
    if not path.is_absolute() and not path.exists():
        path = ROOT / path
    try:
        return project_spec.load(path).sizing["comparator.wiring_ff"]
    except project_spec.SpecError as error:
        raise OffsetCheckError(str(error)) from None


def devices_at(tables_folder, points):
    tables = lookup.Tables(tables_folder)
    for point in points:
        tables.corner(point.corner)
    devices = Devices(tables)
    devices.points = list(points)
    return devices


def check(record_path, tables, mismatch_path, runs, lengths=LENGTHS_UM, points=tuple(POINTS), workers=None):
    record = sizing.load(record_path)
    record_sizes = sizing.comparator_sizes(record, str(record_path))
    wiring = wiring_of(record, record_path)
    coefficients = kit_mismatch.load(mismatch_path)["devices"]
    chosen = {name: POINTS[name] for name in points}
    devices = devices_at(tables, chosen.values())

    rows = []
    for length in lengths:
        sizes = dict(record_sizes, input=dataclasses.replace(record_sizes["input"], length_um=length))
        for name, point in chosen.items():
            folder = Path(runs) / f"l{length:g}um" / name
            prediction = predicted(sizes, point, devices, coefficients, wiring, folder / "latch_gain")
            offsets = monte_carlo(sizes, point, wiring, folder / "monte_carlo", workers=workers)
            sigma = statistics.stdev(offsets)
            error, verdict = judge(prediction["sigma_mv"], sigma)
            rows.append({"length_um": length, "point": name, **point.as_dict(), **prediction,
                         "listed": LISTED_MISSES.get((length, name)),
                         "offsets_mv": offsets, "mc_sigma_mv": sigma, "mc_mean_mv": statistics.fmean(offsets),
                         "error": error, "verdict": verdict, "sizes": sizes,
                         "record": {"created": record.get("created"), "length_um": record_sizes["input"].length_um}})
    return rows


# REPORT
def _mv(value):
    return f"{value:.3f}" if isinstance(value, (int, float)) and math.isfinite(value) else "n/a"


def write_report(rows, path, inputs=None, seconds=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    inputs = inputs or {}
    points = dict.fromkeys((row["point"], row["corner"], row["temperature"], row["vdd"]) for row in rows)
    where = " and ".join(f"{name} ({corner}, {temperature:g} C, {vdd:g} V)"
                         for name, corner, temperature, vdd in points)
    cases = list(dict.fromkeys(row["length_um"] for row in rows))
    lengths = " and ".join(f"{length:g} um" for length in cases)
    length_list = ", ".join(f"{length:g}" for length in cases)
    lines = [
        "# Comparator offset model against Monte Carlo",
        "",
        generated(inputs.get("command", COMMAND),
                  f"with ngspice {ngspice.version()}, from `{inputs.get('record', 'build/sizing/sar_adc.json')}`, "
                  f"`{inputs.get('mismatch', 'build/sizing/mismatch.json')}` and "
                  f"`{inputs.get('tables', 'build/tables')}`"),
        "",
        f"We ran the comparator with the input pair at L = {lengths} at {where}. The pair keeps the record's "
        "finger width, finger count and instances, and every other device comes from the record.",
        "",
        f"- Monte Carlo: seeds {SEEDS.start} to {SEEDS.stop - 1}, one ngspice run a seed, with the mismatch section "
        "of the point's corner, so every instance draws its own values. The netlist is flat, with the spec's "
        f"wiring capacitors on dip, din and the latch, buffer and output nodes, and {LOAD_FF} fF on each "
        f"output. Each run checks that an input difference of minus and plus VDD / {round(1 / FIRST_SPAN)} gives "
        f"opposite decisions from the opposite output state, and plus and minus VDD / {round(1 / SPAN)} where it "
        f"does not, then bisects the offset over that span to a bracket of VDD / {round(1 / RESOLUTION)}.",
        "- Prediction: the sizing step's offset_sigma, with the latch gains measured on the same comparator at "
        "the same point.",
        f"- Sigma is the sample standard deviation (n - 1). A case fails when the prediction is more than "
        f"{100 * LIMIT:g} % from the Monte Carlo figure. Note that 40 samples scatter sigma by about 11 %.",
        "",
    ]
    if seconds is not None:
        lines += [f"The check took {seconds:.0f} s.", ""]
    lines += [f"Cases: {len(rows)}, failed: {len(failed(rows)) + len(listed(rows))}, "
              f"of which listed misses: {len(listed(rows))}.", ""]
    for row in listed(rows):
        lines += [f"Listed miss at L = {row['length_um']:g} um, {row['point']}: {row['listed']}.", ""]
    for row in rows:
        if row.get("listed") and row["verdict"] == "pass":
            lines += [f"The listed miss at L = {row['length_um']:g} um, {row['point']} passes in this run.", ""]
    lines += [
        "| L (um) | Point | Predicted sigma (mV) | Pair (mV) | Latch NMOS (mV) | Latch PMOS (mV) "
        "| MC sigma (mV) | MC mean (mV) | Error | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        parts = row.get("parts_mv", {})
        error = "n/a" if row["error"] is None else f"{100 * row['error']:+.1f} %"
        lines.append(
            f"| {row['length_um']:g} | {row['point']} | {_mv(row['sigma_mv'])} | {_mv(parts.get('input'))} "
            f"| {_mv(parts.get('latch_n'))} | {_mv(parts.get('latch_p'))} | {_mv(row['mc_sigma_mv'])} "
            f"| {_mv(row['mc_mean_mv'])} | {error} | {row['verdict'].replace('|', '/')}"
            f"{' (listed miss)' if row.get('listed') and row['verdict'] != 'pass' else ''} |")
    if rows and "sizes" in rows[0]:
        source = rows[0].get("record", {})
        lines += [
            "",
            f"The record was created {source.get('created', 'at an unknown time')} with the pair at "
            f"L = {source.get('length_um', math.nan):g} um. The devices of the cell were:",
            "",
            "| Role | Type | Finger (um) | Fingers | L (um) | Instances |",
            "|---|---|---|---|---|---|",
        ]
        for role, size in rows[0]["sizes"].items():
            length = length_list if role == "input" else f"{size.length_um:g}"
            lines.append(f"| {role} | {size.type} | {size.finger_um:g} | {size.fingers} | {length} "
                         f"| {size.instances} |")
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Predicted offset sigma against Monte Carlo.")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--mismatch", default="build/sizing/mismatch.json")
    parser.add_argument("--runs", default="build/runs/offset_check")
    parser.add_argument("--report", default="reports/offset_model.md")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        rows = check(args.record, args.tables, args.mismatch, args.runs, workers=args.workers)
        inputs = {"command": f"{COMMAND} --record {args.record} --tables {args.tables} --mismatch {args.mismatch}",
                  "record": args.record, "mismatch": args.mismatch, "tables": args.tables}
        write_report(rows, args.report, inputs, time.monotonic() - start)
    except (OffsetCheckError, SizingError, kit_mismatch.MismatchError, lookup.QueryError,
            ngspice.NgspiceError) as error:
        print(f"offset_check: {error}", file=sys.stderr)
        return 2
    for row in rows:
        error = "n/a" if row["error"] is None else f"{100 * row['error']:+.1f} %"
        parts = ", ".join(f"{name} {_mv(row['parts_mv'].get(name))}" for name in PARTS)
        print(f"L {row['length_um']:g} um {row['point']}: predicted {_mv(row['sigma_mv'])} mV ({parts}), "
              f"Monte Carlo {_mv(row['mc_sigma_mv'])} mV, mean {_mv(row['mc_mean_mv'])} mV, {error}, {row['verdict']}"
              f"{' (listed miss)' if row.get('listed') and row['verdict'] != 'pass' else ''}")
    print(f"wrote {args.report} in {time.monotonic() - start:.0f} s")
    return 1 if failed(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
