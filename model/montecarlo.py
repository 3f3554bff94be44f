from dataclasses import dataclass, replace

import numpy as np

from model.analysis import response_figures
from model.ladder import Ladder
from model.tuning import TuningError, tune

COUNT = 1000
SEED = 20250

# the specification's bandwidth window and ripple limit
BW_LIMITS = (4.25, 5.75)
RIPPLE_LIMIT = 1.5

RESONATOR_ENTRIES = [(i, j) for i in range(2) for j in range(2)]
UNIT_ENTRIES = [(1, 0), (1, 1)]


@dataclass(frozen=True)
class Sample:
    bw_mhz: float
    ripple_db: float
    tuned: bool

    def misses(self):
        return (not self.tuned or not BW_LIMITS[0] <= self.bw_mhz <= BW_LIMITS[1]
                or self.ripple_db > RIPPLE_LIMIT)


def spread(samples):
    """Standard deviation of every parameter over the mismatch samples."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} mismatch sample given, at least 2 are needed for a spread")
    return {name: np.std([sample[name] for sample in samples], ddof=1) for name in samples[0]}


def sigmas(spreads, prefix, entries):
    g = np.zeros((2, 2))
    c = np.zeros((2, 2))
    for i, j in entries:
        g[i, j] = spreads[f"{prefix}_g{i + 1}{j + 1}_us"] * 1e-6
        c[i, j] = spreads[f"{prefix}_c{i + 1}{j + 1}_ff"] * 1e-15
    return g, c


def perturbed(block, sigma, rng):
    # every draw is added to the block's own signed value, before the instance's crossing
    g_sigma, c_sigma = sigma
    return replace(block, g=block.g + g_sigma * rng.standard_normal((2, 2)),
                   c=block.c + c_sigma * rng.standard_normal((2, 2)))


def draw(nominal, spreads, rng):
    """One ladder with every resonator and every unit perturbed on its own."""
    resonator_sigma = sigmas(spreads, "res", RESONATOR_ENTRIES)
    unit_sigma = sigmas(spreads, "unit", UNIT_ENTRIES)
    resonators = {name: perturbed(block, resonator_sigma, rng) for name, block in nominal.resonators.items()}
    units = {name: perturbed(block, unit_sigma, rng) for name, block in nominal.units.items()}
    return replace(nominal, resonators=resonators, units=units)


def run(params, samples, count=COUNT, seed=SEED):
    """Bandwidth and ripple of count tuned ladders drawn around the nominal parameters."""
    nominal = Ladder.from_params(params)
    spreads = spread(samples)
    rng = np.random.default_rng(seed)
    results = []
    for _ in range(count):
        ladder = draw(nominal, spreads, rng)
        try:
            figures = response_figures(tune(ladder).network())
        except TuningError:
            results.append(Sample(np.nan, np.nan, False))
            continue
        results.append(Sample(figures["bw_mhz"], figures["ripple_db"], True))
    return results
