"""Bottom-plate switch cells and the bootstrapped top-plate switch, from the sizing record."""
import math
from pathlib import Path

import hdl21 as h
from hdl21.prefix import f, µ

from . import mos, write
from ..comparator import Device
from ..spec import MosSize

BOTTOM_PORTS = ("VDD", "VSS", "VIN", "VREF", "PLATE", "SAMPLE", "SAMPLE_B", "REF_B", "ZERO")
BOTTOM_ROLES = ("vin_n", "vin_p", "ref_p", "ref_n")
TOP_PORTS = ("VDD", "VSS", "PHI_B", "VCM", "VX")
TOP_ROLES = ("top", "boot_charge_p", "boot_charge_n", "boot_gate_p", "boot_gate_n", "boot_input_n",
             "boot_cascode_n", "boot_lift_p", "boot_lift_n", "boot_sample_p", "boot_sample_n", "boot_hold_p",
             "boot_hold_n")
TOP_NETS = ("gate", "boot_top", "boot_bottom", "pull", "lift", "sample", "hold")
CAPACITOR_MODEL = "cap_cmim"
ROLE_TYPES = {"vin_n": "nmos", "vin_p": "pmos", "ref_p": "pmos", "ref_n": "nmos", "top": "nmos",
              "boot_charge_p": "pmos", "boot_charge_n": "nmos", "boot_gate_p": "pmos", "boot_gate_n": "nmos",
              "boot_input_n": "nmos", "boot_cascode_n": "nmos", "boot_lift_p": "pmos", "boot_lift_n": "nmos",
              "boot_sample_p": "pmos", "boot_sample_n": "nmos", "boot_hold_p": "pmos", "boot_hold_n": "nmos"}


class SwitchRecordError(ValueError):
    pass


# RECORD FIELDS
def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def size_of(entry, where, role):
    """A record size as a MosSize. The role fixes the device type."""
    if not isinstance(entry, dict):
        raise SwitchRecordError(f"{where}: {role} is not a device size")
    missing = [key for key in ("type", "finger_um", "fingers", "length_um") if key not in entry]
    if missing:
        raise SwitchRecordError(f"{where}: {role} has no {', '.join(missing)}")
    if entry["type"] != ROLE_TYPES[role]:
        raise SwitchRecordError(f"{where}: {role} is of type {entry['type']!r}, not {ROLE_TYPES[role]}")
    for key in ("finger_um", "length_um"):
        if not _positive(entry[key]):
            raise SwitchRecordError(f"{where}: {role} {key} = {entry[key]!r} is not a positive number")
    for key in ("fingers", "instances"):
        if not _count(entry.get(key, 1)):
            raise SwitchRecordError(f"{where}: {role} {key} = {entry.get(key)!r} is not a whole count")
    return MosSize(entry["type"], float(entry["finger_um"]), entry["fingers"], float(entry["length_um"]),
                   entry.get("instances", 1))


def role_sizes(sizes, roles, where):
    if not isinstance(sizes, dict):
        raise SwitchRecordError(f"{where}: no sizes")
    missing = [role for role in roles if role not in sizes]
    if missing:
        raise SwitchRecordError(f"{where}: no size of {', '.join(missing)}")
    return {role: size_of(sizes[role], where, role) for role in roles}


def cell_name(cell):
    name = cell.get("name") if isinstance(cell, dict) else None
    if not isinstance(name, str) or not name.isidentifier():
        raise SwitchRecordError(f"bottom switch cell name {name!r} is not a subcircuit name")
    return name


# MODULE ASSEMBLY
def _module(name, ports, devices, internal=()):
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    for net in internal:
        module.add(h.Signal(name=net))
    for device in devices:
        terminals = {key: getattr(module, getattr(device, key)) for key in ("d", "g", "s", "b")}
        copies = device.size.instances
        for index in range(1, copies + 1):
            instance = device.name if copies == 1 else f"{device.name}_{index}"
            module.add(mos(device.size)(**terminals), name=instance)
    return module


# BOTTOM-PLATE SWITCH
def bottom_devices(sizes):
    return [
        Device("mvin_n", sizes["vin_n"], "PLATE", "SAMPLE", "VIN", "VSS"),
        Device("mvin_p", sizes["vin_p"], "PLATE", "SAMPLE_B", "VIN", "VDD"),
        Device("mref_p", sizes["ref_p"], "PLATE", "REF_B", "VREF", "VDD"),
        Device("mref_n", sizes["ref_n"], "PLATE", "ZERO", "VSS", "VSS"),
    ]


def bottom_switch(cell):
    name = cell_name(cell)
    sizes = role_sizes(cell.get("sizes"), BOTTOM_ROLES, name)
    return _module(name, BOTTOM_PORTS, bottom_devices(sizes))


