"""vctrl over the last reference period of the spur bench's settled run, from the wrdata file in its run folder.

Usage: spur.py RUN_FOLDER OUTPUT.png TITLE
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from benches import spur  # noqa: E402
from model import measure  # noqa: E402


def last_settled(run_folder):
    runs = sorted(Path(run_folder).glob("settled*.txt"), key=lambda path: int(path.stem[len("settled"):]))
    if not runs:
        raise SystemExit(f"{run_folder}: no settled run")
    return runs[-1]


def main(run_folder, output, title):
    wave = measure.read_wrdata(last_settled(run_folder))
    time, vctrl = wave["time"], wave["v(vctrl)"]
    cycles = round((time[-1] - spur.START) / spur.PERIOD)
    start = spur.START + (cycles - 1.5) * spur.PERIOD
    inside = (time >= start) & (time <= start + spur.PERIOD)
    mean = np.mean(spur.smoothed(time, vctrl)[inside])
    moment = (time[inside] - start - spur.PERIOD / 2) * 1e9

    figure, (raw, smooth) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    raw.plot(moment, (vctrl[inside] - mean) * 1e3, linewidth=0.5)
    raw.set_ylabel("vctrl (mV)")
    raw.set_title(title, fontsize=10)
    smooth.plot(moment, (spur.smoothed(time, vctrl)[inside] - mean) * 1e3)
    smooth.set_ylabel("250 ps mean of vctrl (mV)")
    smooth.set_xlabel("time from the feedback edge at the source (ns)")
    for axis in (raw, smooth):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.splitlines()[-1])
    main(*sys.argv[1:])
