"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice a process corner a run."""
import datetime
import hashlib
import json
import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .spec import KIT_DEVICES

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
QUANTITIES = {
    "id": ("A", "drain current"),
    "gm": ("S", "transconductance"),
    "gds": ("S", "output conductance"),
    "gmb": ("S", "bulk transconductance"),
    "cgg": ("F", "gate capacitance with both overlaps"),
    "cgs": ("F", "gate-source capacitance with the source overlap"),
    "cgd": ("F", "gate-drain capacitance with the drain overlap"),
    "vth": ("V", "threshold voltage"),
}
AXES = ("device", "finger_um", "length_um", "temperature", "vsb", "vds", "vgs")

# PSP operating-point variables behind each quantity; the overlaps are added to the intrinsic part.
MODEL_VARIABLES = {
    "id": ("ide",), "gm": ("gm",), "gds": ("gds",), "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol"), "cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"),
    "vth": ("vth",),
}
MODEL_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/.spiceinit",
)
FORMAT = 2
SHUNT_FINGERS = (1, 4)
SHUNT_AGREEMENT = 0.01
SHUNT_FLOOR_S = 1e-20   # for a model without the shunt, where both read near zero


class TableError(RuntimeError):
    pass


def corner_names(kit=ngspice.KIT):
    """Sections of the kit's lv MOS corner library."""
    path = ngspice.models_path(kit) / "cornerMOSlv.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    return re.findall(r"^\.LIB\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)


def model_files(kit=ngspice.KIT):
    root = ngspice.kit_path(kit)
    files = []
    for name in MODEL_FILES:
        path = root / name
        try:
            digest = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise TableError(f"{path}: cannot be read ({error.strerror})") from None
        files.append({"path": str(path), "sha256": digest})
    return files


# SWEEP DECK
def instance(kind, width_index, length_index):
    return f"x{kind}_w{width_index}_l{length_index}"


def model_vector(kind, width_index, length_index, variable):
    device = DEVICES[0] if kind == "n" else DEVICES[1]
    return f"@n.{instance(kind, width_index, length_index)}.n{device}[{variable}]"


