import argparse

from curves import COLOURS, axes, save
from measure.data import read
from run_data import CORNERS, RunError, corner_folder, corner_of, fail, read_csv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_noise", description="filter_noise output density at each corner")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--model", nargs="*", default=[], help="model records noise_CORNER.csv (freq_mhz, density_nv)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--run-name", default="")
    args = parser.parse_args(argv)

    plot, axis = axes()
    for corner in args.corners.split(","):
        try:
            path = corner_folder(args.run, "filter_noise", corner) / "noise.dat"
            freq, density = read(path, "freq_mhz", "density_nv")
        except (RunError, OSError, ValueError) as error:
            fail(f"plot_noise: {error}")
        axis.plot(freq, density, label=corner, color=COLOURS.get(corner), linewidth=1)

    for path in args.model:
        try:
            corner = corner_of(path, "noise")
            freq, density = read_csv(path, "freq_mhz", "density_nv")
        except RunError as error:
            fail(f"plot_noise: {error}")
        axis.plot(freq, density, color=COLOURS[corner], linewidth=1, linestyle="--")
    if args.model:
        axis.plot([], [], "k--", linewidth=1, label="model")
        axis.set_xlim(40, 60)

    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (nV/$\\sqrt{Hz}$)")
    axis.set_ylim(bottom=0)
    source = "extracted core, and the model" if args.model else "extracted core"
    save(plot, axis, args.out, f"filter_noise output density, {source}\n{args.run_name or args.run}")


if __name__ == "__main__":
    main()
