from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

# control index of a cubic term driven by the input instead of a node
INPUT = -1


@dataclass(frozen=True)
class Network:
    """Nodal equations G v + C dv/dt = bg u + bc du/dt, read at one output node."""

    G: np.ndarray
    C: np.ndarray
    bg: np.ndarray
    bc: np.ndarray
    output: int

    def admittance(self, freq):
        omega = 2j * np.pi * np.atleast_1d(freq)
        return self.G + omega[:, None, None] * self.C

    def drive(self, freq):
        omega = 2j * np.pi * np.atleast_1d(freq)
        return self.bg + omega[:, None] * self.bc

    def nodes(self, freq):
        """Node voltages per volt of input, one row per frequency."""
        return np.linalg.solve(self.admittance(freq), self.drive(freq)[..., None])[..., 0]

    def response(self, freq):
        return self.nodes(freq)[:, self.output]

    def transimpedance(self, freq):
        """Output voltage per ampere injected into each node, one row per frequency."""
        select = np.zeros(len(self.G))
        select[self.output] = 1.0
        adjoint = self.admittance(freq).transpose(0, 2, 1)
        return np.linalg.solve(adjoint, np.broadcast_to(select, (len(adjoint), len(select)))[..., None])[..., 0]

    def state_space(self):
        """A, B, Cout and D of x' = A x + B u, y = Cout x + D u.

        The state is v less the part of the input that reaches the nodes through bc, so that a
        feed-forward capacitance from the input needs no derivative of u.
        """
        A = -np.linalg.solve(self.C, self.G)
        through = np.linalg.solve(self.C, self.bc)
        B = np.linalg.solve(self.C, self.bg) + A @ through
        Cout = np.zeros(len(self.G))
        Cout[self.output] = 1.0
        return A, B, Cout, through[self.output]

    def poles(self):
        return np.linalg.eigvals(self.state_space()[0])


def output_noise(network, sources, freq):
    """Output noise density (V per root Hz) of uncorrelated white current sources (node, A per root Hz)."""
    transimpedance = network.transimpedance(freq)
    power = np.zeros(len(transimpedance))
    for node, density in sources:
        power += np.abs(transimpedance[:, node]) ** 2 * density ** 2
    return np.sqrt(power)


def integrated(freq, density):
    """Rms of a density over its frequencies, by the trapezoid rule."""
    return np.sqrt(trapezoid(density ** 2, freq))


def third_order(network, cubics, drives, freqs):
    """Output fundamentals and third-order products of two tones, by one Volterra step.

    cubics holds (node, control, k3): a current k3 v^3 into the blocks at node, with v the
    voltage of node control (or of the input for INPUT). drives holds the complex input at each
    of the two tone frequencies freqs. Returns the output at f1, f2, 2 f1 - f2 and 2 f2 - f1.
    """
    first, second = freqs
    tones = []
    for drive, freq in zip(drives, freqs):
        voltages = network.nodes(freq)[0] * drive
        tones.append(np.append(voltages, drive))

    products = []
    for strong, weak, freq in ((0, 1, 2 * first - second), (1, 0, 2 * second - first)):
        current = np.zeros(len(network.G), complex)
        for node, control, k3 in cubics:
            current[node] += 0.75 * k3 * tones[strong][control] ** 2 * np.conj(tones[weak][control])
        voltages = np.linalg.solve(network.admittance(freq)[0], -current)
        products.append(voltages[network.output])

    return tones[0][network.output], tones[1][network.output], products[0], products[1]


def im3_dbc(fundamentals, products):
    """Worse product against the weaker fundamental, in dB."""
    worse = max(abs(value) for value in products)
    weaker = min(abs(value) for value in fundamentals)
    if worse == 0:
        return -np.inf
    return 20 * np.log10(worse / weaker)
