import argparse

import numpy as np

from measure.data import fail, read, show
from measure.tones import floor, tone


def gain_db(t, vin, vout, freq, start, stop):
    """Output over input at freq, in dB, over [start, stop)."""
    source = abs(tone(t, vin, freq, start, stop))
    response = abs(tone(t, vout, freq, start, stop))
    if source <= floor(vin) or response <= floor(vout):
        raise ValueError(f"no {freq / 1e6:g} MHz tone at the input or output in [{start:g}, {stop:g})")
    return 20 * np.log10(response / source)


def read_number(path):
    """The one finite number that a file holds."""
    with open(path) as file:
        fields = file.read().split()
    if len(fields) != 1:
        raise ValueError(f"{path}: expected one number, found {len(fields)} fields")
    value = float(fields[0])
    if not np.isfinite(value):
        raise ValueError(f"{path}: {fields[0]} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.tran", description="tone gains and rejection from a transient")
    parser.add_argument("file")
    parser.add_argument("--in", dest="source", required=True)
    parser.add_argument("--out", dest="output", required=True)
    parser.add_argument("--tone", nargs=3, type=float, action="append", required=True,
                        metavar=("FREQ", "START", "STOP"))
    small_signal = parser.add_mutually_exclusive_group(required=True)
    small_signal.add_argument("--ac-gain-db", type=float)
    small_signal.add_argument("--ac-gain-file", help="a file holding the small-signal gain in dB, as the deck wrote it")
    args = parser.parse_args(argv)
    if len(args.tone) < 2:
        parser.error("give the passband tone and at least one stopband tone")

    try:
        ac_gain_db = args.ac_gain_db if args.ac_gain_file is None else read_number(args.ac_gain_file)
        t, vin, vout = read(args.file, "time", args.source, args.output)
        gains = [gain_db(t, vin, vout, freq, start, stop) for freq, start, stop in args.tone]
    except (OSError, ValueError) as error:
        fail(f"tran: {error}")
    passband = gains[0]
    show("gain_db", passband)
    show("reject_db", min(passband - gain for gain in gains[1:]))
    show("startup_err_db", abs(passband - ac_gain_db))


if __name__ == "__main__":
    main()
