import re

import numpy as np

from model.params import NODE_NAMES

# the two nets of every node in the core's subcircuit
NETS = {"a1": ("ax1p", "ax1n"), "a2": ("ax2p", "ax2n"), "b1": ("bx1p", "bx1n"), "b2": ("bx2p", "bx2n"),
        "c1": ("outp", "outn"), "c2": ("cx2p", "cx2n")}
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnua]?)f?$")


class WiringError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise WiringError(f"capacitor value {text!r} is not a number")
    return float(match[1]) * SUFFIX[match[2]]


def node_wiring(netlist, cell, nets):
    """Half-circuit wiring capacitance (fF) between nodes of a subcircuit, or None when the netlist
    holds no subcircuit of that name. nets lists the (P, N) nets of every node.

    Every other net counts as ground. A node drives +0.5 V on its P net and -0.5 V on its N net,
    and its admittance is the P current less the N current, as model_blocks.sp measures a block."""
    single = [net for pair in nets for net in pair]
    index = {net: number for number, net in enumerate(single)}
    matrix = np.zeros((len(single), len(single)))
    inside = found = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor line {line!r} has no value")
        first, second, value = words[1].lower(), words[2].lower(), farads(words[3])
        for one, other in ((first, second), (second, first)):
            if one in index:
                matrix[index[one], index[one]] += value
                if other in index:
                    matrix[index[one], index[other]] -= value
    if not found:
        return None
    if inside:
        raise WiringError(f"the subcircuit {cell} has no .ends")

    drive = np.zeros((len(single), len(nets)))
    for number in range(len(nets)):
        drive[2 * number, number] = 0.5
        drive[2 * number + 1, number] = -0.5
    return 2 * drive.T @ matrix @ drive * 1e15


def core_wiring(netlist):
    """Wiring (fF) that the drawn core adds to its six nodes, in NODE_NAMES order, beyond what each
    resonator's own subcircuit carries, or None when the netlist holds no extracted core.

    The model's resonator block is measured on the resonator's own netlist, extracted or not, so
    only the difference belongs to the core."""
    core = node_wiring(netlist, "ladder_bpf", [NETS[node] for node in NODE_NAMES])
    if core is None:
        return None
    own = node_wiring(netlist, "resonator", [("x1p", "x1n"), ("x2p", "x2n")])
    if own is not None:
        for first in range(0, len(NODE_NAMES), 2):
            core[first:first + 2, first:first + 2] -= own
    return core