def deck(grid, corner, raw="sweep.raw"):
    """One corner: every finger width and length of both devices, swept over VGS in each
    temperature, VSB and VDS. PMOS terminals are driven at the negated NMOS voltages."""
    lines = [
        f"* gm/ID tables of {' and '.join(DEVICES)} at {corner}",
        f".lib cornerMOSlv.lib {corner}",
        "vgn gn 0 0",
        "vdn dn 0 0",
        "vbn bn 0 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "ebp bp 0 bn 0 -1",
    ]
    variables = sorted({v for names in MODEL_VARIABLES.values() for v in names})
    saves = ["v(dn)", "v(bn)"]
    for width_index, width in enumerate(grid["finger_um"]):
        for length_index, length in enumerate(grid["length_um"]):
            for kind, device in (("n", DEVICES[0]), ("p", DEVICES[1])):
                lines.append(f"{instance(kind, width_index, length_index)} d{kind} g{kind} 0 b{kind} "
                             f"{device} w={width:g}u l={length:g}u ng=1")
                saves += [model_vector(kind, width_index, length_index, v) for v in variables]

    vgs = grid["vgs"]
    step = vgs[1] - vgs[0]
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    lines += ["save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines += [
        f"foreach temperature {' '.join(f'{t:.12g}' for t in grid['temperature'])}",
        "  option temp=$temperature",
        f"  foreach vsb {' '.join(f'{v:.12g}' for v in grid['vsb'])}",
        "    alter vbn dc=-$vsb",
        f"    foreach vds {' '.join(f'{v:.12g}' for v in grid['vds'])}",
        "      alter vdn dc=$vds",
        # The stop lies half a step past the top, so that rounding cannot drop the last point.
        f"      dc vgn 0 {vgs[-1] + step / 2:.12g} {step:.12g}",
        f"      write {raw}",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# DRAIN-SOURCE SHUNT
# PSP puts a fixed conductance (GMIN in its code) between the inner drain and source, once per
# instance and outside its current ide. The run below measures it for the lookup to add, because
# at ss, -40 C it is several percent of an off current.
def shunt_deck(grid, corner):
    """One and four fingers of each device, off, with the top of the VDS axis across them."""
    width, length = min(grid["finger_um"]), max(grid["length_um"])
    vds = grid["vds"][-1]
    lines = [
        f"* drain-source shunt of {' and '.join(DEVICES)} at {corner}",
        f".lib cornerMOSlv.lib {corner}",
        f".temp {min(grid['temperature']):.12g}",
        ".options reltol=1e-5 abstol=1e-14",
    ]
    prints = []
    for kind, device in KIT_DEVICES.items():
        sign = 1 if kind == "nmos" else -1
        for fingers in SHUNT_FINGERS:
            name = f"{kind}{fingers}"
            lines += [f"vd_{name} d_{name} 0 {sign * vds:.12g}",
                      f"x{name} d_{name} 0 0 0 {device} w={width * fingers:g}u l={length:g}u ng={fingers}"]
            prints += [f"i(vd_{name})", f"@n.x{name}.n{device}[ide]"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print {name}" for name in prints]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shunt_of(output, grid, log_path):
    """Shunt conductance by device type: the drain terminal current less ide, over VDS.
    The finger counts must agree, because the lookup adds the shunt once a device."""
    printed = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(i\(vd_\w+\)|@n\.x\w+\.n\w+\[ide\])\s*=\s*(\S+)\s*", line)
        if match:
            try:
                printed[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{log_path}: unparsed line {line.strip()!r}") from None

    vds = grid["vds"][-1]
    shunt = {}
    for kind, device in KIT_DEVICES.items():
        values = []
        for fingers in SHUNT_FINGERS:
            terminal, model = f"i(vd_{kind}{fingers})", f"@n.x{kind}{fingers}.n{device}[ide]"
            if terminal not in printed or model not in printed:
                raise TableError(f"{log_path}: {terminal} or {model} missing from the run")
            # i(vd) is positive into the source's positive node, so an NMOS drain current reads negative.
            current = -printed[terminal] if kind == "nmos" else printed[terminal]
            values.append((current - printed[model]) / vds)
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{log_path}: {kind} shunt is not a number ({values})")
        if max(values) - min(values) > SHUNT_AGREEMENT * max(abs(value) for value in values) + SHUNT_FLOOR_S:
            raise TableError(f"{log_path}: {kind} shunt differs with the finger count "
                             f"({', '.join(f'{value:.4g} S' for value in values)})")
        shunt[kind] = values[0]
    return shunt


def measure_shunt(grid, corner, folder):
    output = ngspice.run(shunt_deck(grid, corner), folder, "shunt")
    return shunt_of(output, grid, Path(folder) / "shunt.log")


# RAW FILE
def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of vectors by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    plots = []
    offset = 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise TableError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[offset:marker].decode(errors="replace")
        variables = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
        points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:\n", 1)[-1], re.MULTILINE)
        if not variables or not points or "Flags: real" not in header:
            raise TableError(f"{path}: plot {len(plots) + 1} has an unreadable header")
        count, rows = int(variables.group(1)), int(points.group(1))
        if len(names) != count:
            raise TableError(f"{path}: plot {len(plots) + 1} names {len(names)} of {count} vectors")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * rows
        if end > len(data):
            raise TableError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * rows, offset=start).reshape(rows, count)
        # ngspice wraps a model variable in i() or v() by its unit
        names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name) for name in names]
        plots.append({name: values[:, index] for index, name in enumerate(names)})
        offset = end
    return plots


def collect(plots, grid, path):
    """Arrays of every quantity, shaped by AXES, from the plots of one corner's sweep."""
    widths, lengths = grid["finger_um"], grid["length_um"]
    shape = (2, len(widths), len(lengths), len(grid["temperature"]), len(grid["vsb"]),
             len(grid["vds"]), len(grid["vgs"]))
    expected = shape[3] * shape[4] * shape[5]
    if len(plots) != expected:
        raise TableError(f"{path}: {len(plots)} sweeps, expected {expected}")
    tables = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}

    index = 0
    for t in range(shape[3]):
        for b, vsb in enumerate(grid["vsb"]):
            for d, vds in enumerate(grid["vds"]):
                plot = plots[index]
                index += 1
                where = f"{path}: sweep {index} (T = {grid['temperature'][t]} C, VSB = {vsb} V, VDS = {vds} V)"
                sweep = plot.get("v(v-sweep)")
                if sweep is None or len(sweep) != shape[6] or not np.allclose(sweep, grid["vgs"], atol=1e-9):
                    raise TableError(f"{where}: the VGS points differ from the grid")
                if not (np.allclose(plot["v(dn)"], vds, atol=1e-9) and np.allclose(plot["v(bn)"], -vsb, atol=1e-9)):
                    raise TableError(f"{where}: the drain or bulk voltage differs from the grid")
                for k, kind in enumerate("np"):
                    for w in range(shape[1]):
                        for l in range(shape[2]):
                            for name, variables in MODEL_VARIABLES.items():
                                total = 0.0
                                for variable in variables:
                                    vector = plot.get(model_vector(kind, w, l, variable))
                                    if vector is None:
                                        raise TableError(f"{where}: no vector {model_vector(kind, w, l, variable)}")
                                    total = total + vector
                                tables[name][k, w, l, t, b, d, :] = total
    for name, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds NaN or infinite values")
    return tables


