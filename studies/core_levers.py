"""Codes of the core bench's cases with the comparator's kickback levers, outside the sign-off.

Each run joins the sign-off's extracted netlists of the last `make check` with a copy of
benches/core.sp, at the corner that the case's rows name, and reads the figures with the bench's
own post. Variants of the deck:

    design   the deck as it stands: the replica's plates on VSS
    mirror   the replica is a second cdac whose nine plates sit on VSS through their own
             bottom-plate switch cells, so that VXR sees the array's drivers as VX does
    slow     the comparator clock rises in 2 ns (--edge) instead of 100 ps
    both     mirror and slow together
    reset    two PMOS of 1 um / 0.13 um added to the extracted comparator, which pull the input
             pair's drains (dip, din) to VDD while the clock is low, as the latch's own nodes are
    all      mirror, slow and reset together

With --sweep, the second conversion's input steps across the transition into code 218 instead
(0.6 VREF before it, at tt), and the table gives the bit-1 decision at each input, so that the
input where that decision changes shows the core's own threshold.

Run from the project's root after `make check`:

    taskset -c 0,1 .venv/bin/python studies/core_levers.py --out build/studies/core_levers --workers 2
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilar import ngspice
from pilar.core_figures import figures
from pilar.switch_figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/core.sp"
NETLISTS = ROOT / "build/signoff/sar_adc/netlists"

# corner name: process corner, temperature, supply
CORNERS = {
    "tt": ("mos_tt", 27.0, 1.2),
    "ss_cold_low": ("mos_ss", -40.0, 1.08),
    "ff_hot_high": ("mos_ff", 125.0, 1.32),
}
CASES = [
    ("step_from_zero", "ss_cold_low", {"in1": 0, "in2": 0.852}),
    ("step_from_0600", "ss_cold_low", {"in1": 0.6, "in2": 0.852}),
    ("step_down", "ss_cold_low", {"in1": 1, "in2": 0.26}),
    ("step_down", "ff_hot_high", {"in1": 1, "in2": 0.26}),
    ("full_scale", "ff_hot_high", {"in1": 0.998, "in2": 0.998}),
    ("codes", "tt", {"in1": 0.26, "in2": 0.6, "in3": 0.852, "conversions": 3}),
]
SWEEP_LSB = (-1.5, -1.0, -0.75, -0.5, -0.25, -0.1, 0.1, 0.5)  # from the transition into code 218
VARIANTS = ("design", "mirror", "slow", "both", "reset", "all")
RESET = ["Xreset_dip dip CLK VDD VDD sg13_lv_pmos w=1u l=0.13u",
         "Xreset_din din CLK VDD VDD sg13_lv_pmos w=1u l=0.13u"]
SLOW_EDGE = "2n"
REPLICA = "xreplica vxr vss vss cdac_replica"
MIRROR = """xreplica vxr rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0 rbt vss cdac
xrsw7 vdd vss vin vref rb7 vss vdd vdd vdd bottom_switch_5
xrsw6 vdd vss vin vref rb6 vss vdd vdd vdd bottom_switch_4
xrsw5 vdd vss vin vref rb5 vss vdd vdd vdd bottom_switch_3
xrsw4 vdd vss vin vref rb4 vss vdd vdd vdd bottom_switch_2
xrsw3 vdd vss vin vref rb3 vss vdd vdd vdd bottom_switch_1
xrsw2 vdd vss vin vref rb2 vss vdd vdd vdd bottom_switch_1
xrsw1 vdd vss vin vref rb1 vss vdd vdd vdd bottom_switch_1
xrsw0 vdd vss vin vref rb0 vss vdd vdd vdd bottom_switch_1
xrswt vdd vss vin vref rbt vss vdd vdd vdd bottom_switch_1"""
CLOCK = re.compile(r"\{edge\} \{edge\} \{period/2-edge\} \{period\} 8\)")


class StudyError(RuntimeError):
    pass


# DECK
def variant_deck(text, variant, edge=SLOW_EDGE):
    if variant in ("mirror", "both", "all"):
        if REPLICA not in text:
            raise StudyError("the deck has no replica line to mirror")
        text = text.replace(REPLICA, MIRROR)
    if variant in ("slow", "both", "all"):
        text, count = CLOCK.subn(f"{edge} {{edge}} {{period/2-{edge}}} {{period}} 8)", text)
        if count != 3:
            raise StudyError(f"the deck has {count} comparator clock sources, not 3")
    return text


def run_deck(text, corner, params):
    """The deck as the sign-off writes it: models, temperature and supply first, the cells
    included, and the case's parameters again before .end so that they win over the deck's."""
    process, temperature, supply = CORNERS[corner]
    models = ngspice.models_path()
    lines = text.splitlines()
    head = [f"* {corner}, {' '.join(f'{k}={v}' for k, v in params.items())}",
            f".lib {models}/cornerMOSlv.lib {process}", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", ".option seed=1", f".temp {temperature:g}",
            f".param vdd={supply:g}", ".include cells.spice"]
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    body = lines[1:end] + [f".param {name}={value}" for name, value in params.items()] + lines[end:]
    return "\n".join(head + body) + "\n"


def cells(variant):
    paths = sorted(NETLISTS.glob("*.spice"))
    if not paths:
        raise StudyError(f"{NETLISTS}: no extracted netlists; run make check first")
    text = "".join(path.read_text() for path in paths)
    if variant in ("reset", "all"):
        lines, inside, added = [], False, 0
        for line in text.splitlines():
            if line.lower().startswith(".subckt comparator "):
                inside = True
            if inside and line.lower().startswith(".ends"):
                lines += RESET
                inside, added = False, added + 1
            lines.append(line)
        if added != 1 or not re.search(r"^X\S* \S+ \S+ dip ", text, re.MULTILINE):
            raise StudyError("the extracted comparator has no single subcircuit with a net dip")
        text = "\n".join(lines) + "\n"
    return text


def sweep_cases():
    return [(f"sweep_{offset:+g}", "tt", {"in1": 0.6, "in2": round((218 + offset) / 256, 9)}) for offset in SWEEP_LSB]


def sweep_expected(name):
    """The expected code of a sweep case: the code below its input."""
    return 218 + math.floor(float(name.split("_")[1]))


# RUNS
def accept(returncode, log, where):
    """The divider's high-value segments make ngspice's first operating-point step singular, and
    gmin stepping then finds the point, as in the sign-off's own runs of the bench. That warning
    is passed over once gmin stepping has completed; the rest of the log goes through the
    runner's own check, and a failed exit stops the study."""
    if returncode != 0:
        raise StudyError(f"{where}: ngspice exit {returncode}")
    if "Dynamic gmin stepping completed" in log:
        log = "\n".join(line for line in log.splitlines() if "singular matrix" not in line.lower())
    try:
        ngspice.check(log, where)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None


