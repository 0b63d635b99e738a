import argparse
import re
import sys
from pathlib import Path

from . import cdac
from .cdac_caps import CapacitanceError, hand_sum, read_netlist
from .core_figures import BITS, expected_code, figures, times_of
from .provenance import generated
from .sizing import load
from .switch_figures import FigureError

TOLERANCE = 0.10  # of the hand value: the step case must agree this well
STEP_CASE = (1.0, 0.26)  # the review's step down, whose VCM excursion is checked by hand
CASES = {
    (0.0, 0.852): "0.852 after 0 (DR-5)",
    (0.6, 0.852): "0.852 after 0.6 (R3-1)",
    (1.0, 0.26): "0.26 after VREF (DR-6)",
    (0.998, 0.998): "steady 0.998 (SR-1)",
    (0.26, 0.6): "0.26, 0.6, 0.852 (codes)",
}


class ReportError(RuntimeError):
    pass


# HAND CALCULATION
def capacitances(record_path, netlist_dir):
    """Each bottom-plate net's capacitance to VX, and the totals of VX and VXR, from the extracted
    arrays by the kit's unit values; the decoupling from the sizing record."""
    record = load(record_path)
    kit = record["capacitor"]["kit"]
    found = {}
    for cell, top in (("cdac", "VX"), ("cdac_replica", "VXR")):
        _, units, wiring = read_netlist(Path(netlist_dir) / f"{cell}.spice", cell)
        found[cell] = hand_sum(top, units, wiring, kit)
    nets = list(cdac.units(BITS))
    missing = [net for net in nets if net not in found["cdac"]]
    if missing:
        raise ReportError(f"{netlist_dir}: cdac has no capacitance to {', '.join(missing)}")
    return {"bits": {net: found["cdac"][net] for net in nets}, "vx": sum(found["cdac"].values()),
            "vxr": sum(found["cdac_replica"].values()), "decap": record["vcm"]["decap_pf"] * 1e-12}


def hand_excursion(caps, code_before, fraction_after, supply):
    """VCM's step when sampling starts: the plates move from the previous result to the new VIN
    and push their charge into the decoupling and both top plates, which VCM holds."""
    charge = 0.0
    for net, value in caps["bits"].items():
        kept = net != cdac.TERMINATING and (code_before >> int(net[1:])) & 1
        before = supply if kept else 0.0
        charge += value * (fraction_after * supply - before)
    return charge / (caps["decap"] + caps["vx"] + caps["vxr"])


def judge(measured, hand):
    """Relative difference of the measured step from the hand value; beyond TOLERANCE fails, and
    so does a step of the other sign."""
    if hand == 0:
        raise ReportError("the hand calculation gives no VCM step")
    difference = (measured - hand) / abs(hand)
    return difference, abs(difference) <= TOLERANCE


# RUNS
def runs(folder):
    """Every core run of the sign-off, with its corner, inputs and figures."""
    folder = Path(folder)
    found = []
    for run in sorted(path for path in folder.glob("*") if path.is_dir()):
        times = times_of(run)
        inputs = tuple(times[f"in{index}"] for index in range(1, int(times["conversions"]) + 1))
        named = re.match(r"(.+?)_(?:conversions|in\d)_", run.name)
        if not named:
            raise ReportError(f"{run}: the folder's name does not start with a corner")
        corner = named.group(1)
        found.append({"folder": run, "corner": corner, "inputs": inputs, "times": times,
                      "figures": dict(figures(run))})
    if not found:
        raise ReportError(f"{folder}: no run of the core bench; run signoff first")
    return found


def case_name(inputs):
    key = tuple(round(value, 6) for value in inputs[:2])
    return CASES.get(key, " then ".join(f"{value:g}" for value in inputs))


