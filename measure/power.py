import argparse

import numpy as np

from measure.data import fail, read, show
from measure.tones import mean


def supply_power(t, pairs, start, stop):
    """Average power delivered by voltage sources over [start, stop), from (volts, amps) pairs.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers
    power shows a negative current."""
    if not pairs:
        raise ValueError("no supply given")
    total = np.zeros_like(t)
    for volts, amps in pairs:
        total -= volts * amps
    return mean(t, total, start, stop)


def supply_pair(text):
    node, _, current = text.partition(":")
    if not node or not current:
        raise argparse.ArgumentTypeError(f"{text!r} is not VOLTAGE_COLUMN:CURRENT_COLUMN")
    return node, current


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.power", description="average power from the supplies")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--supply", type=supply_pair, action="append", required=True,
                        help="voltage and current columns of one source, as VOLTAGE:CURRENT")
    parser.add_argument("--figure", required=True, help="name of the printed figure, in mW")
    args = parser.parse_args(argv)

    try:
        columns = read(args.file, "time", *(name for pair in args.supply for name in pair))
        t, values = columns[0], columns[1:]
        pairs = list(zip(values[0::2], values[1::2]))
        watts = supply_power(t, pairs, args.start, args.stop)
    except (OSError, ValueError) as error:
        fail(f"power: {error}")
    if not watts > 0:
        fail(f"power: {watts:g} W delivered by the supplies; a current column has the wrong sign or is missing")
    show(args.figure, 1e3 * watts)


if __name__ == "__main__":
    main()
