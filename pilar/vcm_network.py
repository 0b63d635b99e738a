"""The VCM divider of rhigh segments and its cap_cmim decoupling, sized from the record and the kit's models."""
import math
import re
from dataclasses import dataclass

from . import ngspice
from .layout.rules import Gat_b, Mim_b, Mim_g, Rhi_a, Rhi_c

PORTS = ("VREF", "VCM", "VSS")
GRID_UM = 0.005
MIM_GAP_UM = 2 * Mim_b  # between squares of the decoupling capacitor
LEAST_LENGTH_UM = 0.96  # rhigh_minL of the kit's PCells


class NetworkError(ValueError):
    pass


# KIT MODELS
@dataclass(frozen=True)
class Rhigh:
    """The kit's rhigh subcircuit at the typical corner: body over the model's width, one end
    resistance at each contact, and a capacitance to the substrate at each end."""
    sheet_ohm: float
    width_loss_um: float  # drawn width less the width that carries current
    end_ohm_um: float  # each end: this over the drawn width
    head_um: float  # added to the body for the end capacitances
    area_f_per_um2: float
    perimeter_f_per_um: float

    def body_ohm_per_um(self, width_um):
        return self.sheet_ohm / (width_um - self.width_loss_um)

    def end_ohm(self, width_um):
        return self.end_ohm_um / width_um

    def ohms(self, length_um, width_um):
        """A straight segment, body and both ends."""
        return self.body_ohm_per_um(width_um) * length_um + 2 * self.end_ohm(width_um)

    def end_farad(self, length_um, width_um):
        """The capacitance to the substrate that the model puts at each end of a straight segment."""
        area = 0.5 * (length_um + self.head_um) * width_um
        perimeter = length_um + self.head_um + width_um
        return self.area_f_per_um2 * area + self.perimeter_f_per_um * perimeter


def _assignments(text, name, path):
    """Every name=value of a subcircuit and of the models inside it, the first of each name, in
    lower case; and the subcircuit's lines joined, for the checks of form."""
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\b", text, re.IGNORECASE | re.DOTALL | re.MULTILINE)
    if not match:
        raise NetworkError(f"{path}: no subcircuit {name}")
    lines = [line.split(";")[0].strip() for line in match[1].lower().splitlines()]
    joined = " ".join(line.lstrip("+") for line in lines if line and not line.startswith("*"))
    values = {}
    for token in joined.split():
        key, sign, value = token.partition("=")
        if sign and key not in values:
            values[key] = value
    return values, " ".join(joined.split())


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


def _number(values, key, path):
    value = values.get(key, "")
    if not re.fullmatch(NUMBER, value):
        raise NetworkError(f"{path}: rhigh's {key} = {value!r} is not a plain number")
    return float(value)


def kit_rhigh(sheet_ohm, kit=ngspice.KIT):
    """rhigh from the kit's resistors_mod.lib. The sheet comes from the record, which read it from
    the typical corner. Every expression that the formulas above stand for is checked, so that a
    model of another form is refused rather than misread."""
    path = ngspice.models_path(kit) / "resistors_mod.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise NetworkError(f"{path}: cannot be read ({error.strerror})") from None
    values, joined = _assignments(text, "rhigh", path)
    forms = {"leff": "(b+1)*l+(2/kappa*weff+ps)*b", "rz": "rzspec/w-(postsim>0)*rqrc/w",
             "a0": "0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6", "p0": "leff+lhead+w-(postsim>0)*px*1e-6",
             "a1": "a", "a2": "a", "p1": "p", "p2": "p", "c1": "1", "c2": "1", "rsh": "rsh_rhigh", "rc": "rz",
             "ca": "cax", "cp": "cpx", "b": "0", "postsim": "0"}
    wrong = [key for key, form in forms.items() if values.get(key) != form]
    loss = re.fullmatch(rf"w-({NUMBER})", values.get("weff", ""))
    if wrong or not loss or " rmod_rhigh l=leff w=weff " not in f" {joined} ":
        name = wrong[0] if wrong else "weff" if not loss else "the instance of rmod_rhigh"
        raise NetworkError(f"{path}: rhigh is not in the form PILAR reads ({name})")
    return Rhigh(
        sheet_ohm=sheet_ohm,
        width_loss_um=1e6 * float(loss[1]) - _number(values, "xw", path),
        end_ohm_um=1e6 * _number(values, "rzspec", path),
        head_um=1e6 * _number(values, "lhead", path),
        area_f_per_um2=_number(values, "cax", path),
        perimeter_f_per_um=_number(values, "cpx", path),
    )


