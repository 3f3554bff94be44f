import argparse

from curves import COLOURS, axes, save
from measure.data import read
from run_data import CORNERS, RunError, corner_folder, fail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_response", description="filter_ac gain or group delay at each corner")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--out", required=True)
    parser.add_argument("--delay", action="store_true", help="group delay in place of gain")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--run-name", default="")
    args = parser.parse_args(argv)

    column, label = ("delay_ns", "group delay (ns)") if args.delay else ("gain_db", "gain (dB)")
    figure, axis = axes()
    for corner in args.corners.split(","):
        try:
            path = corner_folder(args.run, "filter_ac", corner) / "response.dat"
            freq, values = read(path, "freq_mhz", column)
        except (RunError, OSError, ValueError) as error:
            fail(f"plot_response: {error}")
        axis.plot(freq, values, label=corner, color=COLOURS.get(corner), linewidth=1)

    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(label)
    axis.set_xlim(40, 60)
    if args.delay:
        axis.set_ylim(bottom=0)
    else:
        axis.set_ylim(-60, 0)
    title = "filter_ac group delay" if args.delay else "filter_ac response"
    save(figure, axis, args.out, f"{title}, extracted core\n{args.run_name or args.run}")


if __name__ == "__main__":
    main()
