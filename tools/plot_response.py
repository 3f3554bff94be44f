"""Filter response plot from the response.dat that the filter_ac bench writes."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.data import fail, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_response")
    parser.add_argument("data", nargs="+", help="response.dat files, one per corner folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="filter_ac, extracted resonator")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for path in args.data:
        try:
            freq, gain = read(path, "freq_mhz", "gain_db")
        except (OSError, ValueError) as error:
            fail(f"plot_response: {error}")
        corner = path.rstrip("/").split("/")[-2]
        axis.plot(freq, gain, label=corner, linewidth=1)

    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
