"""Comparator sizing: input type, input pair for offset, latch and the rest for decision time."""
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import comparator as circuit
from .. import ngspice
from ..lookup import whole
from ..spec import COMPARATOR_ROLES
from .devices import Bias
from .worst import SizingError, pick, requirement

LOGIC_ROLES = ("buffer_n", "buffer_p", "nand_n", "nand_p")
LATCH_GAIN_VOS = 0.02    # V on one latch gate
GAIN_SPAN = 0.01         # of VDD, either side of zero
BISECTION_STEPS = 10


# BIAS POINTS
# Magnitudes, as the tables hold PMOS values.
def pair_bias(vdd, common_mode):
    """The pair at the start of evaluation: gate at the common mode, drain at VDD / 2, source at VSS."""
    return Bias(common_mode, vdd / 2, 0.0)


def trip_bias(vdd):
    return Bias(vdd / 2, vdd / 2, 0.0)


def on_bias(vdd, vds=None):
    return Bias(vdd, vdd / 2 if vds is None else vds, 0.0)


# INPUT TYPE
def input_type(spec, devices, shift):
    """The device that carries more current at the common mode farthest from its own rail.

    An NMOS gate sees VCM - shift, a PMOS source-gate voltage VDD - VCM - shift; the two are
    equal, so a one-finger device of each is compared at that drive over every point."""
    role = spec.comparator["input"]
    length = min(role.lengths_um, key=lambda value: abs(value - 1.0))
    currents = {}
    for kind in ("nmos", "pmos"):
        size = role.size(1, length, kind)
        value, point = pick(((devices.at(size, point, pair_bias(point.vdd, point.vdd / 2 - shift),
                                          f"comparator.input_{kind}")["id"], point) for point in devices.points),
                            "smallest")
        currents[kind] = {"id": value, "finger_um": size.finger_um, "length_um": size.length_um, **point.as_dict()}
    chosen = max(currents, key=lambda kind: currents[kind]["id"])
    return chosen, currents


# OFFSET MODEL
# The equations below take floats or NumPy arrays over points, so that the search and the
# final, logged evaluation share them.
def sigma_terms(values, slope, size, coefficients):
    """Input-referred offset sigma of one instance in V from its values and d ln ID / dL,
    with every mismatch term of the kit."""
    gm_id = values["gm"] / values["id"]
    width = size.finger_um * size.fingers
    area = width * size.length_um
    terms = {
        "threshold": 1e-3 * coefficients["a_vt_mv_um"] / math.sqrt(area) + 0 * gm_id,
        "mobility": 1e-2 * coefficients["a_beta_pct_um"] / math.sqrt(area) / gm_id,
        "length": np.abs(slope) * 1e-3 * coefficients["sigma_l_nm"] / gm_id,
        "width": 1e-3 * coefficients["sigma_w_nm"] / width / gm_id,
    }
    return np.sqrt(sum(value ** 2 for value in terms.values())), terms, gm_id


def combine_offset(pair_sigma, instances, latch_sigmas, gains):
    """The comparator's sigma: the pair's instances average, the two sides add, and each latch
    group is referred to the input by its measured gain."""
    parts = {"input": np.sqrt(2 / instances) * pair_sigma}
    for role, own in latch_sigmas.items():
        parts[role] = 0 * own if gains is None else np.sqrt(2) * own / gains[role]
    return np.sqrt(sum(value ** 2 for value in parts.values())), parts


def instance_sigma(devices, size, point, bias, coefficients, label):
    values = devices.at(size, point, bias, label)
    slope = devices.length_slope(size, point, bias, label)
    sigma, terms, gm_id = sigma_terms(values, slope, size, coefficients)
    return float(sigma), {name: float(value) for name, value in terms.items()}, float(gm_id)


