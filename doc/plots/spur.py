"""vctrl over the last reference period of the spur bench's settled run, and the spur of each harmonic.

Usage: spur.py RUN_FOLDER FIGURES OUTPUT.png TITLE
FIGURES is the bench's standard output for the same run folder, for its Kvco and worst spur.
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

LIMIT_DBC = -45


def last_settled(run_folder):
    runs = sorted(Path(run_folder).glob("settled*.txt"), key=lambda path: int(path.stem[len("settled"):]))
    if not runs:
        raise SystemExit(f"{run_folder}: no settled run")
    return runs[-1]


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    for name in ("kvco_hz_per_v", "ref_spur_dbc"):
        if name not in figures:
            raise SystemExit(f"{path}: no {name}")
    return figures


def main(run_folder, figures_path, output, title):
    figures = read_figures(figures_path)
    wave = measure.read_wrdata(last_settled(run_folder))
    time, vctrl = wave["time"], wave["v(vctrl)"]
    cycles = round((time[-1] - spur.START) / spur.PERIOD)
    start = spur.START + (cycles - 1.5) * spur.PERIOD

    levels = spur.spurs(figures["kvco_hz_per_v"], spur.harmonics(time, vctrl, start, spur.PERIOD))
    # a settled run left from another invocation would plot a different ripple than the figures give
    if abs(max(levels) - figures["ref_spur_dbc"]) > 0.01:
        raise SystemExit(f"{run_folder}: worst spur {max(levels):.2f} dBc, the figures give "
                         f"{figures['ref_spur_dbc']:.2f} dBc")

    inside = (time >= start) & (time <= start + spur.PERIOD)
    average = spur.smoothed(time, vctrl)
    mean = np.mean(average[inside])
    moment = (time[inside] - start - spur.PERIOD / 2) * 1e9

    figure, (raw, smooth, sidebands) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=80,
                                                    gridspec_kw={"height_ratios": [1, 1, 1.1]})
    raw.plot(moment, (vctrl[inside] - mean) * 1e3, linewidth=0.5)
    raw.set_ylabel("vctrl (mV)")
    raw.set_title(title, fontsize=10)
    smooth.plot(moment, (average[inside] - mean) * 1e3)
    smooth.set_ylabel("250 ps mean (mV)")
    smooth.set_xlabel("time from the feedback edge at the source (ns)")
    smooth.sharex(raw)

    harmonics = np.arange(1, len(levels) + 1)
    sidebands.stem(harmonics * spur.REFERENCE_HZ / 1e6, levels, bottom=-120, basefmt=" ")
    sidebands.axhline(LIMIT_DBC, color="tab:red", linestyle="--", linewidth=1, label=f"limit {LIMIT_DBC} dBc")
    sidebands.set_ylim(-120, -30)
    sidebands.set_xlabel("offset from the carrier (MHz)")
    sidebands.set_ylabel("spur (dBc)")
    sidebands.legend(loc="upper right", fontsize=8)
    for axis in (raw, smooth, sidebands):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__.splitlines()[2])
    main(*sys.argv[1:])
