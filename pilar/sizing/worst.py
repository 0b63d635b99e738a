"""The worst of a requirement's values over the process, temperature and supply points."""
import itertools
import math
from dataclasses import dataclass

DIRECTIONS = ("largest", "smallest")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temperature: float
    vdd: float

    def as_dict(self):
        return {"corner": self.corner, "temperature": self.temperature, "vdd": self.vdd}


def points(spec):
    """Every process, temperature and supply point of the specification input."""
    supplies = (spec.vdd_min, spec.vdd_nominal, spec.vdd_max)
    return [Point(c, t, v) for c, t, v in itertools.product(spec.corners, spec.temperatures, supplies)]


def pick(values, direction):
    """The worst (value, where) pair: the largest or the smallest value."""
    if direction not in DIRECTIONS:
        raise SizingError(f"direction {direction!r} is neither of {DIRECTIONS}")
    worst = None
    for value, where in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{value!r} at {where} is not a finite number")
        if worst is None or (value > worst[0] if direction == "largest" else value < worst[0]):
            worst = (value, where)
    if worst is None:
        raise SizingError("no point to take the worst of")
    return worst


@dataclass
class Requirement:
    """One requirement at its worst point, and the margin left to its limit."""
    name: str
    quantity: str
    unit: str
    direction: str          # the sense in which the quantity gets worse
    limit: float
    value: float
    where: dict

    @property
    def met(self):
        return self.value <= self.limit if self.direction == "largest" else self.value >= self.limit

    @property
    def margin(self):
        """Relative room to the limit, negative when the requirement is missed."""
        if self.direction == "largest":
            return (self.limit - self.value) / self.limit
        return (self.value - self.limit) / self.limit

    def as_dict(self):
        return {"name": self.name, "quantity": self.quantity, "unit": self.unit, "direction": self.direction,
                "limit": self.limit, "value": self.value, "margin": self.margin, "met": self.met, **self.where}


def requirement(name, quantity, unit, direction, limit, values):
    """Takes the worst of (value, where) pairs; where is a dict or a Point."""
    value, where = pick(values, direction)
    where = where.as_dict() if isinstance(where, Point) else dict(where)
    return Requirement(name, quantity, unit, direction, limit, value, where)
