from dataclasses import dataclass

import numpy as np

from model.network import INPUT, Network
from model.params import WIRING

NODES = ("A1", "A2", "B1", "B2", "C1", "C2")
OUTPUT = "C1"
GATE = "G"
RESONATORS = {"xa": ("A1", "A2"), "xb": ("B1", "B2"), "xc": ("C1", "C2")}
X1 = ("A1", "B1", "C1")
GATE_DUMMIES = ("A1", "C1")

# per side on every X1: the 100 fF driver input or its MIM copy
FIXED_LOAD = 100e-15
# wiring per side on every X1 where the parameters carry no extracted wiring of the core
WIRE_ESTIMATE = 30e-15

# test switch, 200 ohm floating between the two sides
SHORT = 2 / 200

# input network, per side
SOURCE_RESISTANCE = 50.0
COUPLING_CAPACITANCE = 2e-12
GATE_RESISTANCE = 20e3


@dataclass(frozen=True)
class Unit:
    name: str
    source: str | None
    target: str
    source_sign: int = 1
    target_sign: int = 1


UNITS = (
    # input transconductor
    Unit("xin1", GATE, "A1"),
    Unit("xin2", GATE, "A1"),

    # terminations
    Unit("xterma1", "A1", "A1", 1, -1),
    Unit("xterma2", "A1", "A1", 1, -1),
    Unit("xtermc1", "C1", "C1", 1, -1),
    Unit("xtermc2", "C1", "C1", 1, -1),

    # couplings
    Unit("xab", "A1", "B1"),
    Unit("xba1", "B1", "A1", -1, 1),
    Unit("xba2", "B1", "A1", -1, 1),
    Unit("xcb", "C1", "B1"),
    Unit("xbc1", "B1", "C1", -1, 1),
    Unit("xbc2", "B1", "C1", -1, 1),

    # dummies, inputs on VCM
    Unit("xdumb1", None, "B1"),
    Unit("xdumb2", None, "B1"),
    Unit("xdumb3", None, "B1"),
    Unit("xdumb4", None, "B1"),
    Unit("xdumc1", None, "C1"),
    Unit("xdumc2", None, "C1"),
)


@dataclass(frozen=True)
class Block:
    """Differential 2-port of a block: g (S), c (F), cubic terms (A/V^3) and port noise (A/rtHz)."""

    g: np.ndarray
    c: np.ndarray
    k3: np.ndarray
    noise: np.ndarray


def two_port(params, prefix):
    g = np.array([[params[f"{prefix}_g{i}{j}_us"] for j in "12"] for i in "12"]) * 1e-6
    c = np.array([[params[f"{prefix}_c{i}{j}_ff"] for j in "12"] for i in "12"]) * 1e-15
    return g, c


@dataclass(frozen=True)
class Bank:
    """Trim banks of one resonator at the code: g (S) and c (F) on X1 and on X2, diagonal."""

    g: np.ndarray
    c: np.ndarray


def bank_of(params):
    g = np.diag([params["bank_g1_us"], params["bank_g2_us"]]) * 1e-6
    c = np.diag([params["bank_c1_ff"], params["bank_c2_ff"]]) * 1e-15
    return Bank(g, c)


def wiring_of(params, estimate=WIRE_ESTIMATE):
    """Half-circuit wiring capacitance between the nodes (F): the core's extraction, else the estimate."""
    if WIRING[0] not in params:
        return np.diag([estimate if node in X1 else 0.0 for node in NODES])
    size = len(NODES)
    return np.array([[params[WIRING[size * i + j]] for j in range(size)] for i in range(size)]) * 1e-15


def resonator_block(params):
    """The resonator without its two trim banks, which its measured ports include."""
    g, c = two_port(params, "res")
    bank = bank_of(params)
    k3 = np.array([[params[f"res_k3_{i}{j}_ua"] for j in "12"] for i in "12"]) * 1e-6
    noise = np.array([params["res_noise1_pa"], params["res_noise2_pa"]]) * 1e-12
    return Block(g - bank.g, c - bank.c, k3, noise)


def unit_block(params):
    # the gate port has no cubic term and no noise of its own
    g, c = two_port(params, "unit")
    k3 = np.array([[0.0, 0.0], [params["unit_k3_21_ua"], params["unit_k3_22_ua"]]]) * 1e-6
    noise = np.array([0.0, params["unit_noise_pa"]]) * 1e-12
    return Block(g, c, k3, noise)


