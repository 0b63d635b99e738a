"""Lookup in the gm/ID tables: interpolation inside the grid, whole fingers, a log of every query."""
import itertools
import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spec import KIT, KIT_DEVICES, is_number
from .tables import AXES, FORMAT, QUANTITIES

# Quantities that grow exponentially with VGS and VSB in weak inversion are interpolated
# in their logarithm along those axes and along L. Along VDS only gds is, because the drain
# current passes through zero at VDS = 0.
LOG_AXES = {
    "id": {"length_um", "vsb", "vgs"},
    "gm": {"length_um", "vsb", "vgs"},
    "gmb": {"length_um", "vsb", "vgs"},
    "gds": {"length_um", "vsb", "vds", "vgs"},
}
INTERPOLATED = ("length_um", "vsb", "vds", "vgs")
STENCIL_POINTS = 4


class QueryError(ValueError):
    pass


@dataclass(frozen=True)
class Bias:
    vgs: float
    vds: float
    vsb: float


def _stencil(axis, value, name, points, log=False):
    """Indices and Lagrange weights of the grid points around value; a value outside the axis is refused."""
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(1.0, abs(high))
    if not low - tolerance <= value <= high + tolerance:
        raise QueryError(f"{name} = {value:g} is outside the table's grid ({low:g} to {high:g})")
    value = min(max(value, low), high)
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    points = min(points, len(axis))
    start = min(max(index - (points - 1) // 2, 0), len(axis) - points)
    indices = np.arange(start, start + points)
    coordinates = np.log(axis[indices]) if log else axis[indices]
    x = math.log(value) if log else value
    weights = np.ones(points)
    for k in range(points):
        for j in range(points):
            if j != k:
                weights[k] *= (x - coordinates[j]) / (coordinates[k] - coordinates[j])
    return indices, weights


def _combine(cube, weights, logarithmic):
    """Weighted sum over the last axis, taken in the logarithm where logarithmic is set and
    every point is positive."""
    positive = np.all(cube > 0, axis=-1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.exp(np.log(np.where(cube > 0, cube, 1.0)) @ weights)
    return np.where(logarithmic & positive, logs, cube @ weights)


class CornerTable:
    """The arrays of one process corner, read from CORNER.npz."""

    def __init__(self, path, kit=KIT):
        path = Path(path)
        if not path.is_file():
            raise QueryError(f"{path}: no table (make tables)")
        try:
            with np.load(path, allow_pickle=False) as data:
                meta = json.loads(str(data["meta"]))
                axes = {name: np.asarray(data[f"axis_{name}"], dtype=np.float64) for name in AXES[1:]}
                arrays = {name: np.asarray(data[name]) for name in QUANTITIES}
        except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError, json.JSONDecodeError) as error:
            raise QueryError(f"{path}: truncated or garbled table ({type(error).__name__}: {error})") from None

        if meta.get("format") != FORMAT:
            raise QueryError(f"{path}: table format {meta.get('format')!r}, expected {FORMAT}")
        if meta.get("kit") != kit:
            raise QueryError(f"{path}: table of kit {meta.get('kit')!r}, not of {kit!r}")
        shape = (2,) + tuple(len(axes[name]) for name in AXES[1:])
        for name, values in arrays.items():
            if values.shape != shape:
                raise QueryError(f"{path}: {name} has shape {values.shape}, the axes give {shape}")
            if not np.all(np.isfinite(values)):
                raise QueryError(f"{path}: {name} holds NaN or infinite values")
        for name, axis in axes.items():
            if len(axis) < (2 if name in INTERPOLATED else 1) or np.any(np.diff(axis) <= 0):
                raise QueryError(f"{path}: axis {name} does not rise strictly over enough points")
        shunt = meta.get("shunt_s")
        if not isinstance(shunt, dict) or not all(is_number(shunt.get(kind)) for kind in KIT_DEVICES):
            raise QueryError(f"{path}: no drain-source shunt of {' and '.join(KIT_DEVICES)} ({shunt!r})")
        self.path, self.meta, self.axes, self.shunt = path, meta, axes, shunt
        self.corner = meta.get("corner")
        self.names = tuple(QUANTITIES)
        self.stack = np.stack([arrays[name] for name in self.names])
        self.log_masks = {
            axis: np.array([axis in LOG_AXES.get(name, ()) for name in self.names]).reshape(-1, *([1] * 3))
            for axis in INTERPOLATED
        }

    def per_finger(self, device, finger_um, length_um, temperature, bias):
        """Every quantity of one finger, interpolated at the bias."""
        if device not in KIT_DEVICES:
            raise QueryError(f"device type {device!r} is neither nmos nor pmos")
        kind = list(KIT_DEVICES).index(device)
        width = np.flatnonzero(np.isclose(self.axes["finger_um"], finger_um, rtol=0, atol=1e-9))
        if width.size != 1:
            raise QueryError(f"{self.path}: finger width {finger_um:g} um is not swept "
                              f"({', '.join(f'{w:g}' for w in self.axes['finger_um'])}); nothing is scaled by width")
        temp = np.flatnonzero(np.isclose(self.axes["temperature"], temperature, rtol=0, atol=1e-9))
        if temp.size != 1:
            raise QueryError(f"{self.path}: temperature {temperature:g} C is not swept "
                              f"({', '.join(f'{t:g}' for t in self.axes['temperature'])})")

        query = {"length_um": length_um, "vsb": bias.vsb, "vds": bias.vds, "vgs": bias.vgs}
        stencils = {name: _stencil(self.axes[name], query[name], name, STENCIL_POINTS, log=name == "length_um")
                    for name in INTERPOLATED}
        cube = self.stack[:, kind, width[0], :, temp[0]]
        cube = cube[np.ix_(range(cube.shape[0]), *(stencils[name][0] for name in INTERPOLATED))].astype(np.float64)

        # Reduce the last axis first: VGS, then VDS, VSB and L.
        for depth, axis in enumerate(reversed(INTERPOLATED)):
            mask = self.log_masks[axis].reshape(-1, *([1] * (3 - depth)))
            cube = _combine(cube, stencils[axis][1], mask)
        return {name: float(value) for name, value in zip(self.names, cube)}

    def whole(self, device, fingers, per_finger, vds):
        return whole(per_finger, fingers, self.shunt[device], vds)


def whole(per_finger, fingers, shunt, vds):
    """A device of whole fingers in one instance: currents, conductances and capacitances times
    the count, and the model's drain-source shunt once. Takes numbers or arrays over points."""
    values = {name: value * fingers if QUANTITIES[name][0] != "V" else value for name, value in per_finger.items()}
    values["id"] = values["id"] + shunt * vds
    values["gds"] = values["gds"] + shunt
    return values


class Tables:
    """Tables of every corner in one folder, loaded on first use, with a log of the lookups."""

    def __init__(self, folder, kit=KIT):
        self.folder = Path(folder)
        self.kit = kit
        self.corners = {}
        self.log = []
        self._logged = set()

    def corner(self, name):
        if name not in self.corners:
            self.corners[name] = CornerTable(self.folder / f"{name}.npz", self.kit)
        return self.corners[name]

    def _record(self, label, size, corner, temperature, bias, values):
        key = (size.type, size.finger_um, size.fingers, size.length_um, corner, temperature,
               round(bias.vgs, 9), round(bias.vds, 9), round(bias.vsb, 9))
        if key in self._logged:
            return
        self._logged.add(key)
        self.log.append({
            "label": label, "device": size.model, "type": size.type, "finger_um": size.finger_um,
            "fingers": size.fingers, "length_um": size.length_um, "corner": corner,
            "temperature": temperature, "vgs": bias.vgs, "vds": bias.vds, "vsb": bias.vsb,
            "predicted": {"id": values["id"], "gm": values["gm"]},
        })

    def at(self, size, corner, temperature, bias, label=""):
        """Every quantity of the whole device (a whole number of fingers) at one bias point."""
        if not isinstance(size.fingers, int) or isinstance(size.fingers, bool) or size.fingers < 1:
            raise QueryError(f"{label or size.model}: {size.fingers!r} fingers is not a whole number of 1 or more")
        table = self.corner(corner)
        per_finger = table.per_finger(size.type, size.finger_um, size.length_um, temperature, bias)
        values = table.whole(size.type, size.fingers, per_finger, bias.vds)
        self._record(label, size, corner, temperature, bias, values)
        return values

    def at_gm_id(self, size, corner, temperature, gm_id, vds, vsb, label=""):
        """The bias where one finger reaches gm / ID, with its current density (A/um).
        Of two solutions the one in stronger inversion is taken."""
        table = self.corner(corner)
        grid = table.axes["vgs"]

        def ratio(vgs):
            values = table.per_finger(size.type, size.finger_um, size.length_um, temperature, Bias(vgs, vds, vsb))
            if values["id"] <= 0:
                return -math.inf
            return values["gm"] / values["id"]

        ratios = [ratio(vgs) for vgs in grid]
        bracket = None
        for index in range(len(grid) - 2, -1, -1):
            if ratios[index] >= gm_id >= ratios[index + 1]:
                bracket = [grid[index], grid[index + 1]]
                break
        if bracket is None:
            raise QueryError(f"gm/ID = {gm_id:g} 1/V is not reached by {size.model} L = {size.length_um:g} um "
                              f"at {corner}, {temperature:g} C (largest {max(ratios):.3g} 1/V)")
        for _ in range(40):
            middle = 0.5 * (bracket[0] + bracket[1])
            if ratio(middle) >= gm_id:
                bracket[0] = middle
            else:
                bracket[1] = middle
        bias = Bias(float(0.5 * (bracket[0] + bracket[1])), vds, vsb)
        values = self.at(size, corner, temperature, bias, label)
        return {"vgs": bias.vgs, "gm_id": values["gm"] / values["id"],
                "id_per_um": values["id"] / size.width_um, **values}

    def worst(self, size, quantity, corners, temperatures, supplies, bias_at, direction, label=""):
        """The worst value of a quantity over every corner, temperature and supply, and its point.
        bias_at(vdd) gives the bias; quantity is a table quantity or a function of the values and bias."""
        # One selection serves the tool, so the sizing step and this query cannot disagree. It is
        # imported here because the sizing package imports this module.
        from .sizing.worst import DIRECTIONS, SizingError, pick

        if direction not in DIRECTIONS:
            raise QueryError(f"direction {direction!r} is neither of {DIRECTIONS}")
        if not callable(quantity) and quantity not in QUANTITIES:
            raise QueryError(f"quantity {quantity!r} is not in the tables ({', '.join(QUANTITIES)})")
        values_at = []
        for corner, temperature, vdd in itertools.product(corners, temperatures, supplies):
            bias = bias_at(vdd)
            values = self.at(size, corner, temperature, bias, label)
            value = quantity(values, bias) if callable(quantity) else values[quantity]
            if not math.isfinite(value):
                raise QueryError(f"{label or size.model}: {value} at {corner}, {temperature:g} C, {vdd:g} V")
            values_at.append((value, {"corner": corner, "temperature": temperature, "vdd": vdd,
                                      "vgs": bias.vgs, "vds": bias.vds, "vsb": bias.vsb}))
        if not values_at:
            raise QueryError(f"{label or size.model}: no corner, temperature or supply to search")
        try:
            return pick(values_at, direction)
        except SizingError as error:
            raise QueryError(f"{label or size.model}: {error}") from None

    def write_log(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"kit": self.kit, "tables": str(self.folder), "lookups": self.log}, indent=1) + "\n")
        return path
