import argparse

from curves import COLOURS, axes, save
from measure.data import read
from run_data import CORNERS, RunError, corner_folder, fail, figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_test_mode", description="test_mode detector level against tone frequency")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--run-name", default="")
    args = parser.parse_args(argv)

    plot, axis = axes()
    for corner in args.corners.split(","):
        try:
            folder = corner_folder(args.run, "test_mode", corner)
            freq, level = read(folder / "levels.dat", "freq_mhz", "level")
            fpeak = figure(folder, "fpeak_mhz")
            peak = figure(folder, "peak_mv")
        except (RunError, OSError, ValueError) as error:
            fail(f"plot_test_mode: {error}")
        colour = COLOURS.get(corner)
        axis.plot(freq, 1e3 * level, "o-", label=corner, color=colour, linewidth=1, markersize=3)
        axis.plot([fpeak], [peak], "x", color=colour, markersize=8)

    axis.plot([], [], "kx", label="fitted peak")
    axis.set_xlabel("tone frequency (MHz)")
    axis.set_ylabel("DETP - DETN (mV)")
    axis.set_ylim(bottom=0)
    save(plot, axis, args.out, f"test_mode detector level, extracted core\n{args.run_name or args.run}")


if __name__ == "__main__":
    main()
