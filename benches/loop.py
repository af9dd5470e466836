#!/usr/bin/env python3
"""Block figures of one corner into the loop model, and a cold start of the controller against it."""
import argparse
import importlib
import inspect
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.site import OPERATING_POINT, TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import loop as model  # noqa: E402
from model import measure  # noqa: E402
from model.loop import LoopParameters, ModelError  # noqa: E402

# the bank is regular enough that 1/f^2 interpolates the other bands within 0.2 MHz (tt, schematic)
BANDS = (0, 8, 16, 24, 31)
INTERPOLATION_LIMIT = 7e6
VCTRLS = tuple(round(0.45 + 0.1 * step, 2) for step in range(9))

# pulsed runs cost up to a minute a code, so the cold start gets a coarse set and the chosen code is measured after it
CODES = (0, 31)
MID_CODE = 16
CODE_BITS = 5
BAND_BITS = 5
LOCK_LIMIT = 50e-12

# vctrl at the mid force voltage, as a share of the supply
VCTRL_SHARE = 0.85 / 1.8

# impedance of the filter and of everything else on vctrl, below the oscillator's own frequencies
AC_START = 1e4
AC_STOP = 1e9
FIT_LIMIT = 0.03
LOAD_BAND = (1e5, 1e7)

# one detector edge, feedback first and the reference 1.5 ns late
EDGE = 100e-12
FEEDBACK_AT = 1.0e-9
REFERENCE_AT = 2.5e-9
DETECTOR_STOP = 4.0e-9


def borrowed(module, name):
    """A function of another bench, or a bench error naming what is missing."""
    try:
        return getattr(importlib.import_module(module), name)
    except (ImportError, AttributeError) as error:
        raise BenchError(f"{module}.{name} is not available: {error}") from None


def read_columns(path):
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if not header or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: garbled or too short")
    return {name: data[:, column] for column, name in enumerate(header)}


