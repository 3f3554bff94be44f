import argparse

import numpy as np

from measure.data import fail, read, show
from measure.tones import floor, mean, window


def event(t, v, start, release, end):
    """Peak response over [start, release) and residue over the last half of [release, end)."""
    settle = end - release
    final = mean(t, v, end - 0.1 * settle, end)
    response = window(t, v, start, release)[1]
    tail = window(t, v, end - 0.5 * settle, end)[1]
    return np.max(np.abs(response - final)), np.max(np.abs(tail - final))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.ringdown", description="residual ringing after input events")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--event", nargs=3, type=float, action="append", required=True,
                        metavar=("T0", "T1", "T2"))
    args = parser.parse_args(argv)

    try:
        t, v = read(args.file, "time", args.column)
        peaks, residues = zip(*(event(t, v, *times) for times in args.event))
    except (OSError, ValueError) as error:
        fail(f"ringdown: {error}")
    if min(max(peaks), max(residues)) <= floor(v):
        fail(f"ringdown: response {max(peaks):g} or residue {max(residues):g} is below the data resolution")
    show("ringdown_db", 20 * np.log10(max(residues) / max(peaks)))
    show("peak_mv", 1e3 * max(peaks))


if __name__ == "__main__":
    main()
