import argparse
import math
import sys

from . import cdac
from .bench_post import emit, run_folder
from .switch_figures import FigureError, at, read_values, read_waves, track_error, wave

BITS = 8  # the core bench's trials
BEFORE_OPENING = 1e-9  # sampled values are read this long before the top-plate switches open
BEFORE_CLOCK = 1e-9  # residues are read this long before the comparator clock rises
BEFORE_CAPTURE = 1e-9  # decisions are read this long before the end of the second phase
MOST_CONVERSIONS = 3
TIME_NAMES = ("supply", "conversions", "period", "gap", "finish")


def times_of(folder):
    names = list(TIME_NAMES)
    for index in range(1, MOST_CONVERSIONS + 1):
        names += [f"in{index}", f"code{index}", f"stop{index}", f"first{index}"]
    times = read_values(folder / "core_times.txt", names)
    count = times["conversions"]
    if count != int(count) or not 1 <= count <= MOST_CONVERSIONS:
        raise FigureError(f"{folder / 'core_times.txt'}: {count:g} conversions, not 1 to {MOST_CONVERSIONS}")
    if times["supply"] <= 0 or times["period"] <= 0:
        raise FigureError(f"{folder / 'core_times.txt'}: supply and period must be positive")
    for index in range(1, int(count) + 1):
        expected = expected_code(times[f"in{index}"])
        if times[f"code{index}"] != expected:
            raise FigureError(f"{folder / 'core_times.txt'}: code{index} is {times[f'code{index}']:g}, "
                              f"but in{index} = {times[f'in{index}']:g} gives {expected}")
    return times


def expected_code(fraction):
    """floor(VIN * 256 / VREF), with VREF itself giving the top code."""
    if not 0 <= fraction <= 1:
        raise FigureError(f"input {fraction:g} VREF lies outside 0 to VREF")
    return min(math.floor(fraction * 2 ** BITS), 2 ** BITS - 1)


def bit_of(code, bit):
    return (int(code) >> bit) & 1


def trial_begin(times, index, bit):
    return times[f"first{index}"] + (BITS - 1 - bit) * times["period"]


def decision(waves, instant, supply, where="waves"):
    """1 where OUTP stands above OUTN by more than half the supply, 0 the other way round."""
    difference = at(waves, wave(waves, "outp", where), instant, where) - at(waves, wave(waves, "outn", where), instant, where)
    if difference > supply / 2:
        return 1
    if difference < -supply / 2:
        return 0
    raise FigureError(f"{where}: no decision at {instant * 1e9:.3f} ns (OUTP - OUTN = {difference * 1e3:.1f} mV)")


def residues(waves, times, index, code, where="waves"):
    """VXR - VX at the end of the first phase of the bit-1 and bit-0 trials, and the array's
    gain in volts at the comparator a LSB, from the step between the two trials."""
    lead = times["period"] / 2 - BEFORE_CLOCK
    difference = wave(waves, "vxr", where) - wave(waves, "vx", where)
    bit_one = at(waves, difference, trial_begin(times, index, 1) + lead, where)
    bit_zero = at(waves, difference, trial_begin(times, index, 0) + lead, where)

    # From the bit-1 trial to the bit-0 trial the level rises a LSB when bit 1 is kept and falls
    # one when it is not, and VXR - VX moves the other way.
    gain = (bit_one - bit_zero) / (2 * bit_of(code, 1) - 1)
    if gain <= 0:
        raise FigureError(f"{where}: VXR - VX moves the wrong way between the bit-1 and bit-0 trials "
                          f"of conversion {index}")
    return bit_one, gain


def conversion(waves, times, index, where="waves"):
    supply, period = times["supply"], times["period"]
    lsb = supply / 2 ** BITS
    code = int(times[f"code{index}"])
    stop = times[f"stop{index}"]
    done = trial_begin(times, index, 0) + period

    # DECISIONS
    decided = [decision(waves, trial_begin(times, index, bit) + period - BEFORE_CAPTURE, supply, where)
               for bit in range(BITS)]
    found = sum(value << bit for bit, value in enumerate(decided))
    wrong = sum(value != bit_of(code, bit) for bit, value in enumerate(decided))

    # VCM AND SAMPLING
    vcm = wave(waves, "vcm", where)
    sampled = at(waves, vcm, stop - BEFORE_OPENING, where)
    begin = 0.0 if index == 1 else trial_begin(times, index - 1, 0) + period
    time = waves["time"]
    window = (time >= begin) & (time <= done)
    if window.sum() < 2:
        raise FigureError(f"{where}: fewer than two points in conversion {index}")
    excursion = float(abs(vcm[window] - supply / 2).max())
    step = sampled - at(waves, vcm, begin, where)
    opening = at(waves, wave(waves, "vx", where) - wave(waves, "vxr", where), stop - BEFORE_OPENING, where)

    # RESIDUE AT THE BIT-1 TRIAL
    bit_one, gain = residues(waves, times, index, code, where)
    residue = bit_one / gain
    trial = (code >> 2 << 2) + 2
    ideal = times[f"in{index}"] * 2 ** BITS - trial
    share = gain / lsb
    tracking = track_error(waves, stop, BITS, share, where) / lsb

    suffix = f"c{index}"
    return [
        (f"code_{suffix}", found),
        (f"wrong_decisions_{suffix}", wrong),
        (f"vcm_sampled_{suffix}_v", sampled),
        (f"vcm_shift_{suffix}_mv", (sampled - supply / 2) * 1e3),
        (f"vcm_excursion_{suffix}_v", excursion),
        (f"vcm_step_{suffix}_mv", step * 1e3),
        (f"vx_vxr_sampling_{suffix}_mv", opening * 1e3),
        (f"residue_bit1_{suffix}_lsb", residue),
        (f"residue_error_bit1_{suffix}_lsb", residue - ideal),
        (f"track_error_{suffix}_lsb", tracking),
        (f"share_{suffix}", share),
    ]


def figures(folder):
    times = times_of(folder)
    where = str(folder / "core.txt")
    waves = read_waves(folder / "core.txt")
    for net in ("vx", "vxr", "vcm", "vin", "outp", "outn", *cdac.units(BITS)):
        wave(waves, net, where)
    if waves["time"][-1] < times["finish"] * (1 - 1e-6):
        raise FigureError(f"{where}: the run ends at {waves['time'][-1] * 1e9:.1f} ns, "
                          f"before {times['finish'] * 1e9:.1f} ns")
    found = []
    for index in range(1, int(times["conversions"]) + 1):
        found += conversion(waves, times, index, where)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pilar.core_figures",
                                     description="Codes, VCM and residues of the core bench from its waveforms.")
    parser.add_argument("--dir", default=None, help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        found = figures(run_folder(args.dir, FigureError))
    except FigureError as error:
        print(f"core_figures: {error}", file=sys.stderr)
        return 2
    emit("core_figures", [], found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
