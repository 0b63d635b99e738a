"""Operating points of the hand-sized comparator and of the smallest switch, looked up in the tables."""
import itertools

from .lookup import Bias
from .spec import MosSize, SpecError

SWITCH_VDS = 0.05


def comparator_bias(role, vdd):
    """Bias of a comparator device, as magnitudes for PMOS.

    The input pair is taken at the start of evaluation (gate at VDD / 2, drain at VDD / 2,
    source at VSS), the tail and reset devices as switches at full gate drive, and the latch,
    buffer and NAND devices at the trip point of their inverters.
    """
    if role == "input":
        return Bias(vdd / 2, vdd / 2, 0.0)
    if role in ("tail", "reset"):
        return Bias(vdd, SWITCH_VDS, 0.0)
    if role in ("latch_n", "latch_p", "buffer_n", "buffer_p", "nand_n", "nand_p"):
        return Bias(vdd / 2, vdd / 2, 0.0)
    raise ValueError(f"no operating point for comparator role {role!r}")


# SMALLEST SWITCH
# Both halves of a 0.15 um transmission gate with its source at VCM = VDD / 2, at the slow
# corner, the lowest temperature and the lowest supply, where its resistance is largest.
SWITCH_CORNER = "mos_ss"
SWITCHES = {
    "switch_n": MosSize("nmos", 0.15, 1, 0.13),
    "switch_p": MosSize("pmos", 0.15, 1, 0.13),
}


def switch_bias(size, vdd):
    """NMOS gate at VDD and bulk at VSS, PMOS gate at VSS and bulk at VDD, source at VDD / 2."""
    source = vdd / 2
    if size.type == "nmos":
        return Bias(vdd - source, SWITCH_VDS, source)
    return Bias(source, SWITCH_VDS, vdd - source)


def look_up(spec, tables):
    """Looks every comparator device up at every corner, temperature and supply, then the switch."""
    supplies = (spec.vdd_min, spec.vdd_nominal, spec.vdd_max)
    for corner, temperature, vdd in itertools.product(spec.corners, spec.temperatures, supplies):
        for role, size in spec.comparator.items():
            tables.at(size, corner, temperature, comparator_bias(role, vdd), label=f"comparator.{role}")

    if SWITCH_CORNER not in spec.corners:
        raise SpecError(f"{spec.path}: the switch is looked up at {SWITCH_CORNER}, which is not a corner of it")
    for label, size in SWITCHES.items():
        tables.at(size, SWITCH_CORNER, min(spec.temperatures), switch_bias(size, spec.vdd_min), label=label)
    return tables.log