def bias_lines():
    lines = ["xbias en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias"]
    for name in ("ib_div", "ib_c2c1", "ib_c2c0"):
        lines.append(f"xload_{name} {name} {name} vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    return lines


def pump_lines(vdd, code, up=0, down=0):
    lines = [f"vcp_en cp_en 0 {vdd}", "vforce_en force_en 0 0", "vsel1 force_sel1 0 0", "vsel0 force_sel0 0 0"]
    for index in range(CODE_BITS):
        lines.append(f"vicp{index} icp{index} 0 {vdd * ((code >> index) & 1)}")
    if up is not None:
        lines += [f"vup up 0 {vdd * up}", f"vupb upb 0 {vdd * (1 - up)}",
                  f"vdn dn 0 {vdd * down}", f"vdnb dnb 0 {vdd * (1 - down)}"]
    return lines


def filter_deck(site):
    """The filter alone on one node; the oscillator, pump and wiring on another, both at the mid voltage."""
    vdd = site.vdd
    mid = VCTRL_SHARE * vdd
    lines = ["* loop filter and the rest of vctrl"] + site.includes("ip/vco.sp", "coil/coil.sp")
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    lines += [f"vfilter node_filter 0 dc {mid:.5f} ac 1", "xlpf node_filter vss lpf"]

    # the oscillator in its mid band, the idle pump and the top level's wire on vctrl
    lines += [f"vload node_load 0 dc {mid:.5f} ac 1"]
    lines += bias_lines()
    lines += pump_lines(vdd, MID_CODE)
    lines += ["xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp node_load vdd vss cp"]
    for index in range(BAND_BITS):
        lines.append(f"vband{index} band{index} 0 {vdd * ((MID_CODE >> index) & 1)}")
    lines += ["xvco tp tn node_load band4 band3 band2 band1 band0 op on ib_buf vdd vss vco",
              "xcoil tp tn vss coil",
              "cw_vctrl node_load vss 20f"]
    data = "filter.txt"
    lines += [".control", "set num_threads=1", "set numdgt=12", OPERATING_POINT, "op",
              'echo "vforce_lo = $&v(vforce_lo)"', 'echo "vforce_mid = $&v(vforce_mid)"',
              'echo "vforce_hi = $&v(vforce_hi)"',
              f"ac dec 10 {AC_START:.3e} {AC_STOP:.3e}",
              "let filter_re = real(-vfilter#branch)", "let filter_im = imag(-vfilter#branch)",
              "let load_re = real(-vload#branch)", "let load_im = imag(-vload#branch)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} filter_re filter_im load_re load_im", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def filter_admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c2 + 1.0 / (r1 + 1.0 / (s * c1))


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of the filter from its admittance, by least squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.size != admittance.size or not np.all(np.isfinite(admittance)):
        raise BenchError("too few or garbled points for the filter fit")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r1 = 1.0 / admittance[-1].real if admittance[-1].real > 0 else 0.0
    if not (total > 0 and c2 > 0 and r1 > 0 and total > c2):
        raise BenchError(f"the filter's admittance does not look like R1 and C1 with C2 across "
                         f"(total {total:.3e} F, C2 {c2:.3e} F, R1 {r1:.3e} ohm)")
    guess = np.log([r1, total - c2, c2])

    def residual(logs):
        error = filter_admittance(frequency, *np.exp(logs)) / admittance - 1.0
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        base = residual(guess)
        jacobian = np.empty((base.size, 3))
        for k in range(3):
            shifted = guess.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - base) / 1e-6
        step = np.linalg.lstsq(jacobian, -base, rcond=None)[0]
        guess = guess + step
        if np.max(np.abs(step)) < 1e-9:
            break
    misfit = np.max(np.abs(residual(guess)))
    if misfit > FIT_LIMIT:
        raise BenchError(f"the filter fits R1, C1 and C2 only within {misfit:.1%}")
    return tuple(float(value) for value in np.exp(guess))


def load_capacitance(frequency, admittance):
    """Median capacitance of the load on vctrl over the loop's band, and its largest departure from it."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= LOAD_BAND[0]) & (frequency <= LOAD_BAND[1])
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(admittance[inside])):
        raise BenchError("too few or garbled points of the load on vctrl")
    capacitance = admittance[inside].imag / (2 * np.pi * frequency[inside])
    median = float(np.median(capacitance))
    if not median > 0:
        raise BenchError("the load on vctrl is not capacitive")
    departure = np.abs(capacitance / median - 1)
    worst = int(np.argmax(departure))
    return median, float(departure[worst]), float(frequency[inside][worst])


def echoed(text, names):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{name.strip()} was printed as {value.strip()!r}") from None
    missing = set(names) - set(values)
    if missing:
        raise BenchError(f"{sorted(missing)} were not printed")
    return values


def measure_filter(site):
    """R1, C1, C2 with every capacitance on vctrl, and the three force voltages."""
    deck, data = filter_deck(site)
    text = site.run("filter", deck)
    force = echoed(text, ("vforce_lo", "vforce_mid", "vforce_hi"))
    columns = read_columns(site.dir / data)
    frequency = columns["frequency"]
    r1, c1, c2 = fit_filter(frequency, columns["filter_re"] + 1j * columns["filter_im"])
    load, departure, where = load_capacitance(frequency, columns["load_re"] + 1j * columns["load_im"])
    if departure > 0.1:
        log(f"filter: the load on vctrl departs {departure:.0%} from {load * 1e12:.3f} pF at {where / 1e6:.2f} MHz")
    log(f"filter: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF "
        f"and {load * 1e12:.3f} pF of oscillator, pump and wire")
    return r1, c1, c2 + load, (force["vforce_lo"], force["vforce_mid"], force["vforce_hi"])


def detector_deck(site):
    vdd = site.vdd
    lines = ["* detector delay from the feedback edge"] + site.includes()
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    for name, moment in (("fb", FEEDBACK_AT), ("ref", REFERENCE_AT)):
        # the drivers invert, so the source falls for the pin to rise
        lines += [f"v{name} {name}_src 0 pwl(0 {vdd} {moment - EDGE / 2:.4e} {vdd} {moment + EDGE / 2:.4e} 0)",
                  f"r{name} {name}_src {name}_drv 100",
                  f"x{name}_n {name} {name}_drv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"x{name}_p {name} {name}_drv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"cw_{name} {name} vss 30f"]
    lines += ["xpfd ref fb up upb dn dnb vdd vss pfd"]
    lines += bias_lines()
    lines += pump_lines(vdd, MID_CODE, up=None)
    lines += ["xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss cp",
              f"vhold vctrl 0 {VCTRL_SHARE * vdd:.5f}",
              "xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    # a flop's q is its port, so it takes the detector's own node name
    lines.append(f".ic v(xpfd.qup)=0 v(xpfd.xflop_up.qn)={vdd} v(xpfd.qdn)=0 v(xpfd.xflop_dn.qn)={vdd}")
    data = "detector.txt"
    saved = ["v(fb)", "v(dn)"]
    lines += [TRANSIENT, ".control", "set num_threads=1", "save " + " ".join(saved),
              OPERATING_POINT, f"tran 2p {DETECTOR_STOP:.3e} 0 2p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saved),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def detector_delay(time, feedback, down, vdd):
    """Feedback edge at the detector's pin to the rise of its down output."""
    edges = measure.crossings(time, feedback, vdd / 2)
    if len(edges) != 1:
        raise BenchError(f"{len(edges)} feedback edges where one was driven")
    if np.max(down[time < edges[0]]) > vdd / 2:
        raise BenchError("the down output is high before the feedback edge, so the detector was not cleared")
    rising = measure.crossings(time, down, vdd / 2)
    rising = rising[rising > edges[0]]
    if len(rising) == 0:
        raise BenchError("the down output does not rise after the feedback edge")
    delay = float(rising[0] - edges[0])
    if not delay < REFERENCE_AT - FEEDBACK_AT:
        raise BenchError(f"the down output rises {delay * 1e12:.0f} ps after the feedback edge, "
                         "after the reference edge")
    return delay


def measure_detector(site):
    deck, data = detector_deck(site)
    wave = site.run("detector", deck, data=data)
    delay = detector_delay(wave["time"], wave["v(fb)"], wave["v(dn)"], site.vdd)
    log(f"detector delay {delay * 1e12:.0f} ps")
    return delay


def measure_parameters(site):
    tuning_curves = borrowed("benches.vco", "tuning_curves")
    chain_delay = borrowed("benches.divider", "chain_delay")

    r1, c1, c2, vforce = measure_filter(site)
    detector = measure_detector(site)
    chain = float(chain_delay(site))
    log(f"divider chain delay {chain * 1e12:.0f} ps")

    pulsed = PulsedCurrent(site)
    icp, charge_zero = {}, {}
    pulsed.prepare(CODES)
    for code in CODES:
        measure_code(pulsed, code, icp, charge_zero)

    curves = curve_points(tuning_curves(site, BANDS, VCTRLS))

    params = LoopParameters(curves=curves, icp=icp, charge_zero=charge_zero, r1=r1, c1=c1, c2=c2,
                            delay=chain + detector, vforce=vforce, supply=site.vdd,
                            origin=f"loop bench, corner {site.name}, schematic")
    return params.validate(), pulsed


class PulsedCurrent:
    """The pump bench's pulsed_current, with one clock skew run for every code and one static run for each
    set of codes. Neither run depends on the code that follows, so each sweep is the one pulsed_current makes.
    """

    def __init__(self, site):
        self.site = site
        pulsed_current = borrowed("benches.pump", "pulsed_current")
        self.clock_skew = borrowed("benches.pump", "clock_skew")
        self.static_run = borrowed("benches.pump", "static_run")
        self.sweep = borrowed("benches.pump", "sweep")
        self.slope_and_zero = borrowed("benches.pump", "slope_and_zero")
        try:
            self.errors = tuple(inspect.signature(pulsed_current).parameters["errors"].default)
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"benches.pump.pulsed_current has no default errors: {error}") from None
        self.skew = None
        self.static = None

    def prepare(self, codes):
        if self.skew is None:
            self.skew = self.clock_skew(self.site)
        missing = [code for code in codes if self.static is None or code not in self.static["icp"]]
        if not missing:
            return
        static = self.static_run(self.site, missing)
        if self.static is None:
            self.static = static
        else:
            self.static["icp"].update(static["icp"])

    def __call__(self, code):
        self.prepare([code])
        errors, charges, _ = self.sweep(self.site, code, self.static, self.errors, self.skew)
        return self.slope_and_zero(errors, charges)


