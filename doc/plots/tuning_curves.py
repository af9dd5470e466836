"""Tuning curves of every band at tt and the two process extremes, from the oscillator bench's own staircase runs.

With --last the curves come from the csv files that the last runs left in build/run/.

Usage: tuning_curves.py [--last] OUTPUT.png [CORNER ...]
"""
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from benches.site import Site  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def measure(corner):
    """Every band's curve at one corner, kept as a csv in the corner's run folder."""
    site = Site("vco", corner, tag="tuning")
    curves = vco.tuning_curves(site, list(vco.BANDS), vco.control_points(site.vdd))
    path = site.dir / "tuning_curves.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_hz", "amplitude_v"])
        for band, curve in sorted(curves.items()):
            for point in sorted(curve):
                writer.writerow([band, *point])
    (site.dir / "commit").write_text(head() + "\n")
    print(f"{corner}: {site.cpu_total():.0f} CPU s, {path}", file=sys.stderr)
    return curves


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"


def last(corner):
    path = ROOT / "build" / "run" / f"vco-{corner}-tuning" / "tuning_curves.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run without --last first")
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append(
                (float(row["vctrl_v"]), float(row["freq_hz"]), float(row["amplitude_v"])))
    return curves


def main(output, corners, reuse):
    commits = set()
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(7.2, 3.6), dpi=80, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        curves = last(corner) if reuse else measure(corner)
        stamp = ROOT / "build" / "run" / f"vco-{corner}-tuning" / "commit"
        commits.add(stamp.read_text().strip() if stamp.is_file() else "unknown")
        for band, curve in sorted(curves.items()):
            points = sorted(curve)
            axis.plot([point[0] for point in points], [point[1] / 1e9 for point in points],
                      color=plt.cm.viridis(band / 31), linewidth=0.8)
        for limit in (3.9, 4.1):
            axis.axhline(limit, color="red", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("oscillator frequency (GHz)")
    figure.suptitle(f"bands 0 (top) to 31 (bottom), schematic, commit {', '.join(sorted(commits))}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    reuse = "--last" in arguments
    arguments = [argument for argument in arguments if argument != "--last"]
    if not arguments:
        raise SystemExit(__doc__.splitlines()[-1])
    main(arguments[0], arguments[1:] or list(CORNERS), reuse)
