import argparse
from collections import defaultdict
from pathlib import Path

from run_data import RunError, fail, load_config, read_values

# what each bench simulates: every filter bench has the resonator as extracted from its layout and
# the other blocks as schematics, and the block benches measure a schematic block at that tuning
SOURCES = {
    "resonator": "extracted core",
    "filter_ac": "extracted core",
    "filter_noise": "extracted core",
    "filter_im3": "extracted core",
    "filter_tran": "extracted core",
    "filter_step": "extracted core",
    "test_mode": "extracted core",
    "pin_grid": "extracted core",
    "ota": "schematic blocks, extracted core",
    "switch": "schematic",
    "detector": "schematic",
    "model": "model against extracted core",
}

# figures of a filter bench that come from the schematic blocks beside the filter
FIGURE_SOURCES = {
    "filter_ac.gm_ratio": "schematic blocks, extracted core",
    "filter_ac.trim_loss_top_pct": "schematic blocks, extracted core",
}


def number(value):
    return f"{value:#.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = f"{text} {row.get('unit', '')}".rstrip()
    if "corners" in row:
        text += " at " + ", ".join(row["corners"])
    return text


def margin(value, row):
    """Distance inside the limits, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(values, row):
    """(where, value) with the least margin, the first of equals."""
    return min(values, key=lambda item: margin(item[1], row))


def place(values, where):
    if len(values) > 1 and len({value for _, value in values}) == 1:
        return "every sample" if "sample" in values[0][0] else "every corner"
    return where


def open_rows(path, config_name):
    """{row: reason} of the rows of this configuration's spec that signoff/pending holds open."""
    rows = {}
    if not Path(path).exists():
        return rows
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config_name and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def table(config, values, run_name, pending=None):
    benches = {bench["name"] for bench in config.get("bench", [])}
    by_row = defaultdict(list)
    for row, where, value, _ in values:
        by_row[row].append((where, value))
    typical_of_figure = {}
    for row in config["spec"]:
        for where, value in by_row.get(row["name"], []):
            if where == "tt":
                typical_of_figure.setdefault(row["figure"], value)

    lines = []
    for row in config["spec"]:
        name = row["name"]
        if "min" not in row and "max" not in row:
            raise RunError(f"row {name} has no limit")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise RunError(f"row {name}: no source known for bench {bench}")
        found = by_row.get(name, [])
        if found:
            where, value = worst(found, row)
            typical = dict(found).get("tt", typical_of_figure.get(row["figure"]))
            status = "met" if margin(value, row) >= 0 else "missed"
            cells = [number(typical) if typical is not None else "", number(value), place(found, where)]
        elif bench not in benches:
            status = "not measured"
            cells = ["", "", ""]
        elif name in (pending or {}):
            status = "open, not measured (signoff/pending)"
            cells = ["", "", ""]
        else:
            raise RunError(f"row {name} has no values in the run")
        if row.get("stretch"):
            status += " (stretch)"
        source = FIGURE_SOURCES.get(row["figure"], SOURCES[bench])
        lines.append([f"``{name}``", row.get("about", ""), limit_text(row), *cells, source, status])

    header = ["Row", "Parameter", "Limit", "Typical (tt)", "Worst", "Where", "Source", "Status"]
    text = [f".. list-table:: Electrical characteristics, {run_name}", "   :header-rows: 1",
            "   :widths: 14 34 14 8 8 10 14 10", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}".rstrip() for cell in line[1:])
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_table", description="results table of a sign-off run")
    parser.add_argument("run", help="sign-off run folder, the one that holds spec/values.csv")
    parser.add_argument("--config", default="signoff/ladder_bpf.toml")
    parser.add_argument("--run-name", required=True, help="caption, such as the CI run of a commit")
    parser.add_argument("--pending", default="signoff/pending", help="open items, whose rows may lack values")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        name = config.get("name", Path(args.config).stem)
        body = table(config, read_values(args.run), args.run_name, open_rows(args.pending, name))
    except RunError as error:
        fail(f"datasheet_table: {error}")
    comment = f".. Generated by make datasheet (tools/datasheet_table.py) from the run in {args.run} ({args.run_name})."
    Path(args.out).write_text(f"{comment} Edits are lost.\n\n{body}")


if __name__ == "__main__":
    main()
