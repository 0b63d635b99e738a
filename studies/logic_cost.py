"""Cost of the routed SAR logic at transistor level: three frames of the block alone at
ss_cold_low, with the core cost study's reference, KLU and fast solver settings.

Each run is studies/logic_cost.sp on the block that `make logic-gaps` writes from the flow's
netlist and SPEF (build/logic_gaps/sar_logic.spice), with no load beyond the route. The table
gives ngspice's device and equation counts, time, steps and Newton iterations, and the codes that
the three frames give against those that DECISION's pattern asks for.

Run from the project's root, one run a core:

    taskset -c 4 .venv/bin/python studies/logic_cost.py --out build/studies/logic_cost --settings fast
"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core_cost import OPTIONS, SETTINGS, TRAN  # noqa: E402

from pilar import logic_gaps, ngspice  # noqa: E402
from pilar.switch_figures import FigureError, at, read_waves, wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "studies/logic_cost.sp"
BLOCK = ROOT / "build/logic_gaps/sar_logic.spice"
CORNER = "ss_cold_low"
PERIOD = 40e-9
WARM = 4  # periods before the first START
FRAME = 25  # periods from one START to the next
FRAMES = 3
PATTERN = (1, 1, 0)  # DECISION in the periods after each multiple of three periods
READ_EDGE = 24  # D is read this many periods after the first edge that sees START


class StudyError(RuntimeError):
    pass


# DECK
TIMING = ".param period=40n edge=100p warm=4 frame=25"  # as PERIOD, WARM and FRAME


def deck(settings, text=None):
    options, tran = SETTINGS[settings]
    text = DECK.read_text() if text is None else text
    if TIMING not in text.splitlines():
        raise StudyError(f"{DECK}: no line {TIMING!r}, which the codes' read-out assumes")
    for old, new in ((OPTIONS, options), (TRAN, tran)):
        if text.count(old) != 1:
            raise StudyError(f"{DECK}: {old!r} is not there exactly once")
        text = text.replace(old, new)
    return logic_gaps.run_deck(text, CORNER)


# CODES
def first_edges():
    return [logic_gaps.first_edge((WARM + frame * FRAME) * PERIOD, PERIOD) for frame in range(FRAMES)]


def expected_codes():
    """The code of each frame: bit k takes DECISION as it stands at the edge that captures it."""
    codes = []
    for edge in first_edges():
        code = 0
        for index in range(8):
            instant = edge + (logic_gaps.FIRST_DECISION_EDGE + 2 * index) * PERIOD
            code = code * 2 + PATTERN[int(instant // PERIOD) % len(PATTERN)]
        codes.append(code)
    return codes


def codes(folder):
    """D after each frame's EOC, each output read against half the supply."""
    path = Path(folder) / "cost.txt"
    try:
        waves = read_waves(path)
        supply = float(np.max(wave(waves, "clk", str(path))))
        found = []
        for edge in first_edges():
            instant = edge + READ_EDGE * PERIOD
            if at(waves, wave(waves, "eoc", str(path)), instant, str(path)) < supply / 2:
                raise StudyError(f"{path}: EOC is low {instant * 1e9:.0f} ns into the run")
            bits = [at(waves, wave(waves, f"d{bit}", str(path)), instant, str(path)) > supply / 2
                    for bit in range(7, -1, -1)]
            found.append(int("".join("1" if bit else "0" for bit in bits), 2))
    except FigureError as error:
        raise StudyError(str(error)) from None
    return found


# RUNS
def accept(log, where):
    """The first operating-point step at ss_cold_low can be singular at a delay cell's node, and
    gmin stepping then finds the point. That one warning, before gmin stepping starts, is passed
    over once gmin stepping has completed; the rest of the log goes through the runner's check."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if "Starting dynamic gmin stepping" in line]
    if starts and any("Dynamic gmin stepping completed" in line for line in lines):
        lines = [line for index, line in enumerate(lines)
                 if not (index < starts[0] and "singular matrix" in line.lower())]
    ngspice.check("\n".join(lines), where)


def one(settings, out, block, reuse=False):
    """One run, or with reuse the run already in its folder, whose wall time is then unknown."""
    folder = out / settings
    seconds = None
    if not (reuse and (folder / "exit.txt").is_file()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(Path(block).read_text())
        begin = time.monotonic()
        process = ngspice.start(deck(settings), folder, "run")
        process.wait()
        process.log_file.close()
        seconds = time.monotonic() - begin
        (folder / "exit.txt").write_text(f"{process.returncode}\n")
    returncode = int((folder / "exit.txt").read_text())
    log = (folder / "run.log").read_text()
    if returncode != 0:
        aborted = re.search(r"Timestep too small; time = (\S+)", log)
        cause = next((line.strip() for line in log.splitlines() if ngspice.ERROR.search(line)), "")
        reason = f"aborted at {float(aborted.group(1).rstrip(',')) * 1e6:.2f} us" if aborted else \
            f"ngspice exit {returncode} ({cause})"
        return settings, seconds, None, reason
    accept(log, folder / "run.log")
    found = logic_gaps.statistics(log)
    missing = [name for name in ngspice.STATISTICS if name not in found]
    if missing:
        raise StudyError(f"{folder / 'run.log'}: no {', '.join(missing)} in ngspice's statistics")
    return settings, seconds, found, codes(folder)


def wall(seconds):
    return "" if seconds is None else f"{seconds:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/logic_cost")
    parser.add_argument("--block", default=str(BLOCK), help="the routed block's subcircuit")
    parser.add_argument("--settings", default="fast,klu,reference")
    parser.add_argument("--workers", type=int, default=1, help="runs at a time, one thread each")
    parser.add_argument("--reuse", action="store_true", help="read runs already in --out instead of running them")
    args = parser.parse_args(argv)
    chosen = args.settings.split(",")
    if any(settings not in SETTINGS for settings in chosen):
        print(f"logic_cost: settings must be among {list(SETTINGS)}", file=sys.stderr)
        return 2
    if not Path(args.block).is_file():
        print(f"logic_cost: {args.block}: no block netlist; run make logic-gaps first", file=sys.stderr)
        return 2
    out = Path(args.out).resolve()
    try:
        with ThreadPoolExecutor(max(1, args.workers)) as pool:
            results = list(pool.map(lambda settings: one(settings, out, args.block, args.reuse), chosen))
    except (StudyError, ngspice.NgspiceError, OSError, ValueError) as error:
        print(f"logic_cost: {error}", file=sys.stderr)
        return 2
    expected = " ".join(str(code) for code in expected_codes())
    print("| Settings | PSP devices | Equations | Wall (s) | Analysis (s) | Accepted | Rejected "
          "| Newton iterations | Codes | Expected |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = False
    for settings, seconds, found, outcome in results:
        if found is None:
            failed = True
            print(f"| {settings} | | | {wall(seconds)} | | | | | {outcome} | {expected} |")
            continue
        got = " ".join(str(code) for code in outcome)
        failed |= got != expected
        print(f"| {settings} | {found['psp']:.0f} | {found['equations']:.0f} | {wall(seconds)} "
              f"| {found['analysis_s']:.1f} | {found['accepted']:.0f} | {found['rejected']:.0f} "
              f"| {found['iterations']:.0f} | {got} | {expected} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