def offset_sigma(devices, sizes, point, mismatch, gains):
    """Input-referred offset sigma of the comparator in V at one point, with its parts."""
    vdd = point.vdd
    pair = sizes["input"]
    per_instance, terms, gm_id = instance_sigma(devices, pair, point, pair_bias(vdd, vdd / 2),
                                                mismatch[pair.type], "comparator.input")
    latch = {role: instance_sigma(devices, sizes[role], point, trip_bias(vdd), mismatch[sizes[role].type],
                                  f"comparator.{role}")[0] for role in ("latch_n", "latch_p")}
    total, parts = combine_offset(per_instance, pair.instances, latch, None if gains is None else gains[point])
    return float(total), {"parts": {name: float(value) for name, value in parts.items()},
                          "input_terms": terms, "input_gm_id": gm_id}


# DECISION TIME MODEL
def decision_from(vdd, side, tail, latch_n, latch_p, reset, logic, drive, wiring, load_ff):
    """Clock edge to output at half an LSB of overdrive, in seconds, with its parts. side holds the
    values of one side of the pair, the others those of one device of each role."""
    femto = 1e-15
    current = np.minimum(side["id"], tail["id"] / 2)

    # integration: dip falls by the latch NMOS threshold, the latch nodes by the PMOS threshold
    c_dip = side["cgd"] + latch_n["cgs"] + wiring["dip"] * femto
    cross = latch_n["cgd"] + latch_p["cgd"]
    c_sa = (cross + reset["cgd"] + latch_n["cgg"] + latch_p["cgg"] + logic["buffer_n"]["cgg"]
            + logic["buffer_p"]["cgg"] + 2 * cross + wiring["sa"] * femto)
    integration = (c_dip * latch_n["vth"] + c_sa * latch_p["vth"]) / current

    # regeneration from the imbalance that the integration leaves
    overdrive = vdd / 2 ** 9
    imbalance = np.minimum(side["gm"] / side["id"] * overdrive * latch_p["vth"], vdd / 4)
    tau = c_sa / (latch_n["gm"] + latch_p["gm"])
    regeneration = tau * np.log(vdd / 2 / imbalance)

    # two inverters and the NAND gate, each the slower of its two edges
    stages = (
        (logic["buffer_n"]["cgg"] + logic["buffer_p"]["cgg"] + wiring["buffer"] * femto,
         np.minimum(drive["buffer_n"], drive["buffer_p"])),
        (logic["nand_n"]["cgg"] + logic["nand_p"]["cgg"] + wiring["buffer"] * femto,
         np.minimum(drive["buffer_n"], drive["buffer_p"])),
        (logic["nand_n"]["cgg"] + logic["nand_p"]["cgg"] + (wiring["output"] + load_ff) * femto,
         np.minimum(drive["nand_n"] / 2, drive["nand_p"])),
    )
    gates = sum(capacitance * vdd / 2 / current_on for capacitance, current_on in stages)
    total = integration + regeneration + gates
    return total, {"integration": integration, "regeneration": regeneration, "gates": gates,
                   "c_dip": c_dip, "c_sa": c_sa, "current": current, "tau": tau}


def reset_from(vdd, latch_n, latch_p, reset, wiring):
    """The reset PMOS recharges a latch node through VDD at its mid-swing current."""
    capacitance = 3 * (latch_n["cgd"] + latch_p["cgd"]) + latch_n["cgg"] + latch_p["cgg"] + wiring["sa"] * 1e-15
    return capacitance * vdd / reset["id"]


def side_values(values, instances):
    return {name: value * instances for name, value in values.items()}


def decision_time(devices, sizes, point, common_mode, wiring, load_ff):
    vdd = point.vdd
    at = devices.at
    pair = sizes["input"]
    side = side_values(at(pair, point, pair_bias(vdd, common_mode), "comparator.input"), pair.instances)
    tail = at(sizes["tail"], point, on_bias(vdd), "comparator.tail")
    latch_n = at(sizes["latch_n"], point, trip_bias(vdd), "comparator.latch_n")
    latch_p = at(sizes["latch_p"], point, trip_bias(vdd), "comparator.latch_p")
    reset = at(sizes["reset"], point, on_bias(vdd), "comparator.reset")
    logic = {role: at(sizes[role], point, trip_bias(vdd), f"comparator.{role}") for role in LOGIC_ROLES}
    drive = {role: at(sizes[role], point, on_bias(vdd), f"comparator.{role}")["id"] for role in LOGIC_ROLES}
    total, parts = decision_from(vdd, side, tail, latch_n, latch_p, reset, logic, drive, wiring, load_ff)
    return float(total), {name: float(value) for name, value in parts.items()}