# TOP-PLATE SWITCH
def top_devices(sizes):
    """The switch and its bootstrap. boot_top and boot_bottom are the capacitor's plates; sample
    is PHI_B inverted and hold is PHI_B after two inverters."""
    return [
        Device("mtop", sizes["top"], "VX", "gate", "VCM", "VSS"),

        # phases
        Device("mboot_sample_p", sizes["boot_sample_p"], "sample", "PHI_B", "VDD", "VDD"),
        Device("mboot_sample_n", sizes["boot_sample_n"], "sample", "PHI_B", "VSS", "VSS"),
        Device("mboot_hold_p", sizes["boot_hold_p"], "hold", "sample", "VDD", "VDD"),
        Device("mboot_hold_n", sizes["boot_hold_n"], "hold", "sample", "VSS", "VSS"),

        # charge while hold is high
        # hold releases boot_bottom and the gate only after lift has fallen at the start of sampling, so
        # lift's charge goes to VSS rather than lifting the floating capacitor above VDD. PMOS bulks
        # sit on boot_top because their drains rise above VDD while sampling.
        Device("mboot_charge_p", sizes["boot_charge_p"], "boot_top", "gate", "VDD", "boot_top"),
        Device("mboot_charge_n", sizes["boot_charge_n"], "boot_bottom", "hold", "VSS", "VSS"),

        # The cascode keeps the gate's lift above VDD off the pull-down.
        Device("mboot_cascode_n", sizes["boot_cascode_n"], "gate", "VDD", "pull", "VSS"),
        Device("mboot_gate_n", sizes["boot_gate_n"], "pull", "hold", "VSS", "VSS"),

        # lift the gate while sampling
        # lift follows boot_bottom, so mboot_gate_p sees the capacitor's voltage and no more.
        Device("mboot_lift_p", sizes["boot_lift_p"], "lift", "sample", "VDD", "VDD"),
        Device("mboot_lift_n", sizes["boot_lift_n"], "lift", "sample", "boot_bottom", "VSS"),
        Device("mboot_gate_p", sizes["boot_gate_p"], "gate", "lift", "boot_top", "boot_top"),
        Device("mboot_input_n", sizes["boot_input_n"], "boot_bottom", "gate", "VCM", "VSS"),
    ]


def capacitor_side(capacitor):
    side = capacitor.get("side_um") if isinstance(capacitor, dict) else None
    if not _positive(side):
        raise SwitchRecordError(f"top_switch: bootstrap capacitor side_um = {side!r} is not a positive number")
    return float(side)


def top_switch(sizes, capacitor, wiring=None):
    """The cell; wiring, in fF by net, adds ideal capacitors to VSS for the sizing runs only."""
    sizes = role_sizes(sizes, TOP_ROLES, "top_switch")
    side = capacitor_side(capacitor)
    module = _module("top_switch", TOP_PORTS, top_devices(sizes), internal=TOP_NETS)
    boot = h.PhysicalCapacitor(model=CAPACITOR_MODEL, w=side * µ, l=side * µ)
    module.add(boot(p=module.boot_top, n=module.boot_bottom), name="cboot")
    for net, value in (wiring or {}).items():
        if net not in TOP_NETS or not _positive(value):
            raise SwitchRecordError(f"top_switch: wiring of {value!r} fF on {net!r} is not a capacitance on a net")
        module.add(h.IdealCapacitor(c=value * f)(p=getattr(module, net), n=module.VSS), name=f"cwire_{net}")
    return module


# FILES
def bottom_cells(record):
    cells = record.get("bottom_switch_cells") if isinstance(record, dict) else None
    if not isinstance(cells, list) or not cells:
        raise SwitchRecordError("record has no bottom_switch_cells")
    names = [cell_name(cell) for cell in cells] + ["top_switch"]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SwitchRecordError(f"bottom switch cell {repeated[0]} appears more than once")
    return cells


def top_entry(record):
    entry = record.get("top_switch") if isinstance(record, dict) else None
    if not isinstance(entry, dict):
        raise SwitchRecordError("record has no top_switch")
    for key in ("sizes", "bootstrap_capacitor"):
        if key not in entry:
            raise SwitchRecordError(f"top_switch has no {key}")
    return entry


def write_switches(record, out_dir):
    """One .spice a bottom cell and top_switch.spice; returns the paths written."""
    out_dir = Path(out_dir)
    top = top_entry(record)
    modules = [bottom_switch(cell) for cell in bottom_cells(record)]
    modules.append(top_switch(top["sizes"], top["bootstrap_capacitor"]))
    return [write(module, out_dir / f"{module.name}.spice") for module in modules]
