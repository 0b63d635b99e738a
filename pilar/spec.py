import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FINGER_WIDTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0)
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
    vdd_min: float
    vdd_nominal: float
    vdd_max: float
    temperatures: tuple
    corners: tuple
    bits: int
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


def _mos(table, path, where):
    kind = _need(table, "type", path, where, str)
    if kind not in KIT_DEVICES:
        raise SpecError(f"{path}: [{where}] type = {kind!r} is neither nmos nor pmos")
    finger = _need(table, "finger_um", path, where, float)
    if finger not in FINGER_WIDTHS_UM:
        raise SpecError(f"{path}: [{where}] finger_um = {finger} is not one of {FINGER_WIDTHS_UM}")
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

    for table in ("converter", "supply", "temperature", "process", "comparator"):
        if not isinstance(data.get(table), dict):
            raise SpecError(f"{path}: the table [{table}] is missing")

    supply = data["supply"]
    vdd = [_need(supply, key, path, "supply", float) for key in ("vdd_min", "vdd_nominal", "vdd_max")]
    if not vdd[0] < vdd[1] < vdd[2]:
        raise SpecError(f"{path}: [supply] needs vdd_min < vdd_nominal < vdd_max, got {vdd}")

    temperatures = data["temperature"].get("celsius")
    if not isinstance(temperatures, list) or not temperatures:
        raise SpecError(f"{path}: [temperature] celsius is not a list of temperatures")
    corners = data["process"].get("corners")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path}: [process] corners is not a list of corners")

    comparator = {}
    for role in COMPARATOR_ROLES:
        table = data["comparator"].get(role)
        if not isinstance(table, dict):
            raise SpecError(f"{path}: the table [comparator.{role}] is missing")
        comparator[role] = _mos(table, path, f"comparator.{role}")

    return Spec(
        path=path,
        vdd_min=vdd[0],
        vdd_nominal=vdd[1],
        vdd_max=vdd[2],
        temperatures=tuple(temperatures),
        corners=tuple(corners),
        bits=_need(data["converter"], "bits", path, "converter", int),
        comparator=comparator,
    )
