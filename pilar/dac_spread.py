import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from . import cdac, ngspice
from .provenance import generated
from .sar_loop import LoopError, read_weights
from .sizing import array_unit, load
from .sizing.worst import SizingError

LIMIT = 0.30  # measured spread against the kit's, of the kit's
SAMPLES = 40
KIT_FILE = "capacitors_mod_mismatch.lib"  # in the kit's ngspice models
COMMAND = "python -m pilar.dac_spread"
SIGMA = re.compile(r"^\s*\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", re.IGNORECASE)
SCALE = re.compile(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", re.IGNORECASE)


class SpreadError(RuntimeError):
    pass


# KIT
def kit_sigma(text, where="kit"):
    """Relative sigma of a cap_cmim of 1 um2 from the kit's mismatch subcircuit, which scales it
    by one over the square root of the area in um2."""
    inside, sigma, scaled = False, None, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "cap_cmim"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside:
            match = SIGMA.match(line)
            if match:
                sigma = float(match.group(1))
            if line.strip().startswith("C1 "):
                if not SCALE.search(line):
                    raise SpreadError(f"{where}: cap_cmim's capacitor is not scaled by 1/sqrt(area): {line.strip()!r}")
                scaled = True
    if not inside:
        raise SpreadError(f"{where}: no cap_cmim subcircuit")
    if sigma is None or not math.isfinite(sigma) or sigma <= 0:
        raise SpreadError(f"{where}: no agauss sigma for cap_carea_mm in cap_cmim")
    if not scaled:
        raise SpreadError(f"{where}: no capacitor line in cap_cmim")
    return sigma


# SAMPLES
def lsb_share(weights, bits):
    return weights[cdac.bit_net(0)] / sum(weights[net] for net in cdac.nets(bits))


def read_samples(folder, bits, count):
    """The LSB's share of the array in each mismatch sample of the dac bench, by sample number."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != count:
        raise SpreadError(f"{folder}: {len(runs)} mismatch samples, not {count}")
    shares = {}
    for run in runs:
        log = run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise SpreadError(f"{log}: cannot be read ({error.strerror})") from None
        try:
            shares[run.name] = lsb_share(read_weights(text, bits, str(log)), bits)
        except LoopError as error:
            raise SpreadError(str(error)) from None
    return shares


def spread(shares):
    values = list(shares.values())
    if len(values) < 3:
        raise SpreadError(f"{len(values)} samples cannot give a spread")
    mean = statistics.fmean(values)
    return statistics.stdev(values) / mean


def judge(measured, expected):
    ratio = measured / expected
    return ratio, abs(ratio - 1) <= LIMIT


def report(measured, expected, kit, ratio, ok, side_um, units, kit_path, folder, count, command):
    return "\n".join([
        "# Spread of the LSB weight over the dac bench's mismatch samples",
        "",
        generated(command, f"from the dac bench's runs under {folder}"),
        "",
        f"The kit's mismatch model of cap_cmim ({kit_path}) draws each instance with a relative sigma of "
        f"{100 * kit:g} % at 1 um2, divided by the square root of its area in um2, which gives "
        f"{100 * expected:.3f} % for the unit of {side_um:g} x {side_um:g} um. The LSB is one unit of the "
        f"array's {units}, so its share of the top-plate response should spread by about the unit's sigma. "
        f"The share is taken from the weights that the dac bench printed in each of its {count} mismatch samples.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| unit sigma from the kit | {100 * expected:.3f} % |",
        f"| LSB share sigma over {count} samples | {100 * measured:.3f} % |",
        f"| ratio (limit 1 +/- {LIMIT:.2f}) | {ratio:.3f} |",
        "",
        f"Verdict: {'pass' if ok else 'fail'}.",
        "",
    ])


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Spread of the dac bench's LSB weight against the kit.")
    parser.add_argument("--runs", default="build/signoff/sar_adc/spec/dac")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    parser.add_argument("--kit", default=None, help=f"default: {KIT_FILE} of the kit's ngspice models")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--report", default="reports/dac_spread.md")
    args = parser.parse_args(argv)
    try:
        kit = Path(args.kit) if args.kit else ngspice.models_path() / KIT_FILE
        try:
            text = kit.read_text()
        except OSError as error:
            raise SpreadError(f"{kit}: cannot be read ({error.strerror})") from None
        side, bits = array_unit(load(args.record), args.record)
        sigma = kit_sigma(text, str(kit))
        expected = sigma / side
        measured = spread(read_samples(args.runs, bits, args.samples))
        ratio, ok = judge(measured, expected)
    except (SpreadError, SizingError, ngspice.NgspiceError) as error:
        print(f"dac_spread: {error}", file=sys.stderr)
        return 2
    command = f"{COMMAND} --runs {args.runs} --record {args.record} --samples {args.samples} --report {args.report}"
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    text = report(measured, expected, sigma, ratio, ok, side, 2 ** bits, KIT_FILE, args.runs, args.samples, command)
    Path(args.report).write_text(text)
    print(f"dac_spread: LSB share sigma {100 * measured:.3f} %, kit unit sigma {100 * expected:.3f} %, "
          f"ratio {ratio:.3f} (limit 1 +/- {LIMIT:.2f}), {'pass' if ok else 'fail'}")
    print(f"wrote {args.report}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
