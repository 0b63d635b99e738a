"""Bottom-plate switches of every bit, the bootstrapped top-plate switch and its bootstrap."""
import math
from pathlib import Path

from .capacitor import capacitance
from .devices import Bias, conductance
from .worst import SizingError, requirement

SWITCH_VDS = 0.05
LEAST = {
    "boot_gate_n": "least size: pulls the gate to VSS through the cascode",
    "boot_cascode_n": "least size: in series with boot_gate_n on the gate's pull-down",
    "boot_lift_p": "least size: moves only the gate of boot_gate_p",
    "boot_lift_n": "least size: moves only the gate of boot_gate_p",
    "boot_sample_p": "least size: the inverter from PHI_B to sample drives four gates",
    "boot_sample_n": "least size: the inverter from PHI_B to sample drives four gates",
    "boot_hold_p": "least size: the inverter from sample to hold drives two gates",
    "boot_hold_n": "least size: the inverter from sample to hold drives two gates",
}
OPEN_DRIVE = 0.1
BOTTOM_ROLES = ("vin_n", "vin_p", "ref_p", "ref_n")
VIN_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)


def bit_units(bits):
    """Units of each bottom plate, MSB first, with the terminating unit last."""
    return [(f"b{bit}", 2 ** bit) for bit in range(bits - 1, -1, -1)] + [("term", 1)]


def settling_constants(spec):
    """Time constants that settle the sampled and the switched steps within their budgets."""
    timing = spec.sizing["timing"]
    steps = 2 ** spec.bits / timing["settle_lsb"]
    sampling = timing["sampling_phases"] * timing["phase_period_ns"] * 1e-9 / math.log(steps)
    # the MSB step is half of VREF
    driving = timing["settle_ns"] * 1e-9 / math.log(steps / 2)
    return sampling, driving


# SWITCH POINTS
def gate_conductance(devices, sizes, point, fraction):
    """The VIN transmission gate at VIN = fraction x VDD, with the plate SWITCH_VDS above and below
    VIN, whichever conducts less. The source of each device is its lower terminal for the NMOS and
    its upper one for the PMOS. A device with less than OPEN_DRIVE of gate drive is taken as open,
    which can only understate the conductance."""
    vdd = point.vdd
    vin = fraction * vdd
    directions = []
    for plate in (vin + SWITCH_VDS, vin - SWITCH_VDS):
        if not 0 <= plate <= vdd:
            continue
        low, high = min(vin, plate), max(vin, plate)
        total = 0.0
        if vdd - low > OPEN_DRIVE:
            total += conductance(devices, sizes["vin_n"], point, Bias(vdd - low, SWITCH_VDS, low), "switch.vin_n")
        if high > OPEN_DRIVE:
            total += conductance(devices, sizes["vin_p"], point, Bias(high, SWITCH_VDS, vdd - high), "switch.vin_p")
        directions.append(total)
    return min(directions)


def driver_conductance(devices, size, point, label):
    return conductance(devices, size, point, Bias(point.vdd, SWITCH_VDS, 0.0), label)


def top_conductance(devices, size, point, source, gate_drive):
    return conductance(devices, size, point, Bias(gate_drive * point.vdd, SWITCH_VDS, source), "switch.top")


def top_leakage(devices, size, point):
    """The open switch with VX near 0 V and VCM on its drain, after the MSB trial of a full-scale input."""
    return devices.at(size, point, Bias(0.0, point.vdd / 2, 0.0), "switch.top_off")["id"]


# BOTTOM-PLATE SWITCHES
def bottom(spec, devices, unit_f, tau_bottom, tau_driver):
    """Fingers of every plate's devices, the fewest that meet each time constant at every point.
    The NMOS and PMOS of the VIN gate grow together."""
    roles = spec.switches
    points = devices.points

    def fewest(counts, tau_of, limit, what):
        for fingers in counts:
            if all(tau_of(fingers, point) <= limit for point in points):
                return fingers
        raise SizingError(f"{what}: no size within the finger limit meets {limit * 1e9:.3g} ns")

    plates = []
    for name, units in bit_units(spec.bits):
        load = units * unit_f
        gate = range(max(roles["vin_n"].min_fingers, roles["vin_p"].min_fingers),
                     min(roles["vin_n"].max_fingers, roles["vin_p"].max_fingers) + 1)

        def gate_tau(fingers, point):
            sizes = {"vin_n": roles["vin_n"].size(fingers), "vin_p": roles["vin_p"].size(fingers)}
            return max(load / gate_conductance(devices, sizes, point, fraction) for fraction in VIN_FRACTIONS)

        chosen = {"vin": fewest(gate, gate_tau, tau_bottom, f"plate {name} VIN gate")}
        for role in ("ref_p", "ref_n"):
            chosen[role] = fewest(roles[role].finger_counts, lambda fingers, point, role=role: load / driver_conductance(
                devices, roles[role].size(fingers), point, f"switch.{role}"), tau_driver, f"plate {name} {role}")
        plates.append({"plate": name, "units": units, "vin_n": chosen["vin"], "vin_p": chosen["vin"],
                       "ref_p": chosen["ref_p"], "ref_n": chosen["ref_n"]})
    return plates


