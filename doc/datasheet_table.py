#!/usr/bin/env python3
"""Tables of every specification row over the corners, from the values.csv that a sign-off run leaves.

Usage: datasheet_table.py RUN_LABEL [VALUES.csv ...]

Rewrites the part of doc/datasheet.md (least, typical and greatest) and of README.md (each corner) between
their table markers. Without files it reads build/signoff/qdiv/spec/values.csv and
build/signoff/txpll/spec/values.csv.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
BEGIN = "<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->"
END = "<!-- end summary -->"
CONFIGS = ("qdiv", "txpll")
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")

NETLISTS = {"layout": "extracted layout", "configured": "no netlist"}


class TableError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration, in the order of its locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    return limits.get("spec", []) + own.get("spec", [])


def corner_of(where):
    """The corner of a value's place: 'ss_cold', 'ss_cold seed 3' and the like for a mismatch sample, or
    'ss_cold, 3sigma of 8 samples' for a row judged on the statistic of its samples."""
    for name in sorted(CORNERS, key=len, reverse=True):
        if where == name or any(where.startswith(name + mark) for mark in (" ", "/", ":", ",")):
            return name
    raise TableError(f"unknown place {where!r}")


def config_of(path):
    """qdiv or txpll, from the run's folder (build/signoff/NAME/spec/values.csv, or NAME.sim.BENCH)."""
    folder = Path(path).resolve().parent.parent.name
    for config in CONFIGS:
        if folder == config or folder.startswith(config + "."):
            return config
    raise TableError(f"{path}: not a run of {' or '.join(CONFIGS)}")


def read_values(paths):
    """{(config, row): [(corner, value, netlist)]}"""
    values = {}
    for path in paths:
        config = config_of(path)
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where, value and netlist columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise TableError(f"{path}: value {record['value']!r} of row {record['row']}") from None
                values.setdefault((config, record["row"]), []).append(
                    (corner_of(record["where"]), value, record["netlist"]))
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} min"
    return f"{row['max']:g} max"


def run_text(row, found):
    bench = row["figure"].split(".")[0]
    netlists = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in found})
    return f"{bench}, {', '.join(netlists)}" if netlists else "no figure in this run"


def number(value):
    return f"{value:.6g}"


def table(values):
    lines = ["| row | min | typical (tt) | max | limit | unit | corners | conditions | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        for row in rows_of(config):
            name = row["name"]
            found = values.get((config, name), [])
            limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
            corners = ", ".join(row.get("corners", CORNERS))
            if not found:
                lines.append(f"| {name} | | | | {limit} | {row.get('unit', '')} | {corners} | {row['about']} | "
                             f"no figure in this run |")
                continue
            typical = [value for corner, value, _ in found if corner == "tt"]
            typical_text = number(typical[0]) if len(typical) == 1 else (
                f"{number(min(typical))} to {number(max(typical))}" if typical else "")
            lines.append(f"| {name} | {number(min(v for _, v, _ in found))} | {typical_text} | "
                         f"{number(max(v for _, v, _ in found))} | {limit} | {row.get('unit', '')} | {corners} | "
                         f"{row['about']} | {config}: {run_text(row, found)} |")
    return "\n".join(lines)


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if len(values) == 1 else f"{number(low)} to {number(high)}"


def corner_table(values):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | run |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for config in CONFIGS:
        for row in rows_of(config):
            found = values.get((config, row["name"]), [])
            limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
            cells = [spread([value for corner, value, _ in found if corner == name]) for name in CORNERS]
            run = f"{config}: {run_text(row, found)}"
            lines.append(f"| {row['name']} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {run} |")
    return "\n".join(lines)


def rewrite(path, body):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{path.name} needs exactly one pair of summary markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n\n{body}\n\n{END}{tail}")


def main(label, paths):
    paths = paths or [ROOT / "build" / "signoff" / config / "spec" / "values.csv" for config in CONFIGS]
    for path in paths:
        if not Path(path).is_file():
            raise TableError(f"{path} is missing")
    values = read_values(paths)
    rewrite(DATASHEET, f"Figures of {label}.\n\n{table(values)}")
    rewrite(README, f"Figures of {label}. Rows with mismatch give the spread of their 8 samples.\n\n{corner_table(values)}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[2])
    try:
        main(sys.argv[1], sys.argv[2:])
    except TableError as error:
        raise SystemExit(f"datasheet_table: {error}")
