"""Share of each device group in the comparator's offset, from offset_ramp.sp.

For every group and seed, the netlist is copied with mm_ok=0 on every device outside the group,
so that only the group's mismatch is drawn, and offset_ramp.sp reads the offset of that sample.
Run from the project's root after `make`:

    .venv/bin/python studies/offset_shares.py --out build/studies/offset_shares
"""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilar import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/comparator.spice"
DECK = ROOT / "studies/offset_ramp.sp"

# instance names of the schematic by group
GROUPS = {
    "input": r"xminp\d+|xminn\d+",
    "latch_n": r"xmlatch_n[pn]",
    "latch_p": r"xmlatch_p[pn]",
    "rest": r"xmtail|xmreset_\w+|xmbuf\w+|xmnand\w+",
}

# offset_ramp.sp: the input ramps over vcm +- SPAN in CYCLES clock cycles
SPAN_MV = 10.0
CYCLES = 100


class StudyError(RuntimeError):
    pass


def only_group(netlist, pattern):
    """The netlist with mm_ok=0 on every device instance whose name does not match pattern."""
    lines = netlist.splitlines()
    instance = None
    for index, line in enumerate(lines):
        if line.startswith("x"):
            instance = line.strip()
        elif line.startswith("+ w=") and instance is not None:
            if not re.fullmatch(pattern, instance):
                lines[index] = line.rstrip() + " mm_ok=0"
            instance = None
    return "\n".join(lines) + "\n"


def ungrouped(netlist):
    """Device instances of the netlist that no group names."""
    instances = [line.strip() for line in netlist.splitlines() if line.startswith("x")]
    return [name for name in instances if not any(re.fullmatch(pattern, name) for pattern in GROUPS.values())]


def offset_mv(output):
    """Offset from the ramp: the midpoint of the first cycle whose decision is positive."""
    decisions = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\d+)\s+(\S+)\s*", line)
        if match:
            try:
                value = float(match[2])
            except ValueError as error:
                raise StudyError(f"unparsed decision line: {line.strip()}") from error
            if not math.isfinite(value):
                raise StudyError(f"unparsed decision line: {line.strip()}")
            decisions[int(match[1])] = value
    if sorted(decisions) != list(range(1, CYCLES + 1)):
        raise StudyError(f"expected decisions of cycles 1 to {CYCLES}, found {len(decisions)}")
    positive = [cycle for cycle in sorted(decisions) if decisions[cycle] > 0]
    if not positive:
        raise StudyError(f"no positive decision: offset above +{SPAN_MV} mV")
    if positive[0] == 1:
        raise StudyError(f"first cycle already positive: offset below -{SPAN_MV} mV")
    if positive != list(range(positive[0], CYCLES + 1)):
        raise StudyError(f"erratic ramp: decisions turn negative again after cycle {positive[0]}")
    return -SPAN_MV + 2 * SPAN_MV * (positive[0] - 0.5) / CYCLES


def run_one(folder, netlist_text, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparator.spice").write_text(netlist_text)
    deck = DECK.read_text().replace("../build/netlist/comparator.spice", "comparator.spice")
    deck, count = re.subn(r"^\.option seed=\d+$", f".option seed={seed}", deck, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{DECK}: no single .option seed line")
    try:
        output = ngspice.run(deck, folder, "run")
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None
    return offset_mv(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), choices=list(GROUPS))
    args = parser.parse_args(argv)

    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST}: no netlist (make build/netlist/comparator.spice)")
    netlist = NETLIST.read_text()
    missing = ungrouped(netlist)
    if missing:
        raise StudyError(f"instances in no group: {', '.join(missing)}")
    jobs = [(group, seed) for group in args.groups for seed in range(1, args.seeds + 1)]
    with ThreadPoolExecutor(args.workers) as pool:
        offsets = pool.map(lambda job: run_one(args.out / f"{job[0]}_{job[1]}", only_group(netlist, GROUPS[job[0]]), job[1]), jobs)
        results = dict(zip(jobs, offsets))

    for group in args.groups:
        values = [results[(group, seed)] for seed in range(1, args.seeds + 1)]
        print(f"{group:8s} sigma {statistics.stdev(values):.2f} mV, mean {statistics.fmean(values):+.2f} mV, "
              f"{args.seeds} seeds: {' '.join(f'{value:+.1f}' for value in values)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        sys.exit(1)
