"""StrongARM latch with buffered outputs and an SR latch of NAND gates."""
from dataclasses import dataclass

from .spec import MosSize

PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN")


@dataclass(frozen=True)
class Device:
    name: str
    size: MosSize
    d: str
    g: str
    s: str
    b: str


def devices(sizes):
    """Every transistor of the cell, one entry an instance."""
    input_pair = sizes["input"]
    out = [Device("mtail", sizes["tail"], "tail", "CLK", "VSS", "VSS")]

    # INPUT PAIR
    for index in range(1, input_pair.instances + 1):
        out.append(Device(f"minp{index}", input_pair, "dip", "INP", "tail", "VSS"))
    for index in range(1, input_pair.instances + 1):
        out.append(Device(f"minn{index}", input_pair, "din", "INN", "tail", "VSS"))

    # REGENERATIVE LATCH
    # sa_n falls when INP is above INN.
    out += [
        Device("mlatch_np", sizes["latch_n"], "sa_n", "sa_p", "dip", "VSS"),
        Device("mlatch_nn", sizes["latch_n"], "sa_p", "sa_n", "din", "VSS"),
        Device("mlatch_pp", sizes["latch_p"], "sa_n", "sa_p", "VDD", "VDD"),
        Device("mlatch_pn", sizes["latch_p"], "sa_p", "sa_n", "VDD", "VDD"),
        Device("mreset_n", sizes["reset"], "sa_n", "CLK", "VDD", "VDD"),
        Device("mreset_p", sizes["reset"], "sa_p", "CLK", "VDD", "VDD"),
    ]

    # OUTPUT BUFFERS
    # Two inverters a side keep the SR latch's state off sa_n and sa_p, which
    # otherwise see a state-dependent gate load and a hysteresis offset.
    for side in ("n", "p"):
        node = f"sa_{side}"
        out += [
            Device(f"mbuf1_{side}_n", sizes["buffer_n"], f"{node}_b", node, "VSS", "VSS"),
            Device(f"mbuf1_{side}_p", sizes["buffer_p"], f"{node}_b", node, "VDD", "VDD"),
            Device(f"mbuf2_{side}_n", sizes["buffer_n"], f"{node}_bb", f"{node}_b", "VSS", "VSS"),
            Device(f"mbuf2_{side}_p", sizes["buffer_p"], f"{node}_bb", f"{node}_b", "VDD", "VDD"),
        ]

    # SR LATCH
    # OUTP = NAND(sa_n_bb, OUTN), OUTN = NAND(sa_p_bb, OUTP)
    for output, set_node, other in (("OUTP", "sa_n_bb", "OUTN"), ("OUTN", "sa_p_bb", "OUTP")):
        stack = f"{output.lower()}_stack"
        tag = output[-1].lower()
        out += [
            Device(f"mnand_{tag}_pa", sizes["nand_p"], output, set_node, "VDD", "VDD"),
            Device(f"mnand_{tag}_pb", sizes["nand_p"], output, other, "VDD", "VDD"),
            Device(f"mnand_{tag}_na", sizes["nand_n"], output, set_node, stack, "VSS"),
            Device(f"mnand_{tag}_nb", sizes["nand_n"], stack, other, "VSS", "VSS"),
        ]
    return out