def measure_code(pulsed, code, icp, charge_zero):
    try:
        current, charge = (float(value) for value in pulsed(code))
    except (TypeError, ValueError) as error:
        raise BenchError(f"pulsed current of code {code} is not (Icp, charge at zero error): {error}") from None
    icp[code], charge_zero[code] = current, charge
    log(f"code {code}: Icp {current * 1e6:.1f} uA, {charge * 1e15:.2f} fC at zero error")


def refine(site, params, result, pulsed):
    """Measure the band and pump code that the controller chose, where they were interpolated."""
    band, code = result.get("band"), result.get("icp")
    if code in model.CODES and code not in params.icp:
        measure_code(pulsed, code, params.icp, params.charge_zero)
    if band in model.BANDS and band not in params.curves:
        measured = curve_points(borrowed("benches.vco", "tuning_curves")(site, (band,), VCTRLS), (band,))[band]
        worst = max(abs(model.frequency(params, band, v) - f) for v, f in measured)
        log(f"band {band}: interpolated curve within {worst / 1e6:.2f} MHz of the measured one")
        if worst > INTERPOLATION_LIMIT:
            raise BenchError(f"band {band} lies {worst / 1e6:.1f} MHz from its interpolation, "
                             "so the cold start did not see the real bank")
        params.curves[band] = measured
    params.validate()