def bottom_requirements(spec, devices, cells, unit_f, tau_bottom, tau_driver):
    roles = spec.switches
    sampling, driving = [], []
    for cell in cells:
        load = cell["units"] * unit_f
        sizes = {role: roles[role].size(cell[role]) for role in ("vin_n", "vin_p", "ref_p", "ref_n")}
        for point in devices.points:
            for fraction in VIN_FRACTIONS:
                tau = load / gate_conductance(devices, sizes, point, fraction)
                sampling.append((1e9 * tau, {**point.as_dict(), "plate": cell["plate"], "vin_fraction": fraction}))
            for role in ("ref_p", "ref_n"):
                tau = load / driver_conductance(devices, sizes[role], point, f"switch.{role}")
                driving.append((1e9 * tau, {**point.as_dict(), "plate": cell["plate"], "device": role}))
    return [
        requirement("switch.vin_tau", "VIN gate time constant", "ns", "largest", 1e9 * tau_bottom, sampling),
        requirement("switch.driver_tau", "driver time constant", "ns", "largest", 1e9 * tau_driver, driving),
    ]


# TOP-PLATE SWITCH
def top(spec, devices, array_f, shift, tau_top):
    """The narrowest switch that meets its time constant and the hold drift; failing the drift,
    the narrowest that meets the time constant, which leaks least."""
    role = spec.switches["top"]
    settings = spec.sizing["switches.top"]
    hold = spec.sizing["timing"]["hold_ns"] * 1e-9
    points = devices.points
    candidates = sorted(((finger, count) for finger in role.widths_um
                         for count in range(role.min_fingers, role.max_fingers + 1)),
                        key=lambda option: (option[0] * option[1], option[0]))
    fast = []
    for finger, count in candidates:
        size = role.size(count, finger_um=finger)
        if not all(array_f / top_conductance(devices, size, point, point.vdd / 2 + step, settings["gate_drive"])
                   <= tau_top for point in points for step in (-shift, shift)):
            continue
        fast.append(size)
        if all(top_leakage(devices, size, point) * hold / array_f / (point.vdd / 2 ** spec.bits)
               <= settings["hold_drift_lsb"] for point in points):
            return size
    if not fast:
        raise SizingError(f"no top-plate switch within {role.max_fingers} fingers meets {tau_top * 1e9:.3g} ns")
    return fast[0]


def top_requirements(spec, devices, size, array_f, shift, tau_top):
    settings = spec.sizing["switches.top"]
    hold = spec.sizing["timing"]["hold_ns"] * 1e-9
    taus, drifts = [], []
    for point in devices.points:
        for step in (-shift, shift):
            tau = array_f / top_conductance(devices, size, point, point.vdd / 2 + step, settings["gate_drive"])
            taus.append((1e9 * tau, {**point.as_dict(), "common_mode_step": step}))
        lsb = point.vdd / 2 ** spec.bits
        drifts.append((top_leakage(devices, size, point) * hold / array_f / lsb, point))
    return [
        requirement("switch.top_tau", "top-plate switch time constant", "ns", "largest", 1e9 * tau_top, taus),
        requirement("switch.top_hold_drift", "hold drift at VIN near VREF", "LSB", "largest",
                    settings["hold_drift_lsb"], drifts),
    ]


