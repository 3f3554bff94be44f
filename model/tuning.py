from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from model.analysis import CENTRE, DELAY_STEP, group_delay
from model.ladder import NODES

ROUNDS = 2
ITERATIONS = 60

# step 1: every transconductance scaled until A alone peaks at 50 MHz
SCALE_RANGE = (0.5, 2.0)

# step 2: conductance on every node, in units of the termination, until the gain is -6.02 dB
LOSS_RANGE = (-0.25, 0.25)
TARGET_GAIN = 0.5


class TuningError(RuntimeError):
    pass


def solve(criterion, bounds, step):
    low, high = bounds
    at_low, at_high = criterion(low), criterion(high)
    if at_low * at_high > 0:
        raise TuningError(f"tuning step {step}: target not bracketed by {low:g} .. {high:g}")
    try:
        return brentq(criterion, low, high, xtol=1e-12, maxiter=ITERATIONS)
    except RuntimeError as error:
        raise TuningError(f"tuning step {step}: {error}") from None


def tilt(ladder):
    """Gain of A.X1 above 50 MHz less that below, with B and C shorted."""
    network = replace(ladder, shorts=("B1", "C1")).network()
    network = replace(network, output=NODES.index("A1"))
    response = np.abs(network.response([CENTRE - DELAY_STEP, CENTRE + DELAY_STEP]))
    return response[1] - response[0]


def centre_gain(ladder):
    return np.abs(ladder.network().response(CENTRE)[0])


def termination(ladder):
    """Conductance of one node's termination, two units tied input to output."""
    unit = ladder.gate
    return -2 * (unit.g[1, 0] + unit.g[0, 1])


def tune(ladder):
    """The ladder at the pins that the production search would find."""
    span = termination(ladder)
    for _ in range(ROUNDS):
        scale = solve(lambda value: tilt(replace(ladder, scale=value)), SCALE_RANGE, 1)
        ladder = replace(ladder, scale=scale)
        bounds = tuple(span * limit for limit in LOSS_RANGE)
        loss = solve(lambda value: centre_gain(replace(ladder, loss=value)) - TARGET_GAIN, bounds, 2)
        ladder = replace(ladder, loss=loss)

    # a negative loss gives the same magnitude as the positive one
    network = ladder.network()
    if np.any(network.poles().real >= 0):
        raise TuningError("the tuned ladder is unstable")
    if group_delay(network, CENTRE) <= 0:
        raise TuningError("the tuned ladder has a negative group delay at 50 MHz")
    return ladder