def curve_points(measured, bands=BANDS):
    """band -> [(vctrl, frequency)] in rising vctrl, from the oscillator bench's points (vctrl, frequency, ...)."""
    try:
        curves = {int(band): sorted((float(point[0]), float(point[1])) for point in points)
                  for band, points in measured.items()}
    except (AttributeError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"tuning curves are not band -> [(vctrl, frequency, ...)]: {error}") from None
    missing = set(bands) - set(curves)
    if missing:
        raise BenchError(f"tuning curves lack bands {sorted(missing)}")
    return curves


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def loop_figures(params, result):
    for key in ("ready", "band", "icp", "phase_error_s"):
        if key not in result:
            raise BenchError(f"the cold start returned no {key}")
    band, code = int(result["band"]), int(result["icp"])
    error = float(result["phase_error_s"])
    locked = bool(result["ready"]) and math.isfinite(error) and abs(error) <= LOCK_LIMIT
    v_lock = model.lock_voltage(params, band)
    return {
        "bandwidth_mhz": model.bandwidth(params, band, code) / 1e6,
        "peaking_db": model.peaking_db(params, band, code),
        "coldstart_locked": 1 if locked else 0,
        "band": band,
        "icp_code": code,
        "kvco_mhz_per_v": model.kvco(params, band, v_lock) / 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits, outside signoff")
    parser.add_argument("--tag", help="suffix of the run folder")
    parser.add_argument("--params", type=Path, help="write the loop parameters here and stop")
    args = parser.parse_args()
    try:
        site = Site("loop", args.corner, args.tag)
        params, pulsed = measure_parameters(site)
        path = site.dir / "loop_params.json"
        params.to_json(path)
        if args.params:
            params.to_json(args.params)
            log(f"wrote {args.params}")
            return 0

        run_coldstart = borrowed("tb.coldstart", "run_coldstart")
        try:
            result = run_coldstart(str(path), str(site.dir / "coldstart"), seed=1)
        except Exception as error:
            raise BenchError(f"the cold start did not run: {error}") from error
        log(f"cold start: {result}")
        refine(site, params, result, pulsed)
        params.to_json(path)
        figures = loop_figures(params, result)
    except (BenchError, ModelError, measure.MeasureError) as error:
        log(f"loop bench failed: {error}")
        return 1
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
