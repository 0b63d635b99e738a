"""The sizing step: one record of every device, capacitor and timing figure of the converter."""
import datetime
import json
import math
import os
from pathlib import Path

from .. import lookup, mismatch as kit_mismatch
from ..spec import COMPARATOR_ROLES, KIT, MosSize, SWITCH_ROLES
from . import capacitor, comparator, search, switches, vcm
from .devices import Devices
from .worst import SizingError, pick, points

FORMAT = 1


def size_dict(size):
    return {"type": size.type, "finger_um": size.finger_um, "fingers": size.fingers,
            "length_um": size.length_um, "instances": size.instances}


def size_comparator(spec, devices, coefficients, shift, runs, workers=None):
    kind, currents = comparator.input_type(spec, devices, shift)
    notes = []
    if kind != "nmos":
        raise SizingError(f"the tables favour a {kind} input pair, and the comparator's generators draw an NMOS pair only")

    # The latch's share of the offset is referred to the input through gains measured on each
    # candidate itself, so the search walks the candidates from the least gate area up.
    options, rejected = comparator.candidates(spec, devices, coefficients, shift, kind)
    wiring = spec.sizing["comparator.wiring_ff"]
    workers = workers or len(os.sched_getaffinity(0))

    def measure(candidate, points):
        sizes = comparator.sizes_of(spec, candidate.chosen, kind)
        folder = Path(runs) / "latch_gain" / design_folder(candidate.chosen)
        gains, _ = comparator.latch_gains(sizes, points, wiring, folder, workers)
        return gains

    walk = search.Search(devices.points, spec.sizing["comparator"]["offset_sigma_mv"], measure, workers)
    chosen, met, log = walk.run(options)
    steps = search.descent(walk, chosen, options, rejected, spec.comparator["input"])
    if not met:
        notes.append(f"no comparator meets the offset sigma of {walk.limit:g} mV with its own latch gains; the "
                     "record holds the one of least offset without the latch")
    for step in steps:
        if step.get("tried") and step["met"]:
            notes.append(f"the descent check found a smaller pair that meets ({step['step']}: input "
                         f"{step['input']} x {step['input_length']:g} um)")
    found = {"candidates": len(options), "limit_mv": walk.limit, "top_temperature": walk.top,
             "gain_runs": walk.runs, "walk": log, "descent": steps}
    return comparator.sizes_of(spec, chosen.chosen, kind), walk.gains(chosen), found, currents, notes


def design_folder(chosen):
    return (f"input{chosen['input']}_l{chosen['input_length']:g}_tail{chosen['tail']}"
            f"_latch{chosen['latch_n']}_{chosen['latch_p']}")


def worst_resistance(values):
    value, where = pick(values, "largest")
    return {"ohm": value, **where}


