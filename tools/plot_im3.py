import argparse

from curves import COLOURS, axes, save
from run_data import CORNERS, RunError, corner_of, fail, load_config, read_csv, read_values, spec_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_im3", description="IM3 against tone amplitude")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--model", nargs="*", default=[], help="model records im3_CORNER.csv (tone_mv, im3_dbc)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/ladder_bpf.toml")
    parser.add_argument("--tone-mv", type=float, default=100, help="tone amplitude of filter_im3, peak per tone")
    parser.add_argument("--run-name", default="")
    args = parser.parse_args(argv)

    try:
        limit = spec_rows(load_config(args.config))["im3"]["max"]
        points = {where: value for row, where, value, unit in read_values(args.run) if row == "im3"}
    except KeyError:
        fail(f"plot_im3: {args.config}: no row im3 with a maximum")
    except RunError as error:
        fail(f"plot_im3: {error}")
    if not points:
        fail(f"plot_im3: {args.run}: no values of row im3")

    plot, axis = axes()
    for path in args.model:
        try:
            corner = corner_of(path, "im3")
            tone, im3 = read_csv(path, "tone_mv", "im3_dbc")
        except RunError as error:
            fail(f"plot_im3: {error}")
        axis.plot(tone, im3, color=COLOURS[corner], linewidth=1, linestyle="--")
    for corner in CORNERS:
        if corner in points:
            axis.plot([args.tone_mv], [points[corner]], "o", color=COLOURS[corner], label=corner)
    if args.model:
        axis.plot([], [], "k--", linewidth=1, label="model")
    axis.axhline(limit, color="k", linewidth=1)
    axis.plot([], [], "k-", linewidth=1, label=f"limit {limit:g} dBc")

    axis.set_xscale("log")
    axis.set_xlim(10, 200)
    axis.set_xticks([10, 20, 50, 100, 200], ["10", "20", "50", "100", "200"])
    axis.set_xlabel("tone amplitude (mV peak per tone)")
    axis.set_ylabel("IM3 (dBc)")
    source = "filter_im3 (extracted core, points) and the model (lines)" if args.model else "filter_im3, extracted core"
    save(plot, axis, args.out, f"IM3, {source}\n{args.run_name or args.run}")


if __name__ == "__main__":
    main()
