"""The unit capacitor of the array: kT/C, matching, and the smallest legal cap_cmim."""
import math
import re

from .. import ngspice
from ..layout.rules import Mim_a, Mim_f
from .worst import SizingError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def kit_capacitor(kit=ngspice.KIT):
    """Area and fringe capacitance and the unit mismatch of cap_cmim, read from the kit's model files."""
    models = ngspice.models_path(kit)
    corners = (models / "cornerCAP.lib").read_text()
    mismatch = (models / "capacitors_mod_mismatch.lib").read_text()

    typical = re.search(r"\.LIB\s+cap_typ_mismatch\b(.*?)\.ENDL", corners, re.IGNORECASE | re.DOTALL)
    area = re.search(r"\.param\s+cap_carea\s*=\s*(\S+)", typical[1] if typical else "", re.IGNORECASE)
    fringe = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*(\S+?)\s*\)", mismatch, re.IGNORECASE)
    body = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", mismatch, re.IGNORECASE | re.DOTALL)
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body[1] if body else "")
    scaled = body is not None and "sqrt(l*w*1e12)" in body[1].replace(" ", "")
    if not (area and fringe and spread and scaled):
        raise SizingError(f"{models}: the cap_cmim model is not in the form PILAR reads "
                          "(cap_carea, CJSW, and agauss mismatch scaled by sqrt(l*w*1e12))")
    return {
        "area_f_per_um2": float(area[1]),
        "fringe_f_per_um": float(fringe[1]),
        "mismatch_um": float(spread[1]),  # relative sigma times sqrt(area in um2)
    }


def capacitance(side_um, kit):
    return kit["area_f_per_um2"] * side_um ** 2 + kit["fringe_f_per_um"] * 4 * side_um


def unit(spec, kit):
    """The side of a square unit, the largest of the three lower bounds, on the grid."""
    settings = spec.sizing["capacitor"]
    units = 2 ** spec.bits
    grid = settings["grid_um"]
    lsb = spec.vdd_min / units

    # kT/C of array and replica at the hottest temperature
    temperature = max(spec.temperatures) + KELVIN
    noise = settings["ktc_sigma_lsb"] * lsb
    total = 2 * BOLTZMANN * temperature / noise ** 2
    ktc_f = total / units

    # 3-sigma DNL at mid-code, where 2^N units decide between two codes
    sigma_unit = settings["dnl_3sigma_lsb"] / (3 * math.sqrt(units))
    matching_um2 = (kit["mismatch_um"] / sigma_unit) ** 2

    bounds = {
        "ktc": _side(lambda side: capacitance(side, kit) >= ktc_f, grid),
        "matching": _side(lambda side: side * side >= matching_um2, grid),
        "minimum": _side(lambda side: side >= Mim_a and side * side >= Mim_f, grid),
    }
    set_by = max(bounds, key=bounds.get)
    side = bounds[set_by]
    value = capacitance(side, kit)
    return {
        "side_um": side,
        "area_um2": side * side,
        "c_ff": 1e15 * value,
        "units": units,
        "total_pf": 1e12 * value * units,
        "set_by": set_by,
        "bounds_um": bounds,
        "ktc_unit_ff": 1e15 * ktc_f,
        "ktc_temperature": max(spec.temperatures),
        "matching_area_um2": matching_um2,
        "sigma_unit": kit["mismatch_um"] / side,
        "sigma_unit_needed": sigma_unit,
        "kit": kit,
    }


def _side(holds, grid):
    steps = 1
    while not holds(steps * grid):
        steps += 1
        if steps * grid > 100:
            raise SizingError("no unit capacitor below 100 um a side meets the bound")
    return round(steps * grid, 6)
