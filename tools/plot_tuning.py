import argparse

from curves import axes, save
from run_data import CORNERS, RunError, corner_folder, fail, figure, load_config, spec_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_tuning", description="tuning pin voltages that filter_ac found at each corner")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/ladder_bpf.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--run-name", default="")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    try:
        rows = spec_rows(load_config(args.config))
        pins = rows["tune_f"]["min"], rows["tune_f"]["max"]
        margins = rows["tune_f_margin"]["min"], rows["tune_f_margin"]["max"]
        folders = [corner_folder(args.run, "filter_ac", corner) for corner in corners]
        tune_f = [figure(folder, "vtune_f") for folder in folders]
        tune_q = [figure(folder, "vtune_q") for folder in folders]
    except KeyError as error:
        fail(f"plot_tuning: {args.config}: no limit {error} on the tuning rows")
    except RunError as error:
        fail(f"plot_tuning: {error}")

    plot, axis = axes()
    places = range(len(corners))
    axis.plot([x - 0.08 for x in places], tune_f, "o", label="VTUNE_F", color="C0")
    axis.plot([x + 0.08 for x in places], tune_q, "s", label="VTUNE_Q", color="C3")
    for value in pins:
        axis.axhline(value, color="k", linewidth=1)
    for value in margins:
        axis.axhline(value, color="k", linewidth=0.8, linestyle="--")
    axis.plot([], [], "k-", linewidth=1, label=f"pin range {pins[0]:.2f} to {pins[1]:.2f} V")
    axis.plot([], [], "k--", linewidth=0.8, label=f"margins {margins[0]:.2f} and {margins[1]:.2f} V")

    axis.set_xticks(list(places), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylim(pins[0] - 0.1, pins[1] + 0.2)
    axis.set_ylabel("tuning voltage (V)")
    save(plot, axis, args.out, f"filter_ac tuning search, extracted core\n{args.run_name or args.run}",
         loc="upper center", ncol=4)


if __name__ == "__main__":
    main()