def size(spec, tables_folder, mismatch_path, runs, command="pilar size", workers=None):
    tables = lookup.Tables(tables_folder, spec.kit)
    devices = Devices(tables)
    devices.points = points(spec)
    coefficients = kit_mismatch.load(mismatch_path)["devices"]
    kit = capacitor.kit_capacitor()
    grid = spec.sizing["capacitor"]["grid_um"]
    notes = []

    # UNIT CAPACITOR AND THE LARGEST VCM SHIFT
    # The comparator and the switches are sized over the shift of the smallest decoupling
    # capacitor; a larger one chosen later only narrows it.
    unit = capacitor.unit(spec, kit)
    unit_f = unit["c_ff"] * 1e-15
    array_f = unit_f * unit["units"]
    least_decap = vcm.decap_steps(spec, array_f) * spec.sizing["vcm"]["decap_step_pf"] * 1e-12
    design_shift = vcm.shift(array_f, least_decap, spec.vdd_max)

    # COMPARATOR
    sizes, gains, walk, input_currents, comparator_notes = size_comparator(
        spec, devices, coefficients, design_shift, runs, workers)
    notes += comparator_notes

    # SWITCHES
    sampling_tau, driver_tau = switches.settling_constants(spec)
    share = spec.sizing["switches"]["top_share"]
    tau_top, tau_bottom = share * sampling_tau, (1 - share) * sampling_tau
    plates = switches.bottom(spec, devices, unit_f, tau_bottom, driver_tau)
    top_size = switches.top(spec, devices, array_f, design_shift, tau_top)
    boot_side, boot_fingers, boot_limits, boot_reasons = switches.bootstrap(spec, devices, top_size, kit, grid, runs)

    # FINAL EVALUATION, LOGGED
    devices.logging = True
    found = comparator.requirements(spec, devices, sizes, coefficients, gains, design_shift)
    found += switches.bottom_requirements(spec, devices, plates, unit_f, tau_bottom, driver_tau)
    found += switches.top_requirements(spec, devices, top_size, array_f, design_shift, tau_top)

    # bottom-plate cells, one a distinct size, with their worst on-resistance
    drive = spec.sizing["switches.top"]["gate_drive"]
    cells = []
    for plate in plates:
        key = tuple(plate[role] for role in switches.BOTTOM_ROLES)
        cell = next((cell for cell in cells if cell["key"] == key), None)
        if cell is None:
            cell = {"key": key, "plates": [], "units": plate["units"],
                    "sizes": {role: spec.switches[role].size(plate[role]) for role in switches.BOTTOM_ROLES}}
            cells.append(cell)
        cell["plates"].append(plate["plate"])
    cells.sort(key=lambda cell: sum(cell["key"]))
    for number, cell in enumerate(cells, 1):
        cell["name"] = f"bottom_switch_{number}"
        sizes_of_cell = cell["sizes"]
        cell["on_resistance"] = {
            "vin": worst_resistance((1 / switches.gate_conductance(devices, sizes_of_cell, point, fraction),
                                     {**point.as_dict(), "vin_fraction": fraction})
                                    for point in devices.points for fraction in switches.VIN_FRACTIONS),
            **{role: worst_resistance((1 / switches.driver_conductance(devices, sizes_of_cell[role], point,
                                                                        f"switch.{role}"), point.as_dict())
                                      for point in devices.points) for role in ("ref_p", "ref_n")},
        }
    top_resistance = worst_resistance(
        (1 / switches.top_conductance(devices, top_size, point, point.vdd / 2 + step, drive),
         {**point.as_dict(), "source_v": point.vdd / 2 + step, "gate_drive": drive})
        for point in devices.points for step in (-design_shift, design_shift))

    top_sizes = {"top": size_dict(top_size), **{role: size_dict(spec.switches[role].size(boot_fingers[role]))
                                                for role in SWITCH_ROLES if role.startswith("boot_")}}
    boot_side, boot_runs = switches.bootstrap_capacitor(spec, top_sizes, boot_side, top_resistance, kit, grid, runs)
    found += switches.bootstrap_requirements(spec, devices, boot_fingers, boot_side, kit)

    # VCM NETWORK
    # the slope error uses each point's slowest VIN gate and its top-plate switch
    taus = {}
    for point in devices.points:
        bottom = max(plate["units"] * unit_f / switches.gate_conductance(
            devices, {role: spec.switches[role].size(plate[role]) for role in ("vin_n", "vin_p")}, point, fraction)
            for plate in plates for fraction in switches.VIN_FRACTIONS)
        top = max(array_f / switches.top_conductance(devices, top_size, point, point.vdd / 2 + step, drive)
                  for step in (-design_shift, design_shift))
        taus[point] = (bottom, top)
    sheet = vcm.kit_resistor()
    _, decap_f, current_ua, slope = vcm.network(spec, array_f, taus, sheet)
    found.append(slope)
    if not slope.met:
        notes.append(f"no decoupling capacitor within {spec.sizing['vcm']['decap_area_max_um2']:g} um2 and divider "
                     f"current within {spec.sizing['vcm']['current_max_ua']:g} uA keeps the VCM slope error within "
                     f"{spec.sizing['vcm']['slope_error_lsb']:g} LSB; the record holds the one with the least error")

    for item in found:
        if not item.met:
            notes.append(f"{item.name}: {item.value:.4g} {item.unit} against {item.limit:g} {item.unit} "
                         f"at {item.where['corner']}, {item.where['temperature']:g} C, {item.where['vdd']:g} V")

    timing = spec.sizing["timing"]
    ohms = spec.vdd_nominal / (current_ua * 1e-6)
    record = {
        "format": FORMAT,
        "kit": KIT,
        "spec": str(spec.path),
        "tables": str(tables_folder),
        "mismatch": str(mismatch_path),
        "command": command,
        "created": datetime.datetime.now(datetime.UTC).isoformat(timespec="seconds"),
        "capacitor": unit,
        "comparator": {
            "sizes": {role: size_dict(sizes[role]) for role in COMPARATOR_ROLES},
            "input_type": sizes["input"].type,
            "input_type_currents": input_currents,
            "latch_gains": [{**point.as_dict(), **values} for point, values in gains.items()],
            "search": walk,
            "mismatch": {kind: {key: coefficients[kind][key] for key in kit_mismatch.COEFFICIENTS}
                         for kind in coefficients},
        },
        "bottom_plates": plates,
        "bottom_switch_cells": [{"name": cell["name"], "plates": cell["plates"],
                                 "sizes": {role: size_dict(size) for role, size in cell["sizes"].items()},
                                 "on_resistance": cell["on_resistance"]} for cell in cells],
        "top_switch": {
            "sizes": top_sizes,
            "bootstrap_capacitor": {"side_um": boot_side, "c_ff": capacitor.capacitance(boot_side, kit) * 1e15,
                                    "wiring_ff": dict(spec.sizing["switches.top_wiring_ff"]), "runs": boot_runs},
            "bootstrap_limits": boot_limits,
            "reasons": boot_reasons,
            "on_resistance": top_resistance,
        },
        "vcm": {
            "decap_pf": 1e12 * decap_f, "decap_area_um2": decap_f / kit["area_f_per_um2"],
            "divider_current_ua": current_ua, "divider_ohm": ohms, "rhigh_sheet_ohm": sheet,
            "resistor_width_um": spec.sizing["vcm"]["resistor_width_um"],
            "resistor_area_um2": vcm.resistor_area(ohms, sheet, spec.sizing["vcm"]["resistor_width_um"]),
            "shift_v": vcm.shift(array_f, decap_f, spec.vdd_max), "design_shift_v": design_shift,
            "shift_covered_v": spec.sizing["comparator"]["vcm_shift_v"],
        },
        "timing": {
            "phase_period_ns": timing["phase_period_ns"],
            "sampling_ns": timing["sampling_phases"] * timing["phase_period_ns"],
            "settle_ns": timing["settle_ns"],
            "hold_ns": timing["hold_ns"],
            "sampling_tau_ns": 1e9 * sampling_tau,
            "vin_tau_ns": 1e9 * tau_bottom,
            "top_tau_ns": 1e9 * tau_top,
            "driver_tau_ns": 1e9 * driver_tau,
        },
        "requirements": [item.as_dict() for item in found],
        "open": notes,
    }
    return record, tables


