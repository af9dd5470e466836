#!/usr/bin/env python3
"""Summary table of every specification row over the corners, from the values.csv that a sign-off run leaves.

Usage: datasheet_table.py RUN_LABEL [VALUES.csv ...]

Rewrites the part of doc/datasheet.md between its two table markers. Without files it reads
build/signoff/qdiv/spec/values.csv and build/signoff/txpll/spec/values.csv.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- begin summary: written by doc/datasheet_table.py from a sign-off run's values.csv -->"
END = "<!-- end summary -->"
CONFIGS = ("qdiv", "txpll")
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")

# benches that simulate the drawn divider's extraction in signoff/txpll.toml
EXTRACTED = {"divider", "qdiv", "dcc", "loop", "lock", "cycles"}
MODEL_ONLY = {"logic"}


class TableError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration, in the order of its locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    return limits.get("spec", []) + own.get("spec", [])


def corner_of(where):
    """The corner of a value's place: 'ss_cold', or 'ss_cold seed 3' and the like for a mismatch sample."""
    for name in sorted(CORNERS, key=len, reverse=True):
        if where == name or where.startswith(name + " ") or where.startswith(name + "/") or where.startswith(name + ":"):
            return name
    raise TableError(f"unknown place {where!r}")


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise TableError(f"{path}: value {record['value']!r} of row {record['row']}") from None
                values.setdefault(record["row"], []).append((corner_of(record["where"]), value))
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} min"
    return f"{row['max']:g} max"


def run_text(row):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_ONLY:
        return f"{bench}, logic in Icarus"
    if bench in EXTRACTED:
        return f"{bench}, schematic with the divider extracted"
    return f"{bench}, schematic"


def number(value):
    return f"{value:.4g}"


def table(values):
    lines = ["| row | min | typical (tt) | max | limit | unit | corners | conditions | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        for row in rows_of(config):
            name = row["name"]
            found = values.get(name, [])
            limit = limit_text(row) + (", stretch" if row.get("stretch") else "")
            corners = ", ".join(row.get("corners", CORNERS))
            if not found:
                lines.append(f"| {name} | | | | {limit} | {row.get('unit', '')} | {corners} | {row['about']} | "
                             f"no figure in this run |")
                continue
            typical = [value for corner, value in found if corner == "tt"]
            typical_text = number(typical[0]) if len(typical) == 1 else (
                f"{number(min(typical))} to {number(max(typical))}" if typical else "")
            lines.append(f"| {name} | {number(min(v for _, v in found))} | {typical_text} | "
                         f"{number(max(v for _, v in found))} | {limit} | {row.get('unit', '')} | {corners} | "
                         f"{row['about']} | {run_text(row)} |")
    return "\n".join(lines)


def main(label, paths):
    paths = paths or [ROOT / "build" / "signoff" / config / "spec" / "values.csv" for config in CONFIGS]
    for path in paths:
        if not Path(path).is_file():
            raise TableError(f"{path} is missing")
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the datasheet needs exactly one pair of summary markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = f"{BEGIN}\n\nFigures of {label}.\n\n{table(read_values(paths))}\n\n{END}"
    DATASHEET.write_text(head + body + tail)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.splitlines()[2])
    try:
        main(sys.argv[1], sys.argv[2:])
    except TableError as error:
        raise SystemExit(f"datasheet_table: {error}")
