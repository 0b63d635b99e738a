"""The VCM divider and its decoupling capacitor, from the sizing record."""
import hdl21 as h
from hdl21.prefix import µ

from .. import vcm_network as circuit
from .switches import CAPACITOR_MODEL

RESISTOR_MODEL = "rhigh"
NAME = "vcm_network"


def segment_name(index):
    return f"rseg_{index}"


def decap_name(index):
    return f"cdecap_{index}"


def chain_nets(count):
    """Nets from VREF to VSS along the chain, VCM in the middle."""
    half = count // 2
    inner = [f"upper_{index}" for index in range(1, half)] + [circuit.PORTS[1]] \
        + [f"lower_{index}" for index in range(1, half)]
    return [circuit.PORTS[0], *inner, circuit.PORTS[2]]


def vcm_network(network):
    module = h.Module(name=NAME)
    for port in circuit.PORTS:
        module.add(h.Port(name=port))
    nets = chain_nets(network.divider.count)
    for net in nets:
        if net not in circuit.PORTS:
            module.add(h.Signal(name=net))

    # divider
    chain = network.divider
    segment = h.ThreeTerminalResistor(model=RESISTOR_MODEL, w=chain.width_um * µ, l=chain.length_um * µ)
    for index, (high, low) in enumerate(zip(nets, nets[1:]), 1):
        module.add(segment(p=getattr(module, high), n=getattr(module, low), b=module.VSS), name=segment_name(index))

    # decoupling, top plate on VCM
    square = h.PhysicalCapacitor(model=CAPACITOR_MODEL, w=network.decap.side_um * µ, l=network.decap.side_um * µ)
    for index in range(1, network.decap.count + 1):
        module.add(square(p=module.VCM, n=module.VSS), name=decap_name(index))
    return module