# BOOTSTRAP
def bootstrap(spec, devices, size, kit, grid, runs):
    """Fewest fingers of the bootstrap devices, then the capacitor that gives the switch its gate drive,
    found by running the on-resistance bench at the switch's worst point. The drive is a division of
    the capacitor against the gate, the devices' junctions and their wells, and the tables hold only
    the gate part."""
    roles = spec.switches
    drive = spec.sizing["switches.top"]["gate_drive"]
    timing = spec.sizing["timing"]
    load, where = max(((devices.at(size, point, Bias(drive * point.vdd, SWITCH_VDS, point.vdd / 2),
                                   "switch.top")["cgg"], point) for point in devices.points), key=lambda item: item[0])
    side = side_for(load * drive / (1 - drive), kit, grid)

    # charge within the hold time, turn the switch on within a tenth of the sampling time
    charge_limit = timing["hold_ns"] * 1e-9 / 9
    turn_on_limit = timing["sampling_phases"] * timing["phase_period_ns"] * 1e-9 / 10 / 9
    chosen = {}
    for names, load_f, limit in ((("boot_charge_p", "boot_charge_n"), lambda: capacitance(side, kit), charge_limit),
                                 (("boot_gate_p", "boot_input_n"), lambda: load, turn_on_limit)):
        count = max(roles[name].min_fingers for name in names)
        while True:
            if count > min(roles[name].max_fingers for name in names):
                raise SizingError(f"no {' and '.join(names)} within their finger limits meet {limit * 1e9:.3g} ns")
            if all(load_f() * sum(1 / driver_conductance(devices, roles[name].size(count), point, f"switch.{name}")
                                  for name in names) <= limit for point in devices.points):
                break
            count += 1
        for name in names:
            chosen[name] = count
    reasons = {name: f"fewest fingers that recharge the capacitor within {1e9 * charge_limit:.3g} ns"
               for name in ("boot_charge_p", "boot_charge_n")}
    reasons |= {name: f"fewest fingers that turn the switch on within {1e9 * turn_on_limit:.3g} ns"
                for name in ("boot_gate_p", "boot_input_n")}
    for name, reason in LEAST.items():
        chosen[name] = roles[name].min_fingers
        reasons[name] = reason
    return side, chosen, {"charge_ns": 1e9 * charge_limit, "turn_on_ns": 1e9 * turn_on_limit,
                          "gate_load_ff": 1e15 * load, **where.as_dict()}, reasons


def side_for(value, kit, grid):
    side = grid
    while capacitance(side, kit) < value:
        side = round(side + grid, 6)
    return side


def bootstrap_capacitor(spec, sizes, side, point, kit, grid, runs, attempts=5):
    """Grows the capacitor until the bench's gate drive reaches its target, with the layout's wiring on
    the gate and boot_top; each attempt takes the parasitic load that the last run implies."""
    from .. import ngspice, switch_check
    from ..netlist import switches as netlists, write

    target = spec.sizing["switches.top"]["gate_drive"]
    wiring = spec.sizing["switches.top_wiring_ff"]
    runs_taken = []
    for attempt in range(1, attempts + 1):
        folder = Path(runs) / f"bootstrap_{attempt}"
        netlist = write(netlists.top_switch(sizes, {"side_um": side}, wiring), folder / "top_switch.spice")
        output = ngspice.run(switch_check.deck("top", "top_switch", netlist, point), folder, "bench")
        measured = switch_check.figures(output, folder / "bench.log")["gate_drive"]
        boot = capacitance(side, kit)
        runs_taken.append({"side_um": side, "c_ff": 1e15 * boot, "gate_drive": measured})
        if measured >= target:
            return side, runs_taken
        parasitic = boot * (1 - measured) / measured
        side = max(round(side + grid, 6), side_for(1.05 * parasitic * target / (1 - target), kit, grid))
    raise SizingError(f"the bootstrap capacitor gave a gate drive of {measured:.3g} of VDD after {attempts} "
                      f"attempts, against {target:g}")


def bootstrap_requirements(spec, devices, fingers, side, kit):
    """The bootstrap capacitor recharges through its two devices within the hold time."""
    roles = spec.switches
    limit = spec.sizing["timing"]["hold_ns"] / 9
    boot = capacitance(side, kit)
    values = [(1e9 * boot * sum(1 / driver_conductance(devices, roles[name].size(fingers[name]), point, f"switch.{name}")
                                for name in ("boot_charge_p", "boot_charge_n")), point) for point in devices.points]
    return [requirement("switch.bootstrap_charge", "bootstrap recharge time constant", "ns", "largest", limit, values)]