def reset_time(devices, sizes, point, wiring):
    vdd = point.vdd
    latch_n = devices.at(sizes["latch_n"], point, trip_bias(vdd), "comparator.latch_n")
    latch_p = devices.at(sizes["latch_p"], point, trip_bias(vdd), "comparator.latch_p")
    reset = devices.at(sizes["reset"], point, on_bias(vdd), "comparator.reset")
    return reset_from(vdd, latch_n, latch_p, reset, wiring)


def tail_ratio(devices, sizes, point, headroom):
    """Tail current within the headroom over twice the pair's current at VCM. Above VCM the tail
    limits the current, which the decision time allows for."""
    vdd = point.vdd
    pair = sizes["input"]
    side = devices.at(pair, point, pair_bias(vdd, vdd / 2), "comparator.input")["id"] * pair.instances
    tail = devices.at(sizes["tail"], point, on_bias(vdd, headroom), "comparator.tail")["id"]
    return tail / (2 * side)


# REQUIREMENTS
def requirements(spec, devices, sizes, mismatch, gains, shift):
    settings = spec.sizing["comparator"]
    wiring = spec.sizing["comparator.wiring_ff"]
    points = devices.points
    offsets, decisions, middles, resets, tails = [], [], [], [], []
    for point in points:
        sigma, _ = offset_sigma(devices, sizes, point, mismatch, gains)
        offsets.append((1e3 * sigma, point))
        for step in (-shift, 0.0, shift):
            seconds, _ = decision_time(devices, sizes, point, point.vdd / 2 + step, wiring, settings["load_ff"])
            where = {**point.as_dict(), "common_mode_step": step}
            decisions.append((1e9 * seconds, where))
            if step == 0.0:
                middles.append((1e9 * seconds, where))
        resets.append((1e9 * float(reset_time(devices, sizes, point, wiring)), point))
        tails.append((float(tail_ratio(devices, sizes, point, settings["tail_headroom_v"])), point))
    return [
        requirement("comparator.offset_sigma", "offset sigma", "mV", "largest", settings["offset_sigma_mv"], offsets),
        requirement("comparator.decision", "decision time", "ns", "largest", settings["decision_ns"], decisions),
        requirement("comparator.decision_mid", "decision time at VCM", "ns", "largest",
                    settings["decision_mid_ns"], middles),
        requirement("comparator.reset", "reset time", "ns", "largest", settings["reset_ns"], resets),
        requirement("comparator.tail", "tail current over pair current", "", "smallest", 1.0, tails),
    ]


# LATCH GAIN
WIRED_NODES = {"dip": "dip", "din": "dip", "sa_n": "sa", "sa_p": "sa", "sa_n_b": "buffer", "sa_p_b": "buffer",
               "sa_n_bb": "buffer", "sa_p_bb": "buffer", "OUTP": "output", "OUTN": "output"}


