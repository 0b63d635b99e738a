import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/comparator.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class BenchError(RuntimeError):
    pass


def header(netlist, corner="mos_tt", temp=27, vdd=1.2):
    return (
        f"* test run at {corner}, {vdd} V, {temp} C\n"
        f".lib cornerMOSlv.lib {corner}\n"
        f".include {netlist}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
    )


def run(deck, folder, netlist=NETLIST):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist (make build/netlist/comparator.spice)")

    # The kit's .spiceinit loads the PSP models and points sourcepath at the model files.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    body = deck.split("\n", 1)[1]
    (folder / "run.sp").write_text(header(netlist) + body)

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{folder}/run.log: ngspice exit {result.returncode}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"{folder}/run.log: {line.strip()}")
    return output


def figure(output, name):
    values = []
    for line in output.splitlines():
        match = re.match(rf"\s*{name}\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"{name}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {value} in {line.strip()!r}")
        values.append(value)
    return values