# REPORT
def write_report(found, checks, path, command):
    lines = [
        "# Core bench: codes, VCM and residues",
        "",
        generated(command, "from the sign-off's runs of the core bench"),
        "",
        "The residue is VXR - VX at the end of the first phase of the bit-1 trial over the array's gain at the "
        "comparator, which the step from the bit-1 to the bit-0 trial gives. Its error is the residue less "
        "VIN * 256 / VREF less the trial level. The tracking error is the sampled charge's error at the "
        "top-plate switch's opening, input-referred.",
        "",
        "| Case | Corner | Input (VREF) | Code | Expected | Wrong decisions | VCM sampled (V) | VCM excursion (V) "
        "| VX - VXR sampled (mV) | Bit-1 residue (LSB) | Residue error (LSB) | Tracking error (LSB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in found:
        for index, fraction in enumerate(run["inputs"], 1):
            values = run["figures"]
            suffix = f"c{index}"
            lines.append(
                f"| {case_name(run['inputs'])} | {run['corner']} | {fraction:g} | {values[f'code_{suffix}']:.0f} "
                f"| {expected_code(fraction)} | {values[f'wrong_decisions_{suffix}']:.0f} "
                f"| {values[f'vcm_sampled_{suffix}_v']:.4f} | {values[f'vcm_excursion_{suffix}_v']:.4f} "
                f"| {values[f'vx_vxr_sampling_{suffix}_mv']:+.4f} | {values[f'residue_bit1_{suffix}_lsb']:+.3f} "
                f"| {values[f'residue_error_bit1_{suffix}_lsb']:+.3f} | {values[f'track_error_{suffix}_lsb']:+.4f} |")
    lines += ["", "## Hand check of the VCM excursion", ""]
    for corner, measured, hand, difference, passed in checks:
        lines.append(f"- {corner}: the step from VREF to 0.26 VREF pushes the plates' charge into the decoupling "
                     f"and both top plates, {hand * 1e3:+.1f} mV by hand; VCM moves {measured * 1e3:+.1f} mV "
                     f"from the end of the conversion before to the sampling instant "
                     f"({difference * 100:+.1f} %, limit {TOLERANCE * 100:.0f} %): "
                     f"{'pass' if passed else 'FAIL'}.")
    verdict = "pass" if all(check[4] for check in checks) else "fail"
    lines += ["", f"Verdict: {verdict}.", ""]
    Path(path).write_text("\n".join(lines))
    return verdict == "pass"


def check(found, caps):
    checks = []
    for run in found:
        if run["inputs"][:2] != STEP_CASE:
            continue
        hand = hand_excursion(caps, expected_code(STEP_CASE[0]), STEP_CASE[1], run["times"]["supply"])
        measured = run["figures"]["vcm_step_c2_mv"] / 1e3
        difference, passed = judge(measured, hand)
        checks.append((run["corner"], measured, hand, difference, passed))
    if not checks:
        raise ReportError("no run of the step from VREF to 0.26 VREF")
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilar.core_report",
                                     description="Table of the core bench's runs and the hand check of its VCM excursion.")
    parser.add_argument("--runs", default="build/signoff/sar_adc/spec/core")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--netlists", default="build/signoff/sar_adc/netlists")
    parser.add_argument("--report", default="reports/core.md")
    args = parser.parse_args(argv)
    command = ("python -m pilar.core_report " + " ".join(argv if argv is not None else sys.argv[1:])).strip()
    try:
        found = runs(args.runs)
        checks = check(found, capacitances(args.record, args.netlists))
        passed = write_report(found, checks, args.report, command)
    except (ReportError, FigureError, CapacitanceError, KeyError) as error:
        print(f"core_report: {error}", file=sys.stderr)
        return 2
    for corner, measured, hand, difference, ok in checks:
        print(f"core_report: {corner}: VCM step {measured * 1e3:+.1f} mV, by hand {hand * 1e3:+.1f} mV "
              f"({difference * 100:+.1f} %)")
    print(f"core_report: wrote {args.report}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
