import argparse

import numpy as np

from measure.data import fail, read, show
from measure.im3 import levels
from measure.tones import floor, tone


def relative_im3(t, v, reference, f1, f2, start, stop):
    """Worse third-order product of v in dB of the weaker fundamental of reference."""
    weaker = levels(t, reference, f1, f2, start, stop)[0]
    worse = levels(t, v, f1, f2, start, stop)[1]
    if weaker <= floor(reference):
        raise ValueError(f"the reference fundamental ({weaker:g}) is below the data resolution")
    if worse <= floor(v):
        raise ValueError(f"the products ({worse:g}) are below the data resolution")
    return 20 * np.log10(worse / weaker)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.im3_parts",
                                     description="third-order products of several currents against one fundamental")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--part", nargs=3, action="append", required=True, metavar=("NAME", "COLUMN", "REFERENCE"),
                        help="print NAME_dbc, the products of COLUMN against the fundamental of REFERENCE")
    parser.add_argument("--level", nargs=3, action="append", default=[], metavar=("NAME", "COLUMN", "FREQ"),
                        help="print NAME_mv, the peak amplitude of COLUMN at FREQ")
    args = parser.parse_args(argv)

    f1, f2 = sorted((args.f1, args.f2))
    figures = []
    try:
        for name, column, reference in args.part:
            t, v, ref = read(args.file, "time", column, reference)
            figures.append((f"{name}_dbc", relative_im3(t, v, ref, f1, f2, args.start, args.stop)))
        for name, column, freq in args.level:
            t, v = read(args.file, "time", column)
            figures.append((f"{name}_mv", 1e3 * abs(tone(t, v, float(freq), args.start, args.stop))))
    except (OSError, ValueError) as error:
        fail(f"im3_parts: {error}")
    for name, value in figures:
        show(name, value)


if __name__ == "__main__":
    main()