def run(text, folder):
    """One ngspice run of a study: its wall time, and its exit code written beside the log."""
    begin = time.monotonic()
    process = ngspice.start(text, folder, "run")
    process.wait()
    process.log_file.close()
    seconds = time.monotonic() - begin
    (Path(folder) / "exit.txt").write_text(f"{process.returncode}\n")
    return seconds, process.returncode, (Path(folder) / "run.log").read_text()


def one(job, out, edge=SLOW_EDGE):
    variant, (name, corner, params) = job
    folder = out / (variant if edge == SLOW_EDGE else f"{variant}_{edge}") / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(variant))
    deck = run_deck(variant_deck(DECK.read_text(), variant, edge), corner, params)
    seconds, returncode, log = run(deck, folder)
    accept(returncode, log, folder / "run.log")
    return variant, name, corner, dict(figures(folder)), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/studies/core_levers")
    parser.add_argument("--workers", type=int, default=2, help="runs at a time, one thread each")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--sweep", action="store_true", help="step across the transition into 218 instead")
    parser.add_argument("--edge", default=SLOW_EDGE, help="the comparator clock's rise in the slow variants")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    variants = args.variants.split(",")
    unknown = [variant for variant in variants if variant not in VARIANTS]
    if unknown:
        print(f"core_levers: unknown variants {unknown}", file=sys.stderr)
        return 2
    cases = sweep_cases() if args.sweep else CASES
    jobs = [(variant, case) for variant in variants for case in cases]
    try:
        with ThreadPoolExecutor(max(1, args.workers)) as pool:
            results = list(pool.map(lambda job: one(job, out, args.edge), jobs))
    except (StudyError, FigureError, ngspice.NgspiceError) as error:
        print(f"core_levers: {error}", file=sys.stderr)
        return 2
    if args.sweep:
        print("| Variant | VIN less 218 LSB | Expected | Code | Bit-1 decision | Bit-1 residue (LSB) |")
        print("|---|---|---|---|---|---|")
        for variant, name, corner, found, seconds in results:
            offset = float(name.split("_")[1])
            print(f"| {variant} | {offset:+g} | {sweep_expected(name)} | {found['code_c2']:.0f} "
                  f"| {(int(found['code_c2']) >> 1) & 1} | {found['residue_bit1_c2_lsb']:+.3f} |")
        return 0
    print("| Variant | Case | Corner | Codes | Expected | Wrong decisions | Bit-1 residue error (LSB) | Run (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for variant, name, corner, found, seconds in results:
        count = sum(1 for key in found if key.startswith("code_c"))
        codes = " ".join(f"{found[f'code_c{index}']:.0f}" for index in range(1, count + 1))
        wrong = " ".join(f"{found[f'wrong_decisions_c{index}']:.0f}" for index in range(1, count + 1))
        errors = " ".join(f"{found[f'residue_error_bit1_c{index}_lsb']:+.3f}" for index in range(1, count + 1))
        params = dict(cases[[case[0] for case in cases].index(name)][2])
        expected = " ".join(str(min(int(params[f"in{index}"] * 256), 255)) for index in range(1, count + 1))
        print(f"| {variant} | {name} | {corner} | {codes} | {expected} | {wrong} | {errors} | {seconds:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