# RECORD
def _positive(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NetworkError(f"{where}: vcm.{key} = {value!r} is not a positive number")
    return float(value)


def record_entry(record, where="record"):
    entry = record.get("vcm") if isinstance(record, dict) else None
    if not isinstance(entry, dict):
        raise NetworkError(f"{where}: no vcm")
    kit = record.get("capacitor", {}).get("kit") if isinstance(record.get("capacitor"), dict) else None
    if not isinstance(kit, dict):
        raise NetworkError(f"{where}: no capacitor.kit")
    values = {key: _positive(entry, key, where)
              for key in ("divider_ohm", "rhigh_sheet_ohm", "decap_pf", "resistor_width_um")}
    values["cmim_area_f_per_um2"] = _positive(kit, "area_f_per_um2", where)
    values["cmim_fringe_f_per_um"] = _positive(kit, "fringe_f_per_um", where)
    if values["resistor_width_um"] < Rhi_a:
        raise NetworkError(f"{where}: vcm.resistor_width_um = {values['resistor_width_um']:g} is under Rhi.a")
    return values


# SIZES
def on_grid(value_um):
    return GRID_UM * round(value_um / GRID_UM)


@dataclass(frozen=True)
class Decap:
    squares: int  # a side of the array of squares
    side_um: float

    @property
    def count(self):
        return self.squares ** 2

    @property
    def span_um(self):
        return self.squares * self.side_um + (self.squares - 1) * MIM_GAP_UM

    def farad(self, area_f_per_um2, fringe_f_per_um):
        return self.count * (area_f_per_um2 * self.side_um ** 2 + fringe_f_per_um * 4 * self.side_um)


@dataclass(frozen=True)
class Divider:
    count: int  # segments in all, half of them on each side of VCM
    length_um: float  # body of each segment
    width_um: float
    pitch_um: float  # of the segments side by side

    @property
    def half(self):
        return self.count // 2


@dataclass(frozen=True)
class Network:
    divider: Divider
    decap: Decap
    rhigh: Rhigh
    target_ohm: float
    target_farad: float

    def segment_ohm(self):
        return self.rhigh.ohms(self.divider.length_um, self.divider.width_um)

    def divider_ohm(self):
        return self.divider.count * self.segment_ohm()

    def decap_farad(self, values):
        return self.decap.farad(values["cmim_area_f_per_um2"], values["cmim_fringe_f_per_um"])

    def resistor_share_farad(self):
        """What the divider adds to VCM's capacitance at low frequency: each end capacitance
        weighted by the square of its node's share of VCM's voltage, on both halves."""
        end = self.rhigh.end_farad(self.divider.length_um, self.divider.width_um)
        half = self.divider.half
        weights = 1 + 2 * sum((1 - k / half) ** 2 for k in range(1, half))
        return 2 * end * weights


def decap(farad, area_f_per_um2, fringe_f_per_um):
    """The fewest equal squares within MIM.g, each of the side that gives its share of farad."""
    area = farad / area_f_per_um2
    squares = 1
    while area / squares ** 2 > Mim_g:
        squares += 1
    share = farad / squares ** 2
    side = (-4 * fringe_f_per_um + math.sqrt((4 * fringe_f_per_um) ** 2 + 4 * area_f_per_um2 * share)) \
        / (2 * area_f_per_um2)
    return Decap(squares, on_grid(side))


def divider(ohms, width_um, rhigh, span_um):
    """Equal segments, each at most the capacitor's span long, so that the divider lies under the
    capacitor. The count is the least of the form 4k + 2: each half then has an odd count, and VCM
    lands at the end across from VREF and VSS. Each segment's body is the length that gives its
    share of ohms after the kit's two end resistances."""
    for count in range(2, 100_000, 4):
        body = (ohms / count - 2 * rhigh.end_ohm(width_um)) / rhigh.body_ohm_per_um(width_um)
        if body <= span_um:
            break
    else:
        raise NetworkError(f"no segment count fits a divider of {ohms:g} ohm under {span_um:g} um")
    length = on_grid(body)
    if length < LEAST_LENGTH_UM:
        raise NetworkError(f"segments of {length:g} um are shorter than the kit's least rhigh length")
    pitch = segment_pitch(width_um)
    if (count - 1) * pitch + width_um > span_um:
        raise NetworkError(f"{count} segments of {width_um:g} um do not fit side by side under {span_um:g} um")
    return Divider(count, length, width_um, pitch)


def segment_pitch(width_um):
    """Midway between the poly space and the pitch up to which the implants of neighbouring
    heads still join. Between those, the PCell's SalBlock, EXTBlock and implants leave gaps under
    their own spacing rules."""
    return on_grid(width_um + (Gat_b + 2 * Rhi_c) / 2)


def network(record, where="record"):
    """The divider and the capacitor. The capacitor is drawn smaller by the divider's share of VCM's
    capacitance, so that the node carries the record's decap_pf, and the two are sized again until
    neither changes."""
    values = record_entry(record, where)
    rhigh = kit_rhigh(values["rhigh_sheet_ohm"])
    target = values["decap_pf"] * 1e-12
    area, fringe = values["cmim_area_f_per_um2"], values["cmim_fringe_f_per_um"]
    cap = decap(target, area, fringe)
    for _ in range(10):
        chain = divider(values["divider_ohm"], values["resistor_width_um"], rhigh, cap.span_um)
        found = Network(chain, cap, rhigh, values["divider_ohm"], target)
        share = found.resistor_share_farad()
        if share >= target / 2:
            raise NetworkError(f"the divider's {1e15 * share:.0f} fF is half of VCM's {1e12 * target:g} pF or more")
        resized = decap(target - share, area, fringe)
        if resized == cap:
            return found, values
        cap = resized
    raise NetworkError("the divider and the capacitor do not settle on one size")
