import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.network import im3_dbc, integrated, output_noise, third_order

GRID = np.linspace(40e6, 60e6, 8001)
CENTRE = 50e6
DELAY_STEP = 0.1e6
NOISE_BAND = np.linspace(47.5e6, 52.5e6, 101)
TONES = (49.5e6, 50.5e6)
TONE_V = 0.1


def gain_db(network, freq):
    return 20 * np.log10(np.abs(network.response(freq)))


def response_figures(network):
    """The figures of the filter_ac testbench, on a finer grid with the edges solved for."""
    hdb = gain_db(network, GRID)
    top = int(np.argmax(hdb))
    if top in (0, len(GRID) - 1):
        raise ValueError("the response peaks at the end of 40 to 60 MHz")

    # peak between grid points
    found = minimize_scalar(lambda freq: -gain_db(network, freq)[0], bounds=(GRID[top - 1], GRID[top + 1]),
                            method="bounded", options={"xatol": 1.0})
    peak = max(hdb[top], -found.fun)
    edge = peak - 3

    above = np.flatnonzero(hdb > edge)
    first, last = above[0], above[-1]
    if first == 0 or last == len(GRID) - 1:
        raise ValueError("a -3 dB edge lies outside 40 to 60 MHz")
    crossing = lambda freq: gain_db(network, freq)[0] - edge
    low = brentq(crossing, GRID[first - 1], GRID[first], xtol=1.0)
    high = brentq(crossing, GRID[last], GRID[last + 1], xtol=1.0)

    # ripple between the outermost maxima above the edge
    inner = np.arange(1, len(GRID) - 1)
    maxima = inner[(hdb[inner] > edge) & (hdb[inner] >= hdb[inner - 1]) & (hdb[inner] > hdb[inner + 1])]
    passband = hdb[maxima[0]:maxima[-1] + 1]

    ends = gain_db(network, [GRID[0], CENTRE, GRID[-1]])
    return {
        "fc_mhz": np.sqrt(low * high) / 1e6,
        "bw_mhz": (high - low) / 1e6,
        "ripple_db": passband.max() - passband.min(),
        "atten40_db": peak - ends[0],
        "atten60_db": peak - ends[2],
        "gain_db": ends[1],
        "gd_ns": group_delay(network, CENTRE) * 1e9,
    }


def group_delay(network, freq):
    response = network.response([freq - DELAY_STEP, freq + DELAY_STEP])
    return -np.angle(response[1] / response[0]) / (2 * np.pi * 2 * DELAY_STEP)


def noise_density(ladder, freq):
    """Output noise density at C.X1 in V/rtHz.

    Every resonator port and every unit output is a white current source, uncorrelated with the
    others. The test switch, the detector and the input network are left out, so the figure is
    below that of the filter_noise testbench by their share.
    """
    return output_noise(ladder.network(), ladder.noise_sources(), freq)


def noise_uv(ladder):
    return integrated(NOISE_BAND, noise_density(ladder, NOISE_BAND)) * 1e6


def im3(ladder, tone_v=TONE_V):
    """Worse third-order product of two tones of tone_v peak at the pins, in dBc at C.X1.

    Only the differential cubic terms are taken. Second-order currents that move the node common
    modes, which the next transconductor turns into third-order products, are not modelled, so
    the figure is the differential share of the transistor filter's.
    """
    drives = [tone_v * ladder.gate_divider(freq) for freq in TONES]
    first, second, lower, upper = third_order(ladder.network(), ladder.cubics(), drives, TONES)
    return im3_dbc((first, second), (lower, upper))


def integrator_phases(ladder):
    """Phase error in mrad of each integrator of resonator A at 50 MHz, X1 to X2 and X2 to X1.

    The error is the angle of Y21 (and Y12) from the real axis, positive when the feed-forward
    capacitance left after the Hughes compensation leads the transconductance.
    """
    omega = 2 * np.pi * CENTRE
    block = ladder.resonators["xa"]
    return {f"phase_{name}_mrad": 1e3 * np.arctan(omega * block.c[row, column] / block.g[row, column])
            for name, (row, column) in (("x1x2", (1, 0)), ("x2x1", (0, 1)))}


def figures(ladder, tone_v=TONE_V):
    network = ladder.network()
    result = {f"model_{name}": value for name, value in response_figures(network).items()}
    result.update({f"model_{name}": value for name, value in integrator_phases(ladder).items()})
    result["model_noise_uv"] = noise_uv(ladder)
    result["model_im3_dbc"] = im3(ladder, tone_v)
    return result