@dataclass(frozen=True)
class Ladder:
    """The filter as instances of blocks, with the pins of the model tuning.

    scale multiplies every transconductance (VTUNE_F), loss is a conductance added to every node
    (VTUNE_Q) and shorts lists the X1 nodes whose test switch is on. The feed-forward
    capacitances, cubic terms, noise and trim banks stay as measured, so a tuned ladder serves
    for its response only.
    """

    resonators: dict
    banks: dict
    units: dict
    gate: Block
    x1_g: float
    x1_c: float
    wiring: np.ndarray
    fixed_load: float = FIXED_LOAD
    table: tuple = UNITS
    scale: float = 1.0
    loss: float = 0.0
    shorts: tuple = ()

    @classmethod
    def from_params(cls, params, fixed_load=FIXED_LOAD, wire_estimate=WIRE_ESTIMATE, table=UNITS):
        resonator = resonator_block(params)
        bank = bank_of(params)
        unit = unit_block(params)
        return cls(resonators={name: resonator for name in RESONATORS},
                   banks={name: bank for name in RESONATORS},
                   units={instance.name: unit for instance in table},
                   gate=unit,
                   x1_g=params["x1_g_us"] * 1e-6,
                   x1_c=params["x1_c_ff"] * 1e-15,
                   wiring=wiring_of(params, wire_estimate),
                   fixed_load=fixed_load,
                   table=table)

    def scaled(self, g):
        return g * np.array([[1.0, self.scale], [self.scale, 1.0]])

    def network(self):
        index = {node: number for number, node in enumerate(NODES)}
        size = len(NODES)
        G = np.zeros((size, size))
        C = np.zeros((size, size))
        bg = np.zeros(size)
        bc = np.zeros(size)

        # resonators
        for name, ports in RESONATORS.items():
            block = self.resonators[name]
            pair = np.ix_([index[node] for node in ports], [index[node] for node in ports])
            G[pair] += self.scaled(block.g) + self.banks[name].g
            C[pair] += block.c + self.banks[name].c

        # units
        for unit in self.table:
            block = self.units[unit.name]
            g, c = self.scaled(block.g), block.c
            sign = unit.source_sign * unit.target_sign
            target = index[unit.target]
            G[target, target] += g[1, 1]
            C[target, target] += c[1, 1]
            if unit.source is None:
                continue
            if unit.source == GATE:
                bg[target] -= sign * g[1, 0]
                bc[target] -= sign * c[1, 0]
                continue
            source = index[unit.source]
            G[source, source] += g[0, 0]
            C[source, source] += c[0, 0]
            G[target, source] += sign * g[1, 0]
            C[target, source] += sign * c[1, 0]
            G[source, target] += sign * g[0, 1]
            C[source, target] += sign * c[0, 1]

        # gate dummies, switch and detector, fixed load
        for node in GATE_DUMMIES:
            G[index[node], index[node]] += self.gate.g[0, 0]
            C[index[node], index[node]] += self.gate.c[0, 0]
        for node in X1:
            G[index[node], index[node]] += self.x1_g
            C[index[node], index[node]] += self.x1_c + self.fixed_load
        C += self.wiring

        # tuning pins
        for node in self.shorts:
            G[index[node], index[node]] += SHORT
        G[np.diag_indices(size)] += self.loss

        return Network(G, C, bg, bc, index[OUTPUT])

    def gate_divider(self, freq):
        """Gate pair voltage per volt of source behind the input network."""
        omega = 2j * np.pi * np.asarray(freq)
        series = 1 / (SOURCE_RESISTANCE + 1 / (omega * COUPLING_CAPACITANCE))
        shunt = 1 / GATE_RESISTANCE
        for unit in self.table:
            if unit.source == GATE:
                block = self.units[unit.name]
                shunt = shunt + block.g[0, 0] + omega * block.c[0, 0]
        return series / (series + shunt)

    def noise_sources(self):
        """(node, A/rtHz) of every resonator port and every unit output."""
        index = {node: number for number, node in enumerate(NODES)}
        sources = []
        for name, ports in RESONATORS.items():
            for node, density in zip(ports, self.resonators[name].noise):
                sources.append((index[node], density))
        for unit in self.table:
            sources.append((index[unit.target], self.units[unit.name].noise[1]))
        return sources

    def cubics(self):
        """(node, control, k3) of every cubic current, with the signs of each instance."""
        index = {node: number for number, node in enumerate(NODES)}
        terms = []
        for name, ports in RESONATORS.items():
            k3 = self.resonators[name].k3
            for row, node in enumerate(ports):
                for column, control in enumerate(ports):
                    terms.append((index[node], index[control], k3[row, column]))
        for unit in self.table:
            k3 = self.units[unit.name].k3
            target = index[unit.target]
            terms.append((target, target, k3[1, 1]))
            if unit.source is not None:
                control = INPUT if unit.source == GATE else index[unit.source]
                terms.append((target, control, unit.source_sign * unit.target_sign * k3[1, 0]))
        return terms
