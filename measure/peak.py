import argparse

import numpy as np

from measure.data import fail, read, show


def parabola(x, y):
    """Curvature, vertex and vertex value of the parabola through three points."""
    slope = (y[1] - y[0]) / (x[1] - x[0])
    curvature = ((y[2] - y[1]) / (x[2] - x[1]) - slope) / (x[2] - x[0])
    vertex = (x[0] + x[1]) / 2 - slope / (2 * curvature)
    return curvature, vertex, y[0] + slope * (vertex - x[0]) + curvature * (vertex - x[0]) * (vertex - x[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.peak", description="parabolic peak of a stepped-tone detector sweep")
    parser.add_argument("file")
    parser.add_argument("--freq", required=True, help="column of tone frequencies in MHz")
    parser.add_argument("--level", required=True, help="column of detector levels in V")
    args = parser.parse_args(argv)

    try:
        freq, level = read(args.file, args.freq, args.level)
    except (OSError, ValueError) as error:
        fail(f"peak: {error}")
    order = np.argsort(freq)
    freq, level = freq[order], level[order]
    if np.any(np.diff(freq) == 0):
        fail("peak: a frequency is repeated in the sweep")
    top = int(np.argmax(level))
    if top in (0, len(freq) - 1):
        fail(f"peak: largest level {level[top]:g} V is at the end of the sweep ({freq[top]:g} MHz)")

    curvature, fpeak, peak = parabola(freq[top - 1:top + 2], level[top - 1:top + 2])
    if not curvature < 0:
        fail(f"peak: curvature {curvature:g} V/MHz2 at {freq[top]:g} MHz is not negative")

    # the rows judge the level and the edges; a peak of no level has no edge ratio
    edge = max(level[0], level[-1])
    if not (peak > 0 and edge > 0):
        fail(f"peak: edge ratio of {peak:g} V over {edge:g} V has no dB value")
    show("peak_mv", 1e3 * peak)
    show("edge_db", 20 * np.log10(peak / edge))
    show("fpeak_mhz", fpeak)


if __name__ == "__main__":
    main()
