"""Hdl21 netlists compiled with ihp_hdl21."""
import io
from pathlib import Path

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

from .. import comparator as comparator_cell

MOS_TYPES = {"nmos": h.MosType.NMOS, "pmos": h.MosType.PMOS}


def mos(size):
    return h.Mos(
        tp=MOS_TYPES[size.type],
        family=h.MosFamily.CORE,
        w=size.width_um * µ,
        l=size.length_um * µ,
        nf=size.fingers,
    )


def comparator(sizes):
    module = h.Module(name="comparator")
    for port in comparator_cell.PORTS:
        module.add(h.Port(name=port))
    devices = comparator_cell.devices(sizes)
    internal = sorted({net for device in devices for net in (device.d, device.g, device.s, device.b)}
                      - set(comparator_cell.PORTS))
    for net in internal:
        module.add(h.Signal(name=net))
    for device in devices:
        terminals = {key: getattr(module, getattr(device, key)) for key in ("d", "g", "s", "b")}
        module.add(mos(device.size)(**terminals), name=device.name)
    return module


def spice(module):
    ihp_hdl21.compile(module)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def write(module, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(module))
    return path
