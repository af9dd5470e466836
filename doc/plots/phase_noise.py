"""Phase noise at the I/Q outputs by source, with the free-running oscillator and its shorted-resistor twin,
from noise_result.json in the run folder of one noise bench run.

Usage: phase_noise.py RUN_FOLDER OUTPUT.png
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"oscillator": "oscillator, in loop", "r1": "R1", "pump": "pump", "divider": "feedback divider",
          "reference": "reference buffer", "output": "output path"}
FLOOR = -180
NEEDED = ("corner", "commit", "band", "icp_code", "offsets", "components", "total", "free_offsets", "free",
          "twin", "figures")


def load(run_folder):
    path = Path(run_folder) / "noise_result.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no noise bench result")
    record = json.loads(path.read_text())
    missing = [key for key in NEEDED if key not in record]
    missing += [name for name in LABELS if name not in record.get("components", {})]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return record


def main(run_folder, output):
    record = load(run_folder)
    offsets = np.array(record["offsets"])
    figures = record["figures"]
    figure, axis = plt.subplots(figsize=(8.4, 4.6), dpi=72)

    # the sampled sources fall to the floor above half the reference frequency
    for name, label in LABELS.items():
        axis.semilogx(offsets, np.maximum(record["components"][name], FLOOR), linewidth=1, label=label)
    axis.semilogx(offsets, record["total"], color="black", linewidth=2, label="closed loop, total")

    free_offsets = np.array(record["free_offsets"])
    axis.semilogx(free_offsets, record["free"], color="black", linestyle="--",
                  label="free-running oscillator")
    axis.semilogx(free_offsets, record["twin"], color="grey", linestyle=":", linewidth=1.5,
                  label="twin, drain resistors shorted")

    axis.set_title(f"Phase noise by source at {record['corner']}, schematic and model estimate\n"
                   f"band {record['band']}, pump code {record['icp_code']}, "
                   f"{figures['jitter_ps']:.3f} ps rms from 10 kHz to 100 MHz, noise bench at {record['commit']}",
                   fontsize=9)
    axis.set_xlabel("offset from the 2 GHz output (Hz)")
    axis.set_ylabel("L(f) at the I/Q outputs (dBc/Hz)")
    axis.set_xlim(free_offsets.min(), free_offsets.max())
    axis.set_ylim(FLOOR, max(np.max(record["total"]), np.max(record["free"])) + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.splitlines()[-1])
    main(*sys.argv[1:])
