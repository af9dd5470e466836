"""Phase error and cycle-mean vctrl of one closed-loop run, from the lock_errors.csv in its run folder.

Usage: lock_transient.py RUN_FOLDER OUTPUT.png TITLE
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output, title):
    data = np.genfromtxt(Path(run_folder) / "lock_errors.csv", delimiter=",", names=True)
    time = (data["time_s"] - data["time_s"][0]) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    top.plot(time, data["error_s"] * 1e12, ".-", markersize=3)
    for limit in (50, -50):
        top.axhline(limit, color="grey", linestyle=":")
    top.set_ylabel("ref - fb (ps)")
    top.set_title(title, fontsize=10)
    bottom.plot(time, data["vctrl_v"], ".-", markersize=3)
    bottom.set_ylabel("vctrl, cycle mean (V)")
    bottom.set_xlabel("time from the first aligned reference edge (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.splitlines()[-1])
    main(*sys.argv[1:])
