import argparse
import datetime
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from pilar import ngspice
from pilar.provenance import commit

ROOT = Path(__file__).resolve().parents[1]

SPEC = "specs/sar_adc.toml"
TABLES = "build/tables"
MISMATCH = "build/sizing/mismatch.json"
PILAR = ".venv/bin/pilar"

SIZING_TARGET_S = 30.0
STEP_TIMEOUT_S = 1800.0


class StudyError(RuntimeError):
    pass


# RUN CONDITIONS
def load_average(path="/proc/loadavg"):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    if len(fields) < 3:
        raise StudyError(f"{path}: unparsed load average {' '.join(fields)!r}")
    return " ".join(fields[:3])


def check_inputs(root):
    """The tables and the mismatch record must already be on disk; the study never makes them."""
    tables, mismatch = Path(root) / TABLES, Path(root) / MISMATCH
    if not tables.is_dir() or not any(tables.glob("*.npz")):
        raise StudyError(f"{tables}: no gm/ID tables; run `make tables` first")
    if not mismatch.is_file():
        raise StudyError(f"{mismatch}: no mismatch record; run `make build/sizing/mismatch.json` first")


# COMMANDS
def run_step(command, log_path, cwd=ROOT, timeout=STEP_TIMEOUT_S):
    """Wall time of one command, run in its own process group so that a time-out also ends its ngspice runs."""
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = ngspice.KIT
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        begin = time.monotonic()
        try:
            process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise StudyError(f"`{shlex.join(command)}` cannot be started ({error})") from None
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise StudyError(f"{log_path}: `{shlex.join(command)}` timed out after {timeout:.0f} s") from None
        seconds = time.monotonic() - begin
    if process.returncode != 0:
        lines = log_path.read_text().strip().splitlines()
        raise StudyError(f"{log_path}: `{shlex.join(command)}` exit {process.returncode} "
                         f"({lines[-1] if lines else 'no output'})")
    return seconds


def clear_outputs(out):
    """Stale files of an earlier run would be counted as this run's, so they are removed first."""
    for name in ("sar_adc.json", "lookups.json", "accuracy.md", "accuracy_points.md"):
        (out / name).unlink(missing_ok=True)
    for folder in (out / "runs" / "sizing", out / "runs" / "verify"):
        if folder.exists():
            shutil.rmtree(folder)


