"""Device values for the sizing step: cached per finger while searching, logged when final."""
import math

from ..lookup import Bias
from ..spec import MosSize

RELATIVE_STEP_L = 0.02  # for the slope of the current with length


class Devices:
    def __init__(self, tables):
        self.tables = tables
        self.logging = False
        self.cache = {}

    def at(self, size, point, bias, label=""):
        """Every quantity of the whole device at one bias and point."""
        if self.logging:
            return self.tables.at(size, point.corner, point.temperature, bias, label)
        table = self.tables.corner(point.corner)
        return table.whole(size.type, size.fingers, self.per_finger(size, point, bias), bias.vds)

    def per_finger(self, size, point, bias):
        key = (size.type, size.finger_um, size.length_um, point.corner, point.temperature,
               round(bias.vgs, 9), round(bias.vds, 9), round(bias.vsb, 9))
        if key not in self.cache:
            table = self.tables.corner(point.corner)
            self.cache[key] = table.per_finger(size.type, size.finger_um, size.length_um, point.temperature, bias)
        return self.cache[key]

    def shunt(self, size, point):
        return self.tables.corner(point.corner).shunt[size.type]

    def length_slope(self, size, point, bias, label=""):
        """d ln ID / dL in 1/um: a central difference of the lookup, one-sided at the grid's ends."""
        lengths = self.tables.corner(point.corner).axes["length_um"]
        step = RELATIVE_STEP_L * size.length_um
        longer = min(size.length_um + step, lengths[-1])
        shorter = max(size.length_um - step, lengths[0])

        def current(length):
            other = MosSize(size.type, size.finger_um, size.fingers, length, size.instances)
            return self.at(other, point, bias, label)["id"]

        return (math.log(current(longer)) - math.log(current(shorter))) / (longer - shorter)


def conductance(devices, size, point, bias, label=""):
    """ID over VDS at a switch point."""
    return devices.at(size, point, bias, label)["id"] / bias.vds


__all__ = ["Devices", "Bias", "conductance"]
