import math
import re
from pathlib import Path

from pilar import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/comparator.spice"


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
    body = deck.split("\n", 1)[1]
    try:
        return ngspice.run(header(netlist) + body, folder, "run")
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None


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