# OUTPUT FILES
def read_json(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise StudyError(f"{path}: not a JSON object")
    return data


def field(data, name, path):
    value = data
    for key in name.split("."):
        if not isinstance(value, dict) or key not in value:
            raise StudyError(f"{path}: no {name}")
        value = value[key]
    return value


def lookup_count(path):
    lookups = field(read_json(path), "lookups", path)
    if not isinstance(lookups, list) or not lookups:
        raise StudyError(f"{path}: lookups is not a list of at least one lookup")
    return len(lookups)


def gain_runs(path):
    runs = field(read_json(path), "comparator.search.gain_runs", path)
    if not isinstance(runs, int) or isinstance(runs, bool) or runs < 1:
        raise StudyError(f"{path}: comparator.search.gain_runs is {runs!r}, not a count of 1 or more")
    return runs


def run_folders(folder):
    """Every ngspice run folder below folder, with the span from its deck to its log, in seconds.
    ngspice.start writes the deck just before it starts the run, and the log is last written when
    ngspice quits."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no run folders")
    runs = {}
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise StudyError(f"{deck}: no log beside the deck")
        runs[deck.parent] = (deck.stat().st_mtime, log.stat().st_mtime)
    if not runs:
        raise StudyError(f"{folder}: no ngspice decks")
    return runs


def span(runs):
    return max(end for _, end in runs) - min(begin for begin, _ in runs)


def latch_gain_runs(folder, expected):
    """Runs of the latch gains, one folder a condition under latch_gain/<design>, and the wall time
    from the first of them to the last. The search measures the designs one after another, and the
    conditions of a design in parallel."""
    folder = Path(folder)
    runs = run_folders(folder)
    found = {}
    for path, times in runs.items():
        if path.parent.parent == folder / "latch_gain":
            found.setdefault(path.parent.name, {})[path.name] = times
    count = sum(len(group) for group in found.values())
    if count != expected:
        raise StudyError(f"{folder}: {count} latch-gain runs on disk, {expected} in the record")
    times = [pair for group in found.values() for pair in group.values()]
    durations = [end - begin for begin, end in times]
    return {"runs": count, "designs": len(found), "shortest": min(durations), "longest": max(durations),
            "seconds": span(times)}


def verify_counts(path):
    """Points checked and failed, from the summary line of the verify run's table of every point and
    from its rows, which must agree."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    summary = re.search(r"^- points: (\d+), failed: (\d+)$", text, re.MULTILINE)
    if not summary:
        raise StudyError(f"{path}: no line of points and failures")
    points, failed = int(summary[1]), int(summary[2])

    lines = text.splitlines()
    header = next((number for number, line in enumerate(lines) if line.startswith("| Label |")), None)
    if header is None:
        raise StudyError(f"{path}: no table of points")
    verdicts = []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        verdicts.append(line.strip().strip("|").rsplit("|", 1)[-1].strip())
    if points == 0 or len(verdicts) != points:
        raise StudyError(f"{path}: {points} points in the summary, {len(verdicts)} rows in the table")
    not_passed = sum(verdict != "pass" for verdict in verdicts)
    if not_passed != failed:
        raise StudyError(f"{path}: {failed} failed in the summary, {not_passed} not passed in the table")
    return points, failed


# REPORT
def target_sentence(seconds, target=SIZING_TARGET_S):
    if seconds <= target:
        return (f"The sizing took {seconds:.1f} s of wall time, so it met the {target:.0f} s target "
                f"with {target - seconds:.1f} s to spare.")
    return (f"The sizing took {seconds:.1f} s of wall time, so it missed the {target:.0f} s target "
            f"by {seconds - target:.1f} s, taking {seconds / target:.1f} times as long.")


def share_sentences(sizing, cores):
    latch = sizing["latch"]
    share = latch["seconds"] / sizing["seconds"]
    designs = "design" if latch["designs"] == 1 else "designs"
    text = (f"The latch-gain measurement made {latch['runs']} of the {sizing['runs']} ngspice runs, "
            f"one run per condition on {latch['designs']} {designs} of the search. "
            f"A single run took {latch['shortest']:.1f} to {latch['longest']:.1f} s, and the runs of a design share "
            f"the {cores} CPUs. They took {latch['seconds']:.1f} s from the first deck written to the last log "
            f"closed, {100 * share:.0f} % of the sizing")
    if share > 0.5:
        return text + ", so they dominate the sizing time."
    return (text + ", so they do not dominate it. The other "
            f"{sizing['seconds'] - latch['seconds']:.1f} s go to the remaining ngspice runs, the lookups and "
            f"the searches.")


def write_report(path, facts):
    sizing, verify = facts["sizing"], facts["verify"]
    lines = [
        "# Sizing benchmark",
        "",
        f"Generated by `{facts['command']}` on {facts['date']} at commit {facts['commit']}, with "
        f"{facts['cores']} CPUs in the affinity mask and ngspice {facts['ngspice']}. Do not edit.",
        "",
        f"The load average (1, 5 and 15 min, from /proc/loadavg) was {facts['load_start']} at the start of the run "
        f"and {facts['load_end']} at its end. Other runs on the machine can slow every timing below.",
        "",
        f"Both steps were run as subprocesses from the project's root, one after the other. The sizing read the "
        f"gm/ID tables in `{TABLES}` and the mismatch record `{MISMATCH}` from disk, so its time holds neither the "
        f"table sweep nor the mismatch run. The counts are read from the files each step wrote.",
        "",
        "| Step | Command | Wall time (s) | Produced |",
        "|---|---|---|---|",
        f"| Sizing | `{sizing['command']}` | {sizing['seconds']:.1f} | `{sizing['record']}` from {sizing['runs']} ngspice runs, "
        f"{sizing['latch']['runs']} of them latch-gain runs, with "
        f"{sizing['lookups']} lookups in `{sizing['log']}` |",
        f"| Accuracy check | `{verify['command']}` | {verify['seconds']:.1f} | {verify['points']} points checked in "
        f"{verify['runs']} ngspice runs, {verify['failed']} failed, in `{verify['report']}` |",
        "",
        target_sentence(sizing["seconds"]) + " " + share_sentences(sizing, facts["cores"]),
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


# STUDY
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Wall time of the sizing step and of the accuracy check.")
    parser.add_argument("--out", type=Path, default=Path("build/studies/sizing_benchmark"))
    parser.add_argument("--report", type=Path, default=Path("reports/sizing_benchmark.md"))
    args = parser.parse_args(argv)

    check_inputs(ROOT)
    out = args.out if args.out.is_absolute() else ROOT / args.out
    report = args.report if args.report.is_absolute() else ROOT / args.report
    cores = len(os.sched_getaffinity(0))
    facts = {
        "command": shlex.join(["studies/sizing_benchmark.py", *argv]),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit(),
        "cores": cores,
        "ngspice": ngspice.version(),
        "load_start": load_average(),
    }
    clear_outputs(out)

    # sizing
    record, log, runs = f"{args.out}/sar_adc.json", f"{args.out}/lookups.json", f"{args.out}/runs/sizing"
    command = [PILAR, "size", SPEC, "--tables", TABLES, "--mismatch", MISMATCH, "--out", record, "--log", log,
               "--runs", runs]
    print(f"sizing on {cores} CPUs", flush=True)
    seconds = run_step(command, out / "size.log")
    print(f"sizing took {seconds:.1f} s", flush=True)
    expected = gain_runs(ROOT / record)
    facts["sizing"] = {
        "command": shlex.join(command), "seconds": seconds, "record": record, "log": log,
        "lookups": lookup_count(ROOT / log), "runs": len(run_folders(ROOT / runs)),
        "latch": latch_gain_runs(ROOT / runs, expected),
    }

    # accuracy check
    accuracy, table = f"{args.out}/accuracy.md", f"{args.out}/accuracy_points.md"
    verify_runs = f"{args.out}/runs/verify"
    command = [PILAR, "verify", "--log", log, "--report", accuracy, "--table", table, "--runs", verify_runs]
    print("checking the logged lookups", flush=True)
    seconds = run_step(command, out / "verify.log")
    print(f"accuracy check took {seconds:.1f} s", flush=True)
    points, failed = verify_counts(ROOT / table)
    if points != facts["sizing"]["lookups"]:
        raise StudyError(f"{table}: {points} points checked of {facts['sizing']['lookups']} lookups in {log}")
    if failed:
        raise StudyError(f"{table}: {failed} points failed, yet pilar verify exited 0")
    facts["verify"] = {"command": shlex.join(command), "seconds": seconds, "report": accuracy, "points": points,
                       "failed": failed, "runs": len(run_folders(ROOT / verify_runs))}

    facts["load_end"] = load_average()
    path = write_report(report, facts)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.NgspiceError) as error:
        print(f"sizing_benchmark: {error}", file=sys.stderr)
        sys.exit(1)
