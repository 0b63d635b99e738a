"""Cost of a transistor-level conversion: the core bench at ss_cold_low on one core, with solver
settings and added digital load, outside the sign-off.

Each run is the core bench's three conversions (0.26, 0.6 and 0.852 VREF) on the extracted cells
of the last `make check`, as studies/core_levers.py builds it, with ngspice's statistics after
the transient. Settings:

    reference  the deck as it stands (reltol 1e-5, vntol 1e-8, 500 ps maximum step)
    klu        the reference with the KLU solver
    fast       10 ns maximum step, reltol 1e-4 and KLU

Loads, beside the core:

    core       nothing
    inverters  1,000 sg13g2_inv_1 of the kit's cells on the comparator clock, 2 fF each
    logic      a stand-in for the SAR logic: 64 sg13g2_dfrbp_1 in a feedback shift register
               through 80 sg13g2_nand2_1, on a 25 MHz clock through eight sg13g2_buf_4

Run from the project's root after `make check`, one run a core:

    taskset -c 0,1 .venv/bin/python studies/core_cost.py --out build/studies/core_cost --workers 2
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_levers  # noqa: E402

from pilar import ngspice  # noqa: E402
from pilar.core_figures import figures  # noqa: E402
from pilar.switch_figures import FigureError  # noqa: E402

CASE = ("codes", "ss_cold_low", {"in1": 0.26, "in2": 0.6, "in3": 0.852, "conversions": 3})
OPTIONS = ".option reltol=1e-5 vntol=1e-8"
TRAN = "tran 50p $&finish 0 500p"
SETTINGS = {
    "reference": (OPTIONS, TRAN),
    "klu": (OPTIONS + "\n.option klu", TRAN),
    "fast": (".option reltol=1e-4 vntol=1e-8\n.option klu", "tran 50p $&finish 0 10n"),
}
LOADS = ("core", "inverters", "logic")
REGISTERS = 64
GATES = 80
INVERTERS = 1000
BUFFERS = 8


class StudyError(RuntimeError):
    pass


# LOADS
def stdcell_library():
    path = ngspice.kit_path() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's standard-cell netlist is missing")
    return path


def inverters():
    lines = [f".include {stdcell_library()}"]
    for index in range(INVERTERS):
        lines += [f"xinv{index} inv{index} clk vdd vss sg13g2_inv_1", f"cinv{index} inv{index} 0 2f"]
    return lines


def logic():
    """Register k takes register k-1's output; the first takes the NAND of the last two, so the
    word keeps changing. Every gate NANDs two neighbouring outputs and drives 2 fF."""
    lines = [f".include {stdcell_library()}",
             "vlclk lclk 0 pulse(0 {vdd} 20n {edge} {edge} {20n-edge} 40n)"]
    for index in range(BUFFERS):
        lines.append(f"xlbuf{index} lclk{index} lclk vdd vss sg13g2_buf_4")
    for index in range(REGISTERS):
        data = f"lq{index - 1}" if index else "lfeed"
        lines.append(f"xlreg{index} lq{index} lqn{index} lclk{index % BUFFERS} {data} vdd vdd vss sg13g2_dfrbp_1")
    lines.append(f"xlfeed lfeed lq{REGISTERS - 1} lq{REGISTERS - 2} vdd vss sg13g2_nand2_1")
    for index in range(GATES - 1):
        first, second = index % REGISTERS, (index + 1) % REGISTERS
        lines += [f"xlgate{index} lg{index} lq{first} lqn{second} vdd vss sg13g2_nand2_1", f"clg{index} lg{index} 0 2f"]
    # the registers start from a word that is neither all zeros nor all ones
    lines.append(".ic " + " ".join(f"v(lq{index})={{{index % 3 == 0 and 'vdd' or '0'}}}" for index in range(REGISTERS)))
    return lines


def deck(settings, load):
    options, tran = SETTINGS[settings]
    text = core_levers.DECK.read_text()
    for old, new in ((OPTIONS, options), (TRAN, tran + "\nrusage all\ninventory")):
        if text.count(old) != 1:
            raise StudyError(f"{core_levers.DECK}: {old!r} is not there exactly once")
        text = text.replace(old, new)
    extra = {"core": [], "inverters": inverters(), "logic": logic()}[load]
    if extra:
        text = text.replace(".control\n", "* ADDED LOAD\n" + "\n".join(extra) + "\n\n.control\n", 1)
    return text


def statistics(log, where):
    found = {}
    for name, pattern in ngspice.STATISTICS.items():
        match = re.search(pattern, log)
        if not match:
            raise StudyError(f"{where}: no {name} in ngspice's statistics")
        found[name] = float(match.group(1))
    return found


# RUNS
def one(job, out, reuse=False):
    """One run, or with reuse the run already in its folder. A run that ngspice aborts comes
    back with the reason instead of figures."""
    settings, load = job
    name, corner, params = CASE
    folder = out / f"{settings}_{load}"
    seconds = None
    if not (reuse and (folder / "run.log").is_file()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(core_levers.cells("design"))
        text = core_levers.run_deck(deck(settings, load), corner, params)
        seconds = core_levers.run(text, folder)[0]
    log = (folder / "run.log").read_text()
    try:
        core_levers.accept(int((folder / "exit.txt").read_text()), log, folder / "run.log")
    except core_levers.StudyError as error:
        aborted = re.search(r"Timestep too small; time = (\S+)", log)
        reason = f"aborted at {float(aborted.group(1).rstrip(',')) * 1e6:.2f} us" if aborted else str(error)
        return settings, load, seconds, None, reason
    return settings, load, seconds, statistics(log, folder / "run.log"), dict(figures(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/core_cost")
    parser.add_argument("--workers", type=int, default=2, help="runs at a time, one thread each")
    parser.add_argument("--reuse", action="store_true", help="read runs already in --out instead of running them")
    parser.add_argument("--runs", default="reference:core,klu:core,fast:core,reference:inverters,fast:inverters,fast:logic",
                        help="settings:load pairs")
    args = parser.parse_args(argv)
    jobs = [tuple(pair.split(":")) for pair in args.runs.split(",")]
    if any(len(job) != 2 or job[0] not in SETTINGS or job[1] not in LOADS for job in jobs):
        print(f"core_cost: runs must be settings:load with settings in {list(SETTINGS)} and load in {list(LOADS)}",
              file=sys.stderr)
        return 2
    out = Path(args.out).resolve()
    try:
        with ThreadPoolExecutor(max(1, args.workers)) as pool:
            results = list(pool.map(lambda job: one(job, out, args.reuse), jobs))
    except (StudyError, core_levers.StudyError, FigureError, ngspice.NgspiceError) as error:
        print(f"core_cost: {error}", file=sys.stderr)
        return 2
    reference = {load: found for settings, load, _, stats, found in results if settings == "reference" and stats}
    print("| Settings | Load | PSP devices | Equations | Wall (s) | Analysis (s) | Accepted | Rejected "
          "| Newton iterations | Codes | Largest bit-1 residue difference (LSB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for settings, load, seconds, stats, found in results:
        if stats is None:
            print(f"| {settings} | {load} | | | | | | | | {found} | |")
            continue
        wall = "" if seconds is None else f"{seconds:.1f}"
        codes = " ".join(f"{found[f'code_c{index}']:.0f}" for index in (1, 2, 3))
        base = reference.get(load) or reference.get("core")
        difference = (max(abs(found[f"residue_bit1_c{index}_lsb"] - base[f"residue_bit1_c{index}_lsb"])
                          for index in (1, 2, 3)) if base else float("nan"))
        print(f"| {settings} | {load} | {stats['psp']:.0f} | {stats['equations']:.0f} | {wall} "
              f"| {stats['analysis_s']:.1f} | {stats['accepted']:.0f} | {stats['rejected']:.0f} "
              f"| {stats['iterations']:.0f} | {codes} | {difference:.4f} |")
    return 1 if any(stats is None for _, _, _, stats, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
