"""Mismatch coefficients of the kit's lv MOS devices, measured from the draws of a fixed-seed ngspice run."""
import datetime
import json
import math
import re
import statistics
from pathlib import Path

from . import ngspice
from .spec import KIT, KIT_DEVICES

FORMAT = 1
SEED = 11
SAMPLES = 200  # instances of every geometry

# Geometries as (finger width um, fingers, length um). The coefficients must come out the same
# for every one of them; a spread beyond the scatter of the estimate is reported.
GEOMETRIES = ((2.0, 1, 0.13), (2.0, 6, 1.0), (0.5, 2, 0.5), (5.0, 4, 2.0))
PARAMETERS = ("delvto", "factuo", "l", "w")
COEFFICIENTS = {
    "a_vt_mv_um": "threshold, sigma times sqrt(W L)",
    "a_beta_pct_um": "mobility factor, sigma times sqrt(W L)",
    "sigma_l_nm": "length of one instance, shared by its fingers",
    "sigma_w_nm": "width of one instance, shared by its fingers",
}


class MismatchError(RuntimeError):
    pass


def deck(seed=SEED, samples=SAMPLES):
    lines = ["* kit mismatch draws", ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={seed}",
             "vgn gn 0 0.6", "vdn dn 0 0.6", "vgp gp 0 -0.6", "vdp dp 0 -0.6"]
    prints = []
    for kind, model in KIT_DEVICES.items():
        gate, drain = ("gn", "dn") if kind == "nmos" else ("gp", "dp")
        number = 0
        for finger, fingers, length in GEOMETRIES:
            for _ in range(samples):
                name = f"x{kind}{number}"
                lines.append(f"{name} {drain} {gate} 0 0 {model} w={finger * fingers:g}u l={length:g}u ng={fingers}")
                element = f"@n.{name}.n{model}"
                prints.append("print " + " ".join(f"{element}[{parameter}]" for parameter in PARAMETERS))
                number += 1
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def draws(output, samples=SAMPLES):
    """Every instance's drawn parameters, by device type and geometry."""
    found = {}
    pattern = re.compile(r"\s*@n\.x(nmos|pmos)(\d+)\.n\w+\[(\w+)\]\s*=\s*(\S+)\s*")
    for line in output.splitlines():
        match = pattern.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match[4])
        except ValueError:
            raise MismatchError(f"unparsed draw: {line.strip()}") from None
        if not math.isfinite(value):
            raise MismatchError(f"unparsed draw: {line.strip()}")
        found[(match[1], int(match[2]), match[3])] = value

    result = {}
    for kind in KIT_DEVICES:
        for index, geometry in enumerate(GEOMETRIES):
            rows = []
            for number in range(index * samples, (index + 1) * samples):
                try:
                    rows.append({parameter: found[(kind, number, parameter)] for parameter in PARAMETERS})
                except KeyError as error:
                    raise MismatchError(f"the run printed no {error.args[0][2]} of {kind} instance {number}") from None
            result[(kind, geometry)] = rows
    return result


def coefficients(rows, geometry):
    """The four coefficients from the draws of one geometry."""
    finger, fingers, length = geometry
    width = finger * fingers
    root_area = math.sqrt(width * length)
    return {
        "a_vt_mv_um": 1e3 * statistics.pstdev(row["delvto"] for row in rows) * root_area,
        "a_beta_pct_um": 1e2 * statistics.pstdev(row["factuo"] for row in rows) * root_area,
        "sigma_l_nm": 1e9 * statistics.pstdev(row["l"] for row in rows),
        "sigma_w_nm": 1e9 * statistics.pstdev(row["w"] for row in rows),
    }


def measure(folder, seed=SEED, samples=SAMPLES, command="pilar mismatch"):
    output = ngspice.run(deck(seed, samples), folder, "draws")
    found = draws(output, samples)
    record = {"format": FORMAT, "kit": KIT, "seed": seed, "samples": samples, "command": command,
              "ngspice": ngspice.version(), "created": datetime.datetime.now(datetime.UTC).isoformat(timespec="seconds"),
              "corner": "mos_tt_mismatch", "devices": {}}
    for kind in KIT_DEVICES:
        per_geometry = []
        for geometry in GEOMETRIES:
            values = coefficients(found[(kind, geometry)], geometry)
            per_geometry.append({"finger_um": geometry[0], "fingers": geometry[1], "length_um": geometry[2], **values})

        # Pooled over the geometries, which hold the same number of draws each.
        pooled = {name: math.sqrt(statistics.fmean(row[name] ** 2 for row in per_geometry)) for name in COEFFICIENTS}
        record["devices"][kind] = {**pooled, "geometries": per_geometry}
    return record


def write(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MismatchError(f"{path}: cannot be read ({error.strerror}); run pilar mismatch") from None
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("kit") != KIT:
        raise MismatchError(f"{path}: not a mismatch record of format {FORMAT} for {KIT}")
    devices = data.get("devices")
    for kind in KIT_DEVICES:
        entry = devices.get(kind) if isinstance(devices, dict) else None
        if not isinstance(entry, dict):
            raise MismatchError(f"{path}: no coefficients of {kind}")
        for name in COEFFICIENTS:
            value = entry.get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise MismatchError(f"{path}: {kind} {name} = {value!r} is not a number of 0 or more")
    return data
