import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    pass


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


# sign-off configuration

def load_config(path):
    """The configuration with its included files, included rows first."""
    path = Path(path)
    try:
        with open(path, "rb") as file:
            own = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    included = own.pop("include", [])
    config = {}
    parts = []
    for name in [included] if isinstance(included, str) else included:
        # paths are from the project root, or else beside the including file
        parts.append(load_config(Path(name) if Path(name).exists() else path.parent / name))
    for part in parts + [own]:
        for key, value in part.items():
            if isinstance(value, list):
                config.setdefault(key, []).extend(value)
            else:
                config.setdefault(key, value)
    return config


def spec_rows(config):
    return {row["name"]: row for row in config.get("spec", [])}


# run folders

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    return folder


def figures(folder):
    """Every 'name = value' line that a bench and its post step printed."""
    values = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise RunError(f"{folder}: no run.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    raise RunError(f"{log}: {line.strip()!r} is not a number") from None
    return values


def figure(folder, name):
    values = figures(folder)
    if name not in values:
        raise RunError(f"{folder}: no {name} in its logs")
    return values[name]


def read_values(run):
    """Rows of spec/values.csv as (row, where, value, unit) tuples."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 2):
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or None in (line.get("row"), line.get("where"), line.get("unit")):
            raise RunError(f"{path} line {number}: not a row, corner, number and unit")
        rows.append((line["row"], line["where"], value, line["unit"]))
    if not rows:
        raise RunError(f"{path}: no values")
    return rows


def read_csv(path, *names):
    """Named numeric columns of a CSV file with a header line, after any '#' comment lines."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(line for line in file if not line.startswith("#")))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if not lines:
        raise RunError(f"{path}: no data rows")
    missing = [name for name in names if name not in lines[0]]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)}")
    columns = []
    for name in names:
        try:
            column = [float(line[name]) for line in lines]
        except (TypeError, ValueError):
            column = [math.nan]
        if not all(math.isfinite(value) for value in column):
            raise RunError(f"{path}: column {name} holds a value that is not a number")
        columns.append(column)
    return columns


def corner_of(path, prefix):
    """Corner named by a record file such as noise_ss_hot.csv."""
    stem = Path(path).stem
    if not stem.startswith(prefix + "_") or stem[len(prefix) + 1:] not in CORNERS:
        raise RunError(f"{path}: name is not {prefix}_CORNER.csv for a known corner")
    return stem[len(prefix) + 1:]

