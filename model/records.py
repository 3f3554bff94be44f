import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model import __version__
from model.analysis import im3, noise_density
from model.ladder import Ladder
from model.montecarlo import BW_LIMITS, COUNT, RIPPLE_LIMIT, SEED, run
from model.params import read_params

TONES_MV = np.linspace(10, 200, 20)
NOISE_FREQS = np.linspace(40e6, 60e6, 201)


def corner_path(text):
    match = re.fullmatch(r"(\w+)=(.+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PATH")
    return match[1], match[2]


def write(path, inputs, columns, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as file:
        file.write(f"# model {__version__}, parameters from {' '.join(str(name) for name in inputs)}\n")
        file.write(",".join(columns) + "\n")
        for row in rows:
            file.write(",".join(f"{value:.6g}" for value in row) + "\n")


def ladders(args):
    """Every corner's ladder, read before any record is written."""
    found = [(corner, path, Ladder.from_params(read_params(path))) for corner, path in args.corners]
    args.out.mkdir(parents=True, exist_ok=True)
    return found


def im3_record(args):
    for corner, path, ladder in ladders(args):
        rows = [(tone, im3(ladder, tone / 1e3)) for tone in TONES_MV]
        write(args.out / f"im3_{corner}.csv", [path], ["tone_mv", "im3_dbc"], rows)


def noise_record(args):
    for corner, path, ladder in ladders(args):
        density = noise_density(ladder, NOISE_FREQS)
        write(args.out / f"noise_{corner}.csv", [path], ["freq_mhz", "density_nv"],
              zip(NOISE_FREQS / 1e6, density * 1e9))


def worst(values, low, high):
    """The value with the least margin to the window [low, high]."""
    margins = np.minimum(values - low, high - values)
    return values[np.argmin(margins)]


def montecarlo_record(args):
    if args.count < 1:
        raise ValueError(f"--count {args.count}: at least one ladder is needed")
    samples = [read_params(path) for path in args.samples]
    results = run(read_params(args.nominal), samples, args.count, args.seed)
    rows = [(number, result.bw_mhz, result.ripple_db, int(result.tuned)) for number, result in enumerate(results)]
    write(args.out, [args.nominal, *args.samples], ["sample", "bw_mhz", "ripple_db", "tuned"], rows)

    tuned = [result for result in results if result.tuned]
    bw = np.array([result.bw_mhz for result in tuned])
    ripple = np.array([result.ripple_db for result in tuned])
    print(f"count = {len(results)}")
    print(f"untuned = {len(results) - len(tuned)}")
    if tuned:
        print(f"bw_worst_mhz = {worst(bw, *BW_LIMITS):.6g}")
        print(f"bw_sigma_mhz = {np.std(bw, ddof=1) if len(bw) > 1 else 0.0:.6g}")
        print(f"ripple_worst_db = {ripple.max():.6g}")
        print(f"ripple_sigma_db = {np.std(ripple, ddof=1) if len(ripple) > 1 else 0.0:.6g}")
    print(f"bw_low_limit_mhz = {BW_LIMITS[0]:g}")
    print(f"bw_high_limit_mhz = {BW_LIMITS[1]:g}")
    print(f"ripple_limit_db = {RIPPLE_LIMIT:g}")
    print(f"misses = {sum(result.misses() for result in results)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.records", description="model records too long for CI")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("im3", help="IM3 against tone level, 10 to 200 mV per tone")
    command.add_argument("--out", type=Path, required=True, help="folder for im3_CORNER.csv")
    command.add_argument("corners", type=corner_path, nargs="+", metavar="CORNER=PATH")
    command.set_defaults(record=im3_record)

    command = commands.add_parser("noise", help="output noise density from 40 to 60 MHz")
    command.add_argument("--out", type=Path, required=True, help="folder for noise_CORNER.csv")
    command.add_argument("corners", type=corner_path, nargs="+", metavar="CORNER=PATH")
    command.set_defaults(record=noise_record)

    command = commands.add_parser("montecarlo", help="bandwidth and ripple of tuned mismatch ladders")
    command.add_argument("--nominal", required=True)
    command.add_argument("--out", type=Path, required=True)
    command.add_argument("--count", type=int, default=COUNT)
    command.add_argument("--seed", type=int, default=SEED)
    command.add_argument("samples", nargs="+", metavar="SAMPLE_PATH")
    command.set_defaults(record=montecarlo_record)

    args = parser.parse_args(argv)
    try:
        args.record(args)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
