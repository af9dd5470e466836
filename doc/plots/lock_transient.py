"""Plot the phase error and vctrl of one closed-loop lock run.

Reads lock_errors.csv, which benches/txpll_bench.py writes into the run folder,
and writes doc/plots/lock_transient.png. Generated figures are committed with
this script.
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
    top.axhline(50, color="grey", linestyle=":")
    top.axhline(-50, color="grey", linestyle=":")
    top.set_ylabel("ref - fb (ps)")
    top.set_title(title)
    bottom.plot(time, data["vctrl_v"], ".-", markersize=3)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from pump enable (ns)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