def gain_deck(sizes, point, wiring, vos=LATCH_GAIN_VOS, steps=BISECTION_STEPS):
    """Two copies of the comparator with the expected wiring, one with a source on a latch NMOS gate
    and one on a latch PMOS gate, bisecting their input offsets together at one point. The wiring
    lengthens the integration and so lowers the latch's share. The copies are symmetric, so their
    offset without the source is taken as zero."""
    copies = {"n": "mlatch_np", "p": "mlatch_pp"}
    vdd = point.vdd
    lines = [f"* latch gain at {point.corner}, {point.temperature:g} C, {vdd:g} V",
             f".lib cornerMOSlv.lib {point.corner}", f".temp {point.temperature:g}",
             f"vdd vdd 0 {vdd:g}", f"vclk clk 0 pulse(0 {vdd:g} 1n 100p 100p 1 2)"]
    shared = {"VDD": "vdd", "VSS": "0", "CLK": "clk"}
    for copy, moved in copies.items():
        def net(name):
            return shared.get(name, f"{copy}_{name.lower()}")
        for device in circuit.devices(sizes):
            gate = net(device.g)
            if device.name == moved:
                lines.append(f"vos_{copy} {copy}_shifted {gate} {vos:g}")
                gate = f"{copy}_shifted"
            size = device.size
            lines.append(f"x{copy}_{device.name} {net(device.d)} {gate} {net(device.s)} {net(device.b)} {size.model} "
                         f"w={size.finger_um * size.fingers:g}u l={size.length_um:g}u ng={size.fingers}")
        lines += [f"cw_{copy}_{node.lower()} {net(node)} 0 {wiring[kind]:g}f" for node, kind in WIRED_NODES.items()]
        lines += [f"vinp_{copy} {copy}_inp 0 {vdd / 2:.9g}", f"vinn_{copy} {copy}_inn 0 {vdd / 2:.9g}",
                  f"c{copy}p {copy}_outp 0 5f", f"c{copy}n {copy}_outn 0 5f"]
    lines.append(".ic " + " ".join(f"v({copy}_outp)=0 v({copy}_outn)={vdd:g}" for copy in copies))

    # The inputs are moved with alter, which needs no reset: every tran starts again from the
    # operating point with the .ic, and a reset would cost a quarter of each trial.
    span = GAIN_SPAN * vdd

    def trial(indent, values):
        out = []
        for copy, value in zip(copies, values):
            out += [f"let inp_{copy} = {vdd / 2:.9g} + {value}/2", f"let inn_{copy} = {vdd / 2:.9g} - {value}/2",
                    f"alter vinp_{copy} dc = $&inp_{copy}", f"alter vinn_{copy} dc = $&inn_{copy}"]
        out += ["tran 20p 6n", "let last = length(time) - 1"]
        return [indent + line for line in out]

    # Vectors made after a tran belong to its plot, which destroy removes, so every result is
    # made in const first and assigned there by name.
    lines += [".control", "set num_threads=1", "set numdgt=10"]
    for copy in copies:
        lines += [f"let low_{copy} = {-span:.9g}", f"let high_{copy} = {span:.9g}", f"let offset_{copy} = 0"]

    # BISECTION
    # No trial is run at the span's ends. A copy that does not flip within the span leaves one end
    # of its interval where it started, which read_gain_run() refuses.
    lines.append(f"repeat {steps}")
    lines += [f"  let middle_{copy} = (low_{copy} + high_{copy})/2" for copy in copies]
    lines += trial("  ", [f"middle_{copy}" for copy in copies])
    for copy in copies:
        lines += [f"  if v({copy}_outp)[last] gt v({copy}_outn)[last]", f"    let const.high_{copy} = middle_{copy}",
                  "  else", f"    let const.low_{copy} = middle_{copy}", "  end"]
    lines += ["  destroy all", "end"]
    for copy in copies:
        lines += [f"let const.offset_{copy} = (low_{copy} + high_{copy})/2",
                  f"print const.low_{copy} const.high_{copy} const.offset_{copy}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_gain_run(output, span, steps=BISECTION_STEPS):
    """The input offset of each copy, from a run of gain_deck() over plus and minus span volts."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(?:const\.)?(low|high|offset)_(n|p)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[(match[1], match[2])] = float(match[3])
            except ValueError:
                raise SizingError(f"latch gain run: unparsed line {line.strip()!r}") from None
    found = {}
    half_step = span / 2 ** steps
    for copy in ("n", "p"):
        for name in ("low", "high", "offset"):
            value = values.get((name, copy))
            if value is None or not math.isfinite(value):
                raise SizingError(f"latch gain run: no {name} of the {copy} copy")
        if not (values[("low", copy)] > -span + half_step and values[("high", copy)] < span - half_step):
            raise SizingError(f"latch gain run: the {copy} copy does not flip within the span")
        found[copy] = values[("offset", copy)]
    return found


def point_folder(point):
    return f"{point.corner}_{point.temperature:g}C_{point.vdd:g}V"


def latch_gains(sizes, points, wiring, folder, workers=None, vos=LATCH_GAIN_VOS):
    """Gain from each latch group's gate to the input at every point, one ngspice run a point."""
    def run(point):
        deck = gain_deck(sizes, point, wiring, vos)
        output = ngspice.run(deck, Path(folder) / point_folder(point), "latch_gain")
        try:
            return read_gain_run(output, GAIN_SPAN * point.vdd)
        except SizingError as error:
            raise SizingError(f"{Path(folder) / point_folder(point)}: {error}") from None

    gains, offsets = {}, {}
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        for point, values in zip(points, pool.map(run, points)):
            gains[point] = {}
            for role, copy in (("latch_n", "n"), ("latch_p", "p")):
                if not abs(values[copy]) > 0:
                    raise SizingError(f"latch gain run: {vos:g} V on the {role} gate did not move the offset "
                                      f"at {point.corner}, {point.temperature:g} C, {point.vdd:g} V")
                gains[point][role] = vos / abs(values[copy])
            offsets[point] = values
    return gains, offsets


# SEARCH
def sizes_of(spec, chosen, input_type_name):
    """MosSize of every role from finger counts and the pair's length."""
    roles = spec.comparator
    sizes = {}
    for role in COMPARATOR_ROLES:
        sizes[role] = roles[role].size(chosen.get(role, roles[role].min_fingers), chosen.get(f"{role}_length"),
                                       input_type_name if role == "input" else None)
    sizes["_headroom"] = spec.sizing["comparator"]["tail_headroom_v"]
    return sizes


def gate_area(sizes):
    return sum(device.size.width_um * device.size.length_um for device in circuit.devices(sizes))


class Arrays:
    """Values of one finger of a role over every point, at a bias that depends on the point."""

    def __init__(self, devices):
        self.devices = devices
        self.cache = {}

    def values(self, size, bias_of):
        key = (size.type, size.finger_um, size.length_um, bias_of)
        if key not in self.cache:
            one = [self.devices.per_finger(size, point, bias_of(point)) for point in self.devices.points]
            self.cache[key] = {name: np.array([row[name] for row in one]) for name in one[0]}
        return self.cache[key]

    def shunt(self, size, bias_of):
        """The model's drain-source shunt and VDS over the points."""
        key = ("shunt", size.type, bias_of)
        if key not in self.cache:
            self.cache[key] = (np.array([self.devices.shunt(size, point) for point in self.devices.points]),
                               np.array([bias_of(point).vds for point in self.devices.points]))
        return self.cache[key]

    def slope(self, size, bias_of):
        key = ("slope", size.type, size.finger_um, size.length_um, bias_of)
        if key not in self.cache:
            self.cache[key] = np.array([self.devices.length_slope(size, point, bias_of(point))
                                        for point in self.devices.points])
        return self.cache[key]

    def scaled(self, size, bias_of, count=None):
        return whole(self.values(size, bias_of), size.fingers if count is None else count, *self.shunt(size, bias_of))


def at_vcm(point):
    return pair_bias(point.vdd, point.vdd / 2)


def at_trip(point):
    return trip_bias(point.vdd)


def at_on(point):
    return on_bias(point.vdd)


@dataclass
class Candidate:
    """A comparator that meets the decision, reset and tail requirements, with its offset parts over
    the points: the pair's share and each latch group's own sigma before its gain."""
    chosen: dict
    area_um2: float
    pair_mv: np.ndarray     # one instance of the pair
    instances: int
    latch_mv: dict

    @property
    def key(self):
        return tuple(sorted(self.chosen.items()))

    def offset_mv(self, gains):
        """Offset sigma over the points with gains {role: array}; None leaves the latch out."""
        total, _ = combine_offset(self.pair_mv, self.instances, self.latch_mv, gains)
        return total


def candidates(spec, devices, mismatch, shift, kind):
    """Every comparator of the finger and length options that meets the decision, reset and tail
    requirements, least gate area first. The equations are those of requirements(), taken over
    arrays of points."""
    roles = spec.comparator
    settings = spec.sizing["comparator"]
    wiring = spec.sizing["comparator.wiring_ff"]
    load = settings["load_ff"]
    arrays = Arrays(devices)
    points = devices.points
    vdd = np.array([point.vdd for point in points])
    steps = (-shift, 0.0, shift)
    biases = {step: (lambda point, step=step: pair_bias(point.vdd, point.vdd / 2 + step)) for step in steps}

    def headroom(point):
        return on_bias(point.vdd, settings["tail_headroom_v"])

    def options(role):
        return [(fingers, length) for length in roles[role].lengths_um for fingers in roles[role].finger_counts]

    logic_sizes = {role: roles[role].size(roles[role].min_fingers) for role in LOGIC_ROLES}
    logic = {role: arrays.scaled(size, at_trip) for role, size in logic_sizes.items()}
    drive = {role: arrays.scaled(size, at_on)["id"] for role, size in logic_sizes.items()}

    def latch_state(role, option):
        size = roles[role].size(option[0], option[1])
        values = arrays.scaled(size, at_trip)
        sigma, _, _ = sigma_terms(values, arrays.slope(size, at_trip), size, mismatch[size.type])
        return values, sigma

    latch_options = {role: {option: latch_state(role, option) for option in options(role)}
                     for role in ("latch_n", "latch_p")}

    found, rejected = [], []
    for latch_n in options("latch_n"):
        for latch_p in options("latch_p"):
            values_n, sigma_n = latch_options["latch_n"][latch_n]
            values_p, sigma_p = latch_options["latch_p"][latch_p]

            # reset: the fewest fingers that recharge the latch nodes in time
            reset = None
            for count in roles["reset"].finger_counts:
                reset_values = arrays.scaled(roles["reset"].size(count), at_on)
                if np.all(1e9 * reset_from(vdd, values_n, values_p, reset_values, wiring) <= settings["reset_ns"]):
                    reset = count
                    break
            if reset is None:
                rejected.append(({"latch_n": latch_n[0], "latch_n_length": latch_n[1], "latch_p": latch_p[0],
                                  "latch_p_length": latch_p[1]},
                                 f"no reset device of at most {roles['reset'].max_fingers} fingers recharges the "
                                 f"latch nodes within {settings['reset_ns']:g} ns"))
                continue

            for fingers, length in options("input"):
                chosen = {"input": fingers, "input_length": length, "latch_n": latch_n[0],
                          "latch_n_length": latch_n[1], "latch_p": latch_p[0], "latch_p_length": latch_p[1],
                          "reset": reset}
                pair = roles["input"].size(fingers, length, kind)
                pair_values = arrays.scaled(pair, at_vcm)

                # tail: the fewest fingers that keep its drop within the headroom at VCM
                side_id = pair_values["id"] * pair.instances
                tail = None
                for count in roles["tail"].finger_counts:
                    if np.all(arrays.scaled(roles["tail"].size(count), headroom)["id"] / (2 * side_id) >= 1.0):
                        tail = count
                        break
                if tail is None:
                    rejected.append((chosen, f"no tail of at most {roles['tail'].max_fingers} fingers keeps its drop "
                                             f"within {settings['tail_headroom_v']:g} V"))
                    continue
                chosen["tail"] = tail
                tail_values = arrays.scaled(roles["tail"].size(tail), at_on)

                slow = None
                for step in steps:
                    side = side_values(arrays.scaled(pair, biases[step]), pair.instances)
                    seconds, _ = decision_from(vdd, side, tail_values, values_n, values_p, reset_values, logic,
                                               drive, wiring, load)
                    limit = min(settings["decision_mid_ns"] if step == 0.0 else settings["decision_ns"],
                                settings["decision_ns"])
                    if np.max(1e9 * seconds) > limit:
                        slow = (float(np.max(1e9 * seconds)), limit, step)
                        break
                if slow is not None:
                    rejected.append((chosen, f"decision time {slow[0]:.3g} ns over {slow[1]:g} ns at a common-mode "
                                             f"step of {slow[2]:+.3g} V"))
                    continue

                pair_sigma, _, _ = sigma_terms(pair_values, arrays.slope(pair, at_vcm), pair, mismatch[kind])
                found.append(Candidate(chosen, gate_area(sizes_of(spec, chosen, kind)),
                                       1e3 * pair_sigma, pair.instances,
                                       {"latch_n": 1e3 * sigma_n, "latch_p": 1e3 * sigma_p}))
    return sorted(found, key=lambda candidate: (candidate.area_um2, candidate.key)), rejected
