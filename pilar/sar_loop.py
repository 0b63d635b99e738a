import argparse
import math
import re
import sys
from pathlib import Path

from . import cdac
from .bench_post import NUMBER, emit, run_folder
from .sizing import array_unit, load
from .sizing.worst import SizingError

POINTS_PER_LSB = 16  # of the input ramp
RESOLUTION = 1e-12  # of a refined transition, of VREF
CODES = (66, 153, 218)  # static error printed at these transitions
WEIGHT_LINE = re.compile(r"^\s*weight_([a-z0-9]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class LoopError(RuntimeError):
    pass


# WEIGHTS
def read_weights(text, bits, where="weights"):
    """Top-plate response to each bottom-plate port, from the dac bench's weight_<port> lines.
    Every port of the array must appear once with a positive finite number."""
    wanted = {net.lower(): net for net in cdac.nets(bits)}
    weights = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().lower().startswith("weight_"):
            continue
        match = WEIGHT_LINE.match(line)
        if not match:
            raise LoopError(f"{where}:{number}: cannot read {line.strip()!r}")
        name, value = match.group(1).lower(), match.group(2)
        if name not in wanted:
            raise LoopError(f"{where}:{number}: weight_{name} is not a port of a {bits}-bit array")
        net = wanted[name]
        if net in weights:
            raise LoopError(f"{where}:{number}: a second weight for {net}")
        if not NUMBER.match(value):
            raise LoopError(f"{where}:{number}: weight of {net} is {value!r}, not a number")
        weight = float(value)
        if not math.isfinite(weight) or weight <= 0:
            raise LoopError(f"{where}:{number}: weight of {net} is {value}, not a positive number")
        weights[net] = weight
    missing = [net for net in cdac.nets(bits) if net not in weights]
    if missing:
        raise LoopError(f"{where}: no weight for {', '.join(missing)}")
    return weights


def levels(weights, bits):
    """Each bit's share of the whole top-plate response, MSB first, in units of VREF."""
    total = sum(weights[net] for net in cdac.nets(bits))
    return [weights[cdac.bit_net(bit)] / total for bit in reversed(range(bits))]


# LOOP
def convert(vin, shares):
    """Code of an ideal comparator's SAR loop; a bit is kept when VIN reaches its trial level."""
    code, level, bits = 0, 0.0, len(shares)
    for index, share in enumerate(shares):
        if vin >= level + share:
            level += share
            code |= 1 << (bits - 1 - index)
    return code


def transitions(shares, points_per_lsb=POINTS_PER_LSB):
    """Input into each code from 1 up, in units of VREF. An input ramp over 0 to VREF brackets
    every transition and bisection then refines it. The loop's code never falls as the input
    rises, so a missing code gets the same transition as the code above it."""
    bits = len(shares)
    steps = points_per_lsb * 2 ** bits
    out = [None] * 2 ** bits
    previous, below = 0.0, convert(0.0, shares)
    if below != 0:
        raise LoopError(f"zero input gives code {below}")
    for step in range(1, steps + 1):
        vin = step / steps
        code = convert(vin, shares)
        for target in range(below + 1, code + 1):
            low, high = previous, vin
            while high - low > RESOLUTION:
                middle = (low + high) / 2
                if convert(middle, shares) >= target:
                    high = middle
                else:
                    low = middle
            out[target] = high
        previous, below = vin, max(below, code)
    if below != 2 ** bits - 1:
        raise LoopError(f"full-scale input gives code {below}, not {2 ** bits - 1}")
    return out


def linearity(points):
    """DNL of codes 1 to 2**bits - 2 and INL of every transition, endpoint fit, in LSB."""
    top = len(points) - 1
    lsb = (points[top] - points[1]) / (top - 1)
    if not lsb > 0:
        raise LoopError("the first and last transitions coincide")
    dnl = {code: (points[code + 1] - points[code]) / lsb - 1 for code in range(1, top)}
    inl = {code: (points[code] - points[1]) / lsb - (code - 1) for code in range(1, top + 1)}
    return dnl, inl


def worst(values):
    """Code and value of the least and of the greatest entry."""
    low = min(values, key=lambda code: (values[code], code))
    high = max(values, key=lambda code: (values[code], -code))
    return (low, values[low]), (high, values[high])


def figures(weights, bits, points_per_lsb=POINTS_PER_LSB):
    """Printed figures as (name, value) and notes on where the worst codes lie."""
    shares = levels(weights, bits)
    points = transitions(shares, points_per_lsb)
    dnl, inl = linearity(points)
    out, notes = [], []
    for name, values in (("dnl_lsb", dnl), ("inl_lsb", inl)):
        (low_code, low), (high_code, high) = worst(values)
        out += [(name, low), (name, high)]
        notes.append(f"{name}: least {low:+.4f} at code {low_code}, greatest {high:+.4f} at code {high_code}")
    full = 2 ** bits
    for code in CODES:
        if code < full:
            out.append((f"error_code{code}_lsb", points[code] * full - code))
    total = sum(weights.values())
    for net in cdac.nets(bits):
        ideal = cdac.units(bits)[net]
        out.append((f"weight_error_{net.lower()}_lsb", weights[net] / total * full - ideal))
    return out, notes


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilar.sar_loop",
                                     description="DNL and INL of the array's weights in an ideal SAR loop.")
    parser.add_argument("log", nargs="?", help="the dac bench's output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--record", default="build/sizing/sar_adc.json")
    args = parser.parse_args(argv)
    try:
        log = Path(args.log) if args.log else run_folder(None, LoopError) / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise LoopError(f"{log}: cannot be read ({error.strerror})") from None
        _, bits = array_unit(load(args.record), args.record)
        lines, notes = figures(read_weights(text, bits, str(log)), bits)
    except (LoopError, SizingError) as error:
        print(f"sar_loop: {error}", file=sys.stderr)
        return 2
    emit("sar_loop", notes, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
