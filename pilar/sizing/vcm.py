"""VCM divider and decoupling: the shift after a full-scale step and the slope at the sampling instant."""
import math
import re

from .. import ngspice

from .worst import SizingError, requirement


def capacitor_density(spec, kit=None):
    from .capacitor import kit_capacitor
    return (kit or kit_capacitor())["area_f_per_um2"]


def decap_steps(spec, array_f):
    """The smallest decoupling capacitor, in steps, that holds the shift after a full-scale step
    within the common-mode range that the comparator is sized and benched over."""
    covered = spec.sizing["comparator"]["vcm_shift_v"]
    step = spec.sizing["vcm"]["decap_step_pf"] * 1e-12
    return max(1, math.ceil(array_f * (spec.vdd_max / covered - 1) / step - 1e-9))


def shift(array_f, decap_f, vdd):
    """The array moves C_total x VREF into the VCM node on a full-scale step at the start of sampling."""
    return array_f * vdd / (array_f + decap_f)


def slope_error(array_f, decap_f, current, vdd, tau_bottom, tau_top, replica_mismatch, sampling_s):
    """Sampled error in V: the VCM slope at the sampling instant times the paths' difference of time constants."""
    tau = vdd / (4 * current) * (array_f + decap_f)
    slope = shift(array_f, decap_f, vdd) / tau * math.exp(-sampling_s / tau)
    return slope * (tau_bottom + replica_mismatch * tau_top), tau


def kit_resistor(kit=ngspice.KIT):
    """Sheet resistance of rhigh at the typical corner, read from the kit's corner file."""
    path = ngspice.models_path(kit) / "cornerRES.lib"
    typical = re.search(r"\.LIB\s+res_typ\b(.*?)\.ENDL", path.read_text(), re.IGNORECASE | re.DOTALL)
    sheet = re.search(r"\.param\s+rsh_rhigh\s*=\s*(\S+)", typical[1] if typical else "", re.IGNORECASE)
    if not sheet:
        raise SizingError(f"{path}: no rsh_rhigh in the typical section")
    return float(sheet[1])


def resistor_area(ohms, sheet, width_um):
    """Strip and its space, each of the strip's width."""
    return 2 * width_um * width_um * ohms / sheet


def network(spec, array_f, taus, sheet):
    """The decoupling capacitor and divider current of least area that meet the slope error, with
    the current within its budget; or the one with the least error when none does."""
    settings = spec.sizing["vcm"]
    kit_area = capacitor_density(spec)
    step = settings["decap_step_pf"] * 1e-12
    least = decap_steps(spec, array_f)
    most = int(settings["decap_area_max_um2"] * kit_area / step + 1e-9)
    best, closest = None, None
    for count in range(least, max(least, most) + 1):
        decap_f = count * step
        for current_ua in settings["currents_ua"]:
            if current_ua > settings["current_max_ua"]:
                break
            found = slope_requirement(spec, array_f, decap_f, current_ua * 1e-6, taus)
            ohms = spec.vdd_nominal / (current_ua * 1e-6)
            area = decap_f / kit_area + resistor_area(ohms, sheet, settings["resistor_width_um"])
            option = (area, decap_f, current_ua, found)
            if found.met and (best is None or area < best[0]):
                best = option
            if closest is None or found.value < closest[3].value:
                closest = option
    return best or closest


def slope_requirement(spec, array_f, decap_f, current, taus, sampling=None):
    settings = spec.sizing["vcm"]
    if sampling is None:
        sampling = spec.sizing["timing"]["sampling_phases"] * spec.sizing["timing"]["phase_period_ns"] * 1e-9
    if not taus:
        raise SizingError("no time constants of the sampling paths to judge the VCM slope by")
    values = []
    for point, (tau_bottom, tau_top) in taus.items():
        error, _ = slope_error(array_f, decap_f, current, point.vdd, tau_bottom, tau_top,
                               settings["replica_mismatch"], sampling)
        values.append((error / (point.vdd / 2 ** spec.bits), point))
    return requirement("vcm.slope_error", "sampled error from the VCM slope", "LSB", "largest",
                       settings["slope_error_lsb"], values)
