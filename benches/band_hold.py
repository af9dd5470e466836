#!/usr/bin/env python3
"""Band and pump code calibrated at one temperature and supply extreme, kept at the other."""
import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pump, vco  # noqa: E402
from benches.site import BenchError, Site, log  # noqa: E402
from model import calibration  # noqa: E402
from model.loop import LoopParameters, ModelError, kvco, lock_voltage, pump_current  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# bands measured at each process, about four either side of the lock band of the nearest locked corner
PROCESSES = {
    "tt": {"res": "nom", "cap": "nom", "bands": list(range(11, 20))},
    "ss": {"res": "high", "cap": "high", "bands": list(range(5, 14))},
    "ff": {"res": "low", "cap": "low", "bands": list(range(18, 28))},
}
EXTREMES = {"cold": {"vdd": 1.71, "temp": -40}, "hot": {"vdd": 1.89, "temp": 125}}
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))
MEASURED_CODES = (0, 31)

BAND_WINDOW = 1024
CONTROL_LOW = 0.45
CONTROL_HIGH = 1.25
TARGET_HZ = 4.0e9


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


# measurement

def measure_extreme(process, extreme):
    setting = PROCESSES[process]
    condition = EXTREMES[extreme]
    crossing = dict(process=process, vdd=condition["vdd"], temp=condition["temp"],
                    res=setting["res"], cap=setting["cap"])
    tank = Site("band_hold", crossing=crossing, tag="vco")
    curves = vco.tuning_curves(tank, setting["bands"], vco.control_points(tank.vdd))
    charge = Site("band_hold", crossing=crossing, tag="pump")
    icp = {code: pump.pulsed_current(charge, code)[0] for code in MEASURED_CODES}
    log(f"{process} {extreme}: Icp " + ", ".join(f"{value * 1e6:.1f} uA" for value in icp.values()))
    return {"vdd": condition["vdd"], "temp": condition["temp"],
            "vforce": list(vco.force_voltages(tank.vdd)),
            "curves": {str(band): [list(point) for point in points] for band, points in curves.items()},
            "icp": {str(code): value for code, value in icp.items()},
            "cpu_s": tank.cpu_total() + charge.cpu_total()}


def measure_process(process):
    setting = PROCESSES[process]
    record = {"generator": f"benches/band_hold.py at {commit()}",
              "process": process, "res": setting["res"], "cap": setting["cap"], "conditions": {}}
    for extreme in EXTREMES:
        record["conditions"][extreme] = measure_extreme(process, extreme)
    return record


# arithmetic on the measured curves

def window_count(freq_hz, cycles):
    """Feedback edges (clk_fb = f/32) counted over a window of control cycles."""
    return math.floor(freq_hz * cycles * calibration.CONTROL_PERIOD / calibration.RATIO)


def frequency_at(curve, vctrl):
    """Frequency of a measured curve at a measured vctrl, or linearly between two."""
    points = sorted((point[0], point[1]) for point in curve)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 - 1e-9 <= vctrl <= v1 + 1e-9:
            return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)
    raise BenchError(f"vctrl {vctrl:.4f} V lies outside the measured curve")


def calibrate(condition):
    """Band, count difference and pump code that the controller settles on at this condition."""
    curves = condition["curves"]
    low, mid, high = condition["vforce"]
    measured = sorted(curves)

    def band_count(band):
        if band in curves:
            return window_count(frequency_at(curves[band], mid), BAND_WINDOW)
        # a band beyond the measured ones only has to fall on the right side of the target
        edge = measured[0] if band < measured[0] else measured[-1]
        count = band_count(edge)
        if (band < edge) != (count >= calibration.TARGET_COUNT):
            raise BenchError(f"band {band} was not measured and band {edge} does not bound it")
        return count

    band = calibration.choose_band(band_count)
    if band not in curves or band - 1 not in curves or band + 1 not in curves:
        raise BenchError(f"band {band} lies at the edge of the measured bands {measured}")

    mid_count = window_count(frequency_at(curves[band], mid), calibration.KVCO_WINDOW)
    if mid_count < 4 * calibration.TARGET_COUNT:
        difference = window_count(frequency_at(curves[band], high), calibration.KVCO_WINDOW) - mid_count
    else:
        difference = mid_count - window_count(frequency_at(curves[band], low), calibration.KVCO_WINDOW)
    return band, difference, calibration.pump_code(difference)