# GRID
def grid_of(spec):
    """Axes of the sweep. VGS and VDS run from 0 to the top of the supply window, and points
    of the specification above it are left out."""
    top = spec.vdd_max
    steps = round(top / spec.tables["vgs_step"])
    vds = sorted({round(v, 6) for v in spec.tables["vds"] if v < top} | {0.0, top})
    return {
        "finger_um": list(spec.tables["finger_um"]),
        "length_um": list(spec.tables["length_um"]),
        "temperature": [float(t) for t in spec.temperatures],
        "vsb": [v for v in spec.tables["vsb"] if v <= top],
        "vds": vds,
        "vgs": [round(top * i / steps, 9) for i in range(steps + 1)],
    }


# SWEEP
def sweep(spec, out, runs, workers=None, command="pilar tables"):
    """Sweeps every process corner of the specification and writes out/CORNER.npz, one ngspice
    run a corner and temperature, each in a folder of its own. The first run that fails stops the
    others and is raised with the path of its log."""
    out, runs = Path(out), Path(runs)
    known = corner_names(spec.kit)
    unknown = [corner for corner in spec.corners if corner not in known]
    if unknown:
        raise TableError(f"{spec.path}: corners {unknown} are not in the kit's cornerMOSlv.lib ({', '.join(known)})")
    grid = grid_of(spec)
    meta = {
        "format": FORMAT,
        "kit": spec.kit,
        "devices": list(DEVICES),
        "axes": list(AXES),
        "quantities": {name: {"unit": unit, "about": about} for name, (unit, about) in QUANTITIES.items()},
        "per": "one finger of the axis finger_um (ng = 1); PMOS voltages and currents are magnitudes",
        "grid": grid,
        "model_files": model_files(spec.kit),
        "ngspice": ngspice.version(),
        "command": command,
        "spec": str(spec.path),
    }
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    workers = max(1, min(workers, len(spec.corners) * len(grid["temperature"])))

    lock = threading.Lock()
    running, failures = {}, []
    shunts, parts = {}, {corner: {} for corner in spec.corners}
    temperatures = grid["temperature"]

    def fail(error):
        with lock:
            if not failures:
                failures.append(error)
                for process in running.values():
                    if process.poll() is None:
                        process.terminate()

    # Each temperature is a run of its own, so that two cores stay busy to the end instead of
    # leaving one idle while the last of five corners sweeps alone.
    def one(job):
        corner, temperature = job
        name = f"sweep_{temperature:g}C"
        # Runs that share a folder race on the .spiceinit that each start writes there.
        folder = runs / corner / name
        raw = folder / f"{name}.raw"
        with lock:
            if failures:
                return None
        if temperature == temperatures[0]:
            try:
                shunt = measure_shunt(grid, corner, runs / corner / "shunt")
            except (ngspice.NgspiceError, TableError) as error:
                fail(error)
                return None
            with lock:
                shunts[corner] = shunt

        part_grid = dict(grid, temperature=[temperature])
        with lock:
            if failures:
                return None
            raw.unlink(missing_ok=True)
            begin = time.monotonic()
            process = ngspice.start(deck(part_grid, corner, raw.name), folder, name)
            running[job] = process
        try:
            ngspice.finish(process)
            seconds = time.monotonic() - begin
            part = collect(read_raw(raw), part_grid, raw)
        except (ngspice.NgspiceError, TableError) as error:
            fail(error)
            return None
        finally:
            with lock:
                running.pop(job, None)
        raw.unlink()

        with lock:
            parts[corner][temperature] = part, seconds
            if len(parts[corner]) < len(temperatures) or failures:
                return None
            done = parts.pop(corner)
        tables = {name: np.concatenate([done[t][0][name] for t in temperatures], axis=AXES.index("temperature"))
                  for name in QUANTITIES}
        seconds = sum(run_seconds for _, run_seconds in done.values())
        made = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
        path = write(out / f"{corner}.npz", tables,
                     dict(meta, corner=corner, shunt_s=shunts[corner], sweep_seconds=round(seconds, 1), made=made))
        return path, seconds

    jobs = [(corner, temperature) for corner in spec.corners for temperature in temperatures]
    with ThreadPoolExecutor(workers) as pool:
        results = [result for result in pool.map(one, jobs) if result is not None]
    if failures:
        raise failures[0]
    order = {str(out / f"{corner}.npz"): index for index, corner in enumerate(spec.corners)}
    return sorted(results, key=lambda result: order[str(result[0])])


def write(path, tables, meta):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    axes = {f"axis_{name}": np.asarray(meta["grid"][name], dtype=np.float64) for name in AXES[1:]}
    np.savez(partial, meta=np.array(json.dumps(meta)), **axes, **tables)
    partial.replace(path)
    return path
