import numpy as np

MIN_POINTS_PER_PERIOD = 8

# wrdata keeps eight digits, so less than this fraction of the largest level is rounding
RESOLUTION = 1e-7


def window(t, v, start, stop):
    """Samples of v on a uniform grid over [start, stop)."""
    if not stop > start:
        raise ValueError(f"empty window [{start:g}, {stop:g})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    inside = t[(t >= start) & (t < stop)]
    if len(inside) < 2:
        raise ValueError(f"fewer than 2 points in [{start:g}, {stop:g})")
    step = np.median(np.diff(inside))
    if start < t[0] - 1e-6 * step or stop > t[-1] + 1e-6 * step:
        raise ValueError(f"data over [{t[0]:g}, {t[-1]:g}] does not cover [{start:g}, {stop:g})")

    # on uniform data with the window on its samples the grid is the data itself
    count = round((stop - start) / step)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def tone(t, v, freq, start, stop):
    """Complex peak amplitude of the sine at freq over [start, stop)."""
    cycles = freq * (stop - start)
    if freq <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise ValueError(f"[{start:g}, {stop:g}) holds {cycles:.9g} periods of {freq / 1e6:g} MHz, not a whole number")
    grid, samples = window(t, v, start, stop)
    if len(grid) < MIN_POINTS_PER_PERIOD * cycles:
        raise ValueError(f"{len(grid)} points for {cycles:.9g} periods of {freq / 1e6:g} MHz in [{start:g}, {stop:g})")
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def mean(t, v, start, stop):
    """DC level of v over [start, stop)."""
    return np.mean(window(t, v, start, stop)[1])


def floor(v):
    """Smallest level that the written data can resolve."""
    return RESOLUTION * np.max(np.abs(v))
