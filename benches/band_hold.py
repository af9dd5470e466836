#!/usr/bin/env python3
"""Band and pump code calibrated at one temperature extreme, kept at the other, one supply at a time."""
import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pump, vco  # noqa: E402
from benches.site import OPERATING_POINT, BenchError, Site, log  # noqa: E402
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
SUPPLIES = (1.71, 1.89)
TEMPERATURES = {"cold": -40, "hot": 125}
DIRECTIONS = (("cold", "hot"), ("hot", "cold"))
MEASURED_CODES = (0, 31)

# two ngspice runs at a time
JOBS = 2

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


def condition_name(extreme, vdd):
    return f"{extreme}_{vdd:.2f}".replace(".", "v")


CONDITIONS = {condition_name(extreme, vdd): {"vdd": vdd, "temp": temp}
              for vdd in SUPPLIES for extreme, temp in TEMPERATURES.items()}


# measurement

BIAS_OUTPUTS = ("ib_cp", "ib_buf", "ib_div", "ib_c2c1", "ib_c2c0")
AREAS = """.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}"""


def bias_point(site):
    """Force voltages and ib_cp of the bias block at the operating point, outputs into nFET diodes."""
    lines = ["* bias operating point"] + site.includes()
    lines += [f"vdd vdd 0 {site.vdd}", f"ven en 0 {site.vdd}", "vib ib_cp ib_load 0",
              "xbias en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd 0 bias"]
    lines.append(AREAS)
    for node in BIAS_OUTPUTS:
        load = "ib_load" if node == "ib_cp" else node
        lines.append(f"xload_{node} {load} {load} 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.5 "
                     "ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}")
    lines += [".control", "set num_threads=1", "set numdgt=8", OPERATING_POINT, "op",
              'echo "bias_point $&v(vforce_lo) $&v(vforce_mid) $&v(vforce_hi) $&i(vib)"', "quit", ".endc", ".end"]
    text = site.run("bias", "\n".join(lines) + "\n")
    for line in text.splitlines():
        if line.startswith("bias_point "):
            low, mid, high, current = (float(value) for value in line.split()[1:])
            break
    else:
        raise BenchError("the bias operating point printed nothing")
    if not 0 < low < mid < high < site.vdd:
        raise BenchError(f"force voltages {low:.4f}, {mid:.4f}, {high:.4f} V do not rise inside the supply")
    if not 5e-6 < current < 60e-6:
        raise BenchError(f"ib_cp is {current:.3e} A: the bias did not start")
    return (low, mid, high), current


def control_points(force):
    """Both ends of the control range, the force voltages and the points halfway between them."""
    low, mid, high = force
    return [CONTROL_LOW, low, (low + mid) / 2, mid, (mid + high) / 2, high, CONTROL_HIGH]


def measure_condition(job):
    process, name = job
    setting = PROCESSES[process]
    condition = CONDITIONS[name]
    crossing = dict(process=process, vdd=condition["vdd"], temp=condition["temp"],
                    res=setting["res"], cap=setting["cap"])
    tank = Site("band_hold", crossing=crossing, tag="vco")
    force, ib_cp = bias_point(tank)
    curves = vco.tuning_curves(tank, setting["bands"], control_points(force))
    charge = Site("band_hold", crossing=crossing, tag="pump")
    icp = {code: pump.pulsed_current(charge, code)[0] for code in MEASURED_CODES}
    log(f"{process} {name}: ib_cp {ib_cp * 1e6:.2f} uA, force " + ", ".join(f"{level:.4f}" for level in force)
        + " V, Icp " + ", ".join(f"{value * 1e6:.1f} uA" for value in icp.values()))
    return process, name, {"vdd": condition["vdd"], "temp": condition["temp"], "vforce": list(force), "ib_cp": ib_cp,
                           "curves": {str(band): [list(point) for point in points] for band, points in curves.items()},
                           "icp": {str(code): value for code, value in icp.items()},
                           "cpu_s": tank.cpu_total() + charge.cpu_total()}


def source_state():
    """HEAD and whether the tree differs from it."""
    try:
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return commit()
    return f"working tree on {commit()}" if changed else commit()