def loop_parameters(condition, band):
    points = [(point[0], point[1]) for point in sorted(condition["curves"][band])]
    params = LoopParameters.nominal()
    params.curves = {band: points}
    params.icp = {code: value for code, value in condition["icp"].items()}
    params.charge_zero = {code: 0.0 for code in condition["icp"]}
    params.vforce = tuple(condition["vforce"])
    params.supply = condition["vdd"]
    return params.validate()


def held_lock(condition, band, code):
    """Lock voltage of the kept band at this condition and Icp.Kvco there over 200 uA x 150 MHz/V.

    A band that misses 4.0 GHz inside the control range is followed along its end slopes,
    so the voltage it would need is still given.
    """
    params = loop_parameters(condition, band)
    try:
        voltage = lock_voltage(params, band, TARGET_HZ)
    except ModelError:
        params.vctrl_range = (0.0, params.supply)
        voltage = lock_voltage(params, band, TARGET_HZ)
    gain = pump_current(params, code) * kvco(params, band, voltage)
    return voltage, gain / (calibration.NOMINAL_ICP * calibration.NOMINAL_KVCO)


def read_case(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    return read_case_text(text, path)


def read_case_text(text, path="case"):
    """A measured process from its JSON text, with bands and codes as integers."""
    try:
        record = json.loads(text)
        if not str(record["generator"]).startswith("benches/band_hold.py"):
            raise BenchError(f"{path}: not written by benches/band_hold.py")
        for extreme in EXTREMES:
            condition = record["conditions"][extreme]
            condition["curves"] = {int(band): [tuple(float(x) for x in point) for point in points]
                                   for band, points in condition["curves"].items()}
            condition["icp"] = {int(code): float(value) for code, value in condition["icp"].items()}
            condition["vforce"] = [float(value) for value in condition["vforce"]]
            condition["vdd"] = float(condition["vdd"])
            if len(condition["vforce"]) != 3 or len(condition["curves"]) < 3 or len(condition["icp"]) < 2:
                raise BenchError(f"{path}: {extreme} lacks force voltages, curves or pump currents")
            for points in condition["curves"].values():
                if len(points) < 2 or any(len(point) != 3 or not all(map(math.isfinite, point)) for point in points):
                    raise BenchError(f"{path}: {extreme} holds a garbled tuning curve")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    return record


def evaluate(record):
    """One row per direction: calibration at one extreme, the kept band and code at the other."""
    rows = []
    for source, target in DIRECTIONS:
        row = {"process": record["process"], "calibrated": source, "kept": target}
        try:
            band, difference, code = calibrate(record["conditions"][source])
            row.update(band=band, difference=difference, code=code)
            row["lock_v"], row["gain_share"] = held_lock(record["conditions"][target], band, code)
            row["own_lock_v"], row["own_gain_share"] = held_lock(record["conditions"][source], band, code)
        except (BenchError, ModelError, calibration.CalibrationError) as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def passes(row):
    low, high = calibration.GAIN_WINDOW
    return ("error" not in row and CONTROL_LOW <= row["lock_v"] <= CONTROL_HIGH
            and low <= row["gain_share"] <= high)


def report(rows):
    for row in rows:
        name = f"{row['process']} {row['calibrated']} to {row['kept']}"
        if "error" in row:
            print(f"{name}: {row['error']}")
            continue
        print(f"{name}: band {row['band']}, difference {row['difference']}, code {row['code']}, "
              f"lock {row['lock_v']:.3f} V, gain {100 * (row['gain_share'] - 1):+.1f} % "
              f"(at calibration {row['own_lock_v']:.3f} V, {100 * (row['own_gain_share'] - 1):+.1f} %), "
              f"{'holds' if passes(row) else 'misses'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES), choices=list(PROCESSES))
    parser.add_argument("--evaluate", action="store_true", help="only evaluate the committed cases")
    args = parser.parse_args()
    try:
        if not args.evaluate:
            with ProcessPoolExecutor(max_workers=3) as pool:
                for record in pool.map(measure_process, args.processes):
                    path = CASES / f"band_hold_{record['process']}.json"
                    path.write_text(json.dumps(record, indent=1) + "\n")
                    cpu = sum(condition["cpu_s"] for condition in record["conditions"].values())
                    log(f"{path.name}: {cpu:.0f} s CPU")
        rows = []
        for process in args.processes:
            rows += evaluate(read_case(CASES / f"band_hold_{process}.json"))
        report(rows)
    except BenchError as error:
        log(f"band_hold: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