def write(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path):
    """The sizing record, checked enough that a generator can trust its sizes."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror}); run pilar size") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("kit") != KIT:
        raise SizingError(f"{path}: not a sizing record of format {FORMAT} for {KIT}")
    return data


def mos(entry, where="record"):
    try:
        size = MosSize(entry["type"], float(entry["finger_um"]), entry["fingers"], float(entry["length_um"]),
                       entry.get("instances", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{where}: not a device size ({error})") from None
    if (size.type not in ("nmos", "pmos") or not isinstance(size.fingers, int) or size.fingers < 1
            or not isinstance(size.instances, int) or size.instances < 1
            or not (math.isfinite(size.finger_um) and size.finger_um > 0)
            or not (math.isfinite(size.length_um) and size.length_um > 0)):
        raise SizingError(f"{where}: {entry!r} is not a device size")
    return size


def comparator_sizes(record, where="record"):
    sizes = record.get("comparator", {}).get("sizes") if isinstance(record.get("comparator"), dict) else None
    if not isinstance(sizes, dict):
        raise SizingError(f"{where}: no comparator sizes")
    out = {}
    for role in COMPARATOR_ROLES:
        if role not in sizes:
            raise SizingError(f"{where}: no comparator size of {role}")
        out[role] = mos(sizes[role], f"{where}: comparator.{role}")
    return out


def array_unit(record, where="record"):
    """The capacitor array's unit side in um and the resolution that its unit count gives."""
    entry = record.get("capacitor")
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: no capacitor")
    side, count = entry.get("side_um"), entry.get("units")
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) or side <= 0:
        raise SizingError(f"{where}: capacitor side_um = {side!r} is not a positive number")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count & (count - 1):
        raise SizingError(f"{where}: capacitor units = {count!r} is not a power of two")
    return float(side), count.bit_length() - 1

