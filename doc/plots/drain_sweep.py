"""Phase noise at 10 kHz and 1 MHz against the drain resistor, from the table in the drain sweep's notes.

Usage: drain_sweep.py NOTES.md OUTPUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TABLE_START = "<!-- sweep table -->"
TABLE_END = "<!-- end of sweep table -->"
COLUMNS = 11
CHOSEN_OHMS = 51


def table_lines(text):
    if TABLE_START not in text or TABLE_END not in text:
        raise SystemExit("no sweep table in the notes")
    body = text.split(TABLE_START, 1)[1].split(TABLE_END, 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip().startswith("|")]


def sweep_corner(text):
    body = text.split(TABLE_START, 1)[1].strip()
    if not body.startswith("Sweep at "):
        raise SystemExit("the sweep table has no caption")
    return body[len("Sweep at "):].split(",", 1)[0]


def read_rows(notes):
    lines = table_lines(Path(notes).read_text())
    if len(lines) < 3:
        raise SystemExit(f"{notes}: the sweep table has no rows")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != COLUMNS:
            raise SystemExit(f"{notes}: a row has {len(cells)} cells, not {COLUMNS}: {line}")
        if cells[-1] != "ok":
            continue
        try:
            rows.append({"ohms": float(cells[0]), "cap": float(cells[2]), "pn_10k": float(cells[5]),
                         "pn_1m": float(cells[7])})
        except ValueError:
            raise SystemExit(f"{notes}: unreadable row: {line}") from None
    if not rows:
        raise SystemExit(f"{notes}: no measured rows in the sweep table")
    return rows


def main(notes, output):
    rows = read_rows(notes)
    corner = sweep_corner(Path(notes).read_text())
    figure, (close, far) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=80)
    for cap in sorted({row["cap"] for row in rows}):
        points = sorted((row for row in rows if row["cap"] == cap), key=lambda row: row["ohms"])
        label = "no added drain C" if not cap else f"{cap:.0f} fF added on each nFET drain"
        close.plot([row["ohms"] for row in points], [row["pn_10k"] for row in points], "o-", label=label)
        far.plot([row["ohms"] for row in points], [row["pn_1m"] for row in points], "o-", label=label)
    close.set_ylabel("L(10 kHz) (dBc/Hz)")
    far.set_ylabel("L(1 MHz) (dBc/Hz)")
    far.set_xlabel("drain resistor, nFET side (ohm)")
    close.set_title(f"oscillator phase noise against R at {corner}, ISF and .noise estimate", fontsize=10)
    for axis in (close, far):
        axis.axvline(CHOSEN_OHMS, color="grey", linestyle=":", linewidth=1, label="chosen R")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.splitlines()[-1])
    main(*sys.argv[1:])
