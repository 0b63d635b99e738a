import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def is_number(value):
    """A finite int or float, not a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
LENGTH_RANGE_UM = (0.13, 2.0)

COMPARATOR_ROLES = (
    "input", "tail", "latch_n", "latch_p", "reset",
    "buffer_n", "buffer_p", "nand_n", "nand_p",
)


SWITCH_ROLES = (
    "vin_n", "vin_p", "ref_p", "ref_n",
    "top", "boot_charge_p", "boot_charge_n", "boot_gate_p", "boot_gate_n", "boot_input_n",
    "boot_cascode_n", "boot_lift_p", "boot_lift_n", "boot_sample_p", "boot_sample_n", "boot_hold_p", "boot_hold_n",
)
WIRING_NODES = ("dip", "sa", "buffer", "output")
TOP_WIRING_NODES = ("gate", "boot_top")
FRACTIONS = (("switches", "top_share"), ("switches.top", "gate_drive"), ("vcm", "replica_mismatch"))
SIZING_KEYS = {
    "timing": ("phase_period_ns", "sampling_phases", "settle_ns", "settle_lsb", "hold_ns"),
    "capacitor": ("dnl_3sigma_lsb", "ktc_sigma_lsb", "grid_um"),
    "comparator": ("offset_sigma_mv", "decision_ns", "decision_mid_ns", "vcm_shift_v", "reset_ns", "load_ff",
                   "tail_headroom_v"),
    "switches": ("top_share",),
    "switches.top": ("hold_drift_lsb", "gate_drive"),
    "vcm": ("current_max_ua", "decap_area_max_um2", "slope_error_lsb", "replica_mismatch", "decap_step_pf",
            "resistor_width_um"),
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class MosSize:
    type: str
    finger_um: float
    fingers: int
    length_um: float
    instances: int = 1

    @property
    def width_um(self):
        return self.finger_um * self.fingers

    @property
    def model(self):
        return KIT_DEVICES[self.type]


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    vdd_min: float
    vdd_nominal: float
    vdd_max: float
    temperatures: tuple
    corners: tuple
    bits: int
    tables: dict
    comparator: dict        # role name to Role
    sizing: dict            # requirements and budgets of the sizing step, by section
    switches: dict          # role name to Role


def _need(table, key, path, where, kind):
    if key not in table:
        raise SpecError(f"{path}: [{where}] has no '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{path}: [{where}] {key} = {value!r} is not a {kind.__name__}")
    return value


def _numbers(table, key, path, where):
    values = table.get(key)
    if (not isinstance(values, list) or not values
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
        raise SpecError(f"{path}: [{where}] {key} is not a list of numbers")
    values = [float(v) for v in values]
    if values != sorted(set(values)):
        raise SpecError(f"{path}: [{where}] {key} = {values} does not rise strictly")
    return tuple(values)


def _tables(table, path, vdd_max):
    widths = _numbers(table, "finger_um", path, "tables")
    lengths = _numbers(table, "length_um", path, "tables")
    if lengths[0] < LENGTH_RANGE_UM[0] or lengths[-1] > LENGTH_RANGE_UM[1]:
        raise SpecError(f"{path}: [tables] length_um = {list(lengths)} leaves {LENGTH_RANGE_UM}")
    vsb = _numbers(table, "vsb", path, "tables")
    vds = _numbers(table, "vds", path, "tables")
    for key, values in (("vsb", vsb), ("vds", vds)):
        if values[0] != 0:
            raise SpecError(f"{path}: [tables] {key} = {list(values)} does not start at 0")
    step = _need(table, "vgs_step", path, "tables", float)
    if not 0 < step <= vdd_max / 4:
        raise SpecError(f"{path}: [tables] vgs_step = {step} is not between 0 and vdd_max / 4")
    return {"finger_um": widths, "length_um": lengths, "vsb": vsb, "vds": vds, "vgs_step": step}


@dataclass(frozen=True)
class Role:
    """What the specification fixes of one device role; the sizing step picks the rest."""
    type: str               # nmos, pmos, or "choose" where the sizing step picks
    widths_um: tuple        # finger widths the sizing step may pick from
    lengths_um: tuple       # one length, or the lengths the sizing step may pick from
    min_fingers: int
    max_fingers: int
    instances: int = 1
    finger_step: int = 1    # finger counts run from min_fingers in this step

    @property
    def finger_counts(self):
        return range(self.min_fingers, self.max_fingers + 1, self.finger_step)

    @property
    def finger_um(self):
        return self.widths_um[0]

    def size(self, fingers, length_um=None, type=None, finger_um=None):
        return MosSize(type or self.type, self.finger_um if finger_um is None else finger_um, fingers,
                       self.lengths_um[0] if length_um is None else length_um, self.instances)


def _whole(table, key, path, where, default):
    value = table.get(key, default)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise SpecError(f"{path}: [{where}] {key} = {value!r} is not a whole number of 1 or more")
    return value


def _length(length, path, where, key="length_um"):
    if not LENGTH_RANGE_UM[0] <= length <= LENGTH_RANGE_UM[1]:
        raise SpecError(f"{path}: [{where}] {key} = {length} is outside {LENGTH_RANGE_UM}")
    return length


def _role(table, path, where, widths, lengths, choosable=False):
    kind = table.get("type", "choose" if choosable else None)
    if kind is None:
        raise SpecError(f"{path}: [{where}] has no 'type'")
    if kind not in KIT_DEVICES and not (choosable and kind == "choose"):
        raise SpecError(f"{path}: [{where}] type = {kind!r} is neither nmos nor pmos")
    if isinstance(table.get("finger_um"), list):
        finger_widths = _numbers(table, "finger_um", path, where)
    else:
        finger_widths = (_need(table, "finger_um", path, where, float),)
    for finger in finger_widths:
        if finger not in widths:
            raise SpecError(f"{path}: [{where}] finger_um = {finger} is not one of the swept widths {widths}")
    if "length_um" in table and "lengths_um" in table:
        raise SpecError(f"{path}: [{where}] has both 'length_um' and 'lengths_um'")
    if "length_um" in table:
        choices = (_length(_need(table, "length_um", path, where, float), path, where),)
    elif "lengths_um" in table or choosable:
        choices = tuple(_length(value, path, where, "lengths_um")
                        for value in (_numbers(table, "lengths_um", path, where) if "lengths_um" in table else lengths))
    else:
        raise SpecError(f"{path}: [{where}] has no 'length_um'")
    for value in choices:
        if value not in lengths:
            raise SpecError(f"{path}: [{where}] length {value} um is not one of the swept lengths {lengths}")
    least = _whole(table, "min_fingers", path, where, 1)
    most = _whole(table, "max_fingers", path, where, max(least, 16))
    if most < least:
        raise SpecError(f"{path}: [{where}] max_fingers = {most} is below min_fingers = {least}")
    instances = _whole(table, "instances", path, where, 1)
    step = _whole(table, "finger_step", path, where, 1)
    return Role(kind, finger_widths, choices, least, most, instances, step)


def _positive(table, path, where, keys):
    values = {}
    for key in keys:
        value = _need(table, key, path, where, float)
        if not value > 0:
            raise SpecError(f"{path}: [{where}] {key} = {value} is not above 0")
        values[key] = value
    return values


def _section(data, name, path):
    value = data
    for part in name.split("."):
        value = value.get(part) if isinstance(value, dict) else None
    if not isinstance(value, dict):
        raise SpecError(f"{path}: the table [{name}] is missing")
    return value


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    for table in ("converter", "supply", "temperature", "process", "tables", "comparator", "timing",
                  "capacitor", "switches", "vcm"):
        if not isinstance(data.get(table), dict):
            raise SpecError(f"{path}: the table [{table}] is missing")

    supply = data["supply"]
    vdd = [_need(supply, key, path, "supply", float) for key in ("vdd_min", "vdd_nominal", "vdd_max")]
    if not vdd[0] < vdd[1] < vdd[2]:
        raise SpecError(f"{path}: [supply] needs vdd_min < vdd_nominal < vdd_max, got {vdd}")

    temperatures = _numbers(data["temperature"], "celsius", path, "temperature")
    corners = data["process"].get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise SpecError(f"{path}: [process] corners is not a list of corners")
    kit = _need(data["process"], "kit", path, "process", str)
    if kit != KIT:
        raise SpecError(f"{path}: [process] kit = {kit!r} is not supported; PILAR sizes for {KIT} only")
    tables = _tables(data["tables"], path, vdd[2])

    widths, lengths = tables["finger_um"], tables["length_um"]
    comparator = {}
    for role in COMPARATOR_ROLES:
        where = f"comparator.{role}"
        comparator[role] = _role(_section(data, where, path), path, where, widths, lengths, choosable=role == "input")
    switches = {}
    for role in SWITCH_ROLES:
        where = f"switches.{role}"
        switches[role] = _role(_section(data, where, path), path, where, widths, lengths)

    sizing = {name: _positive(_section(data, name, path), path, name, keys) for name, keys in SIZING_KEYS.items()}
    for where, key in FRACTIONS:
        if not sizing[where][key] < 1:
            raise SpecError(f"{path}: [{where}] {key} = {sizing[where][key]} is not below 1")
    where = "comparator.wiring_ff"
    sizing[where] = _positive(_section(data, where, path), path, where, WIRING_NODES)
    where = "switches.top_wiring_ff"
    sizing[where] = _positive(_section(data, where, path), path, where, TOP_WIRING_NODES)
    vcm = _section(data, "vcm", path)
    sizing["vcm"]["currents_ua"] = _numbers(vcm, "currents_ua", path, "vcm")
    if sizing["vcm"]["currents_ua"][0] <= 0:
        raise SpecError(f"{path}: [vcm] currents_ua = {list(sizing['vcm']['currents_ua'])} holds a value of 0 or less")

    return Spec(
        path=path,
        kit=kit,
        vdd_min=vdd[0],
        vdd_nominal=vdd[1],
        vdd_max=vdd[2],
        temperatures=tuple(temperatures),
        corners=tuple(corners),
        bits=_need(data["converter"], "bits", path, "converter", int),
        tables=tables,
        comparator=comparator,
        sizing=sizing,
        switches=switches,
    )
