import hdl21 as h
from hdl21.prefix import µ

from .. import cdac as circuit
from .switches import CAPACITOR_MODEL


def unit_name(net, index):
    return f"c{net[1:].lower()}_{index}"


def _module(name, ports, top, bottom_of, side_um, bits):
    # One instance a unit with the top plate first. The dummies are left out: both their plates
    # are on VSS, and LVS drops shorted devices.
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    unit = h.PhysicalCapacitor(model=CAPACITOR_MODEL, w=side_um * µ, l=side_um * µ)
    for net, count in circuit.units(bits).items():
        for index in range(1, count + 1):
            bottom = getattr(module, bottom_of(net))
            module.add(unit(p=getattr(module, top), n=bottom), name=unit_name(net, index))
    return module


def cdac(side_um, bits):
    return _module("cdac", circuit.ports(bits), circuit.TOP, lambda net: net, side_um, bits)


def replica(side_um, bits):
    return _module("cdac_replica", circuit.REPLICA_PORTS, circuit.REPLICA_TOP,
                   lambda net: circuit.REPLICA_BOTTOM, side_um, bits)
