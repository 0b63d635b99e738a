import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTH_RANGE_UM = (0.13, 2.0)

COMPARATOR_ROLES = (
    "input", "tail", "latch_n", "latch_p", "reset",
    "buffer_n", "buffer_p", "nand_n", "nand_p",
)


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
    comparator: dict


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


def _mos(table, path, where, widths):
    kind = _need(table, "type", path, where, str)
    if kind not in KIT_DEVICES:
        raise SpecError(f"{path}: [{where}] type = {kind!r} is neither nmos nor pmos")
    finger = _need(table, "finger_um", path, where, float)
    if finger not in widths:
        raise SpecError(f"{path}: [{where}] finger_um = {finger} is not one of the swept widths {widths}")
    fingers = _need(table, "fingers", path, where, int)
    if fingers < 1:
        raise SpecError(f"{path}: [{where}] fingers = {fingers} is below 1")
    length = _need(table, "length_um", path, where, float)
    if not LENGTH_RANGE_UM[0] <= length <= LENGTH_RANGE_UM[1]:
        raise SpecError(f"{path}: [{where}] length_um = {length} is outside {LENGTH_RANGE_UM}")
    instances = table.get("instances", 1)
    if not isinstance(instances, int) or isinstance(instances, bool) or instances < 1:
        raise SpecError(f"{path}: [{where}] instances = {instances!r} is not a whole number of 1 or more")
    return MosSize(kind, finger, fingers, length, instances)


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

    for table in ("converter", "supply", "temperature", "process", "tables", "comparator"):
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

    comparator = {}
    for role in COMPARATOR_ROLES:
        table = data["comparator"].get(role)
        if not isinstance(table, dict):
            raise SpecError(f"{path}: the table [comparator.{role}] is missing")
        comparator[role] = _mos(table, path, f"comparator.{role}", tables["finger_um"])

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
    )