def measure_processes(processes):
    records = {process: {"generator": f"benches/band_hold.py at {source_state()}",
                         "generated": "written by make band-hold, rerun it rather than edit this file",
                         "process": process, "res": PROCESSES[process]["res"], "cap": PROCESSES[process]["cap"],
                         "conditions": {}} for process in processes}
    jobs = [(process, name) for process in processes for name in CONDITIONS]
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        for process, name, condition in pool.map(measure_condition, jobs):
            records[process]["conditions"][name] = condition
    return [records[process] for process in processes]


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
        for extreme in CONDITIONS:
            condition = record["conditions"][extreme]
            condition["curves"] = {int(band): [tuple(float(x) for x in point) for point in points]
                                   for band, points in condition["curves"].items()}
            condition["icp"] = {int(code): float(value) for code, value in condition["icp"].items()}
            condition["vforce"] = [float(value) for value in condition["vforce"]]
            condition["vdd"] = float(condition["vdd"])
            condition["temp"] = float(condition["temp"])
            if len(condition["vforce"]) != 3 or len(condition["curves"]) < 3 or len(condition["icp"]) < 2:
                raise BenchError(f"{path}: {extreme} lacks force voltages, curves or pump currents")
            for points in condition["curves"].values():
                if len(points) < 2 or any(len(point) != 3 or not all(map(math.isfinite, point)) for point in points):
                    raise BenchError(f"{path}: {extreme} holds a garbled tuning curve")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    return record


def evaluate(record):
    """One row per supply and direction: calibration at one temperature extreme, the kept band and code at the other."""
    rows = []
    for vdd in SUPPLIES:
        for source, target in DIRECTIONS:
            row = {"process": record["process"], "vdd": vdd, "calibrated": source, "kept": target}
            calibrated = record["conditions"][condition_name(source, vdd)]
            kept = record["conditions"][condition_name(target, vdd)]
            try:
                band, difference, code = calibrate(calibrated)
                row.update(band=band, difference=difference, code=code)
                row["lock_v"], row["gain_share"] = held_lock(kept, band, code)
                row["own_lock_v"], row["own_gain_share"] = held_lock(calibrated, band, code)
            except (BenchError, ModelError, calibration.CalibrationError) as error:
                row["error"] = str(error)
            rows.append(row)
    return rows


def lock_figures(record, band):
    """Lock voltage, local Kvco and Icp at codes 0 and 31 of one band at every condition."""
    figures = {}
    for name, condition in record["conditions"].items():
        params = loop_parameters(condition, band)
        try:
            voltage = lock_voltage(params, band, TARGET_HZ)
        except ModelError:
            params.vctrl_range = (0.0, params.supply)
            voltage = lock_voltage(params, band, TARGET_HZ)
        figures[name] = {"lock_v": voltage, "kvco": kvco(params, band, voltage), "ib_cp": condition.get("ib_cp"),
                         "icp": condition["icp"], "span": (condition["vforce"][2] - condition["vforce"][0]) / 2}
    return figures


def passes(row):
    low, high = calibration.GAIN_WINDOW
    return ("error" not in row and CONTROL_LOW <= row["lock_v"] <= CONTROL_HIGH
            and low <= row["gain_share"] <= high)


def report(rows):
    for row in rows:
        name = f"{row['process']} {row['vdd']:.2f} V {row['calibrated']} to {row['kept']}"
        if "error" in row:
            print(f"{name}: {row['error']}")
            continue
        print(f"{name}: band {row['band']}, difference {row['difference']}, code {row['code']}, "
              f"lock {row['lock_v']:.3f} V, gain {100 * (row['gain_share'] - 1):+.1f} % "
              f"(at calibration {row['own_lock_v']:.3f} V, {100 * (row['own_gain_share'] - 1):+.1f} %), "
              f"{'holds' if passes(row) else 'misses'}")


def report_conditions(record, band):
    for name, figure in lock_figures(record, band).items():
        print(f"{record['process']} {name} band {band}: lock {figure['lock_v']:.3f} V, "
              f"Kvco {figure['kvco'] / 1e6:.1f} MHz/V, ib_cp {figure['ib_cp'] * 1e6:.2f} uA, "
              f"span {figure['span'] * 1e3:.1f} mV, Icp {figure['icp'][0] * 1e6:.1f} and {figure['icp'][31] * 1e6:.1f} uA")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES), choices=list(PROCESSES))
    parser.add_argument("--evaluate", action="store_true", help="only evaluate the committed cases")
    args = parser.parse_args()
    try:
        if not args.evaluate:
            for record in measure_processes(args.processes):
                path = CASES / f"band_hold_{record['process']}.json"
                path.write_text(json.dumps(record, indent=1) + "\n")
                cpu = sum(condition["cpu_s"] for condition in record["conditions"].values())
                log(f"{path.name}: {cpu:.0f} s CPU")
        rows = []
        for process in args.processes:
            record = read_case(CASES / f"band_hold_{process}.json")
            process_rows = evaluate(record)
            rows += process_rows
            bands = {row["band"] for row in process_rows if "band" in row}
            for band in sorted(bands):
                report_conditions(record, band)
        report(rows)
    except BenchError as error:
        log(f"band_hold: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
