#!/usr/bin/env python3
"""Detector and pump swept over the phase error near lock.

The phase error is the feedback edge less the reference edge at the detector's
pins, so a positive error widens the up pulse and charges vctrl.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.site import OPERATING_POINT, TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import measure  # noqa: E402

PERIOD = 8e-9
EDGE = 100e-12
START = 2e-9
ERRORS = tuple(1e-12 * step for step in range(-100, 101, 10))
CODES = (0, 16, 31)
CODE_BITS = 5
SETTLE_CYCLES = 1
LEAD_STEPS = 8
CYCLES_PER_ERROR = 1
MAX_STEP = 6.25e-12

# the charge of a cycle is a small difference of large switching charges, and at the default
# relative tolerance of 1e-3 it scattered by 0.05 fC, a tenth of a 10 ps step at code 0
RELTOL = 1e-4

# the oscillator's varactor wells sit on vctrl and carry the tank's 2f0 current into it; 0.84 mA peak
# gave 27 mV peak on vctrl with the earlier filter, whose 0.5 pF of c2 all sat on vctrl
RIPPLE_HZ = 8e9
RIPPLE_AMPS = 0.84e-3

# filter values for the starting state, r1 and c2 with the varactors and the pump's output capacitor
R1_NOMINAL = 15e3
C2_NOMINAL = 1.2e-12

# vctrl of the sweep, 0.85 V at 1.8 V and scaled with the supply
VCTRL_SHARE = 0.85 / 1.8

# the steering switches' side of the pump's output filter, whose capacitance sits before the meter
PUMP_OUTPUT = "xcp.out"
STATIC_NAMES = ("ib_cp", "leak", "vforce_lo", "vforce_mid", "vforce_hi", "c_pump")


def bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise BenchError(f"pump code {code} lies outside 0 to {2 ** CODE_BITS - 1}")
    return [(code >> index) & 1 for index in range(CODE_BITS)]


def error_schedule(errors, cycles_per_error=CYCLES_PER_ERROR, settle=SETTLE_CYCLES, lead=LEAD_STEPS):
    """Phase error of every reference cycle: lead steps below the first error, the first of them held
    for settle cycles, then each error in turn.

    The sweep is a ramp, and a ramp shifts every point's charge by about the same amount once it has
    run for a step or two, so the lead steps keep that shift out of the first measured gain.
    """
    if len(errors) < 2 or cycles_per_error < 1:
        raise BenchError("a sweep needs two errors and at least one cycle of each")
    spacing = errors[1] - errors[0]
    ahead = [errors[0] - spacing * step for step in range(lead, 0, -1)]
    steps = ahead + list(errors)
    return [steps[0]] * settle + [error for error in steps for _ in range(cycles_per_error)]


def reference_pwl(vdd, schedule, skew):
    """Source of the reference: an inverter follows it, so the pin's rising edge k comes error k early
    at the pins, given the skew of the two clock paths at zero error."""
    points = [f"0 {vdd:.4f}"]
    for index, error in enumerate(schedule):
        edge = START + index * PERIOD - error + skew
        for moment, level in ((edge, vdd), (edge + EDGE, 0), (edge + PERIOD / 2, 0),
                              (edge + PERIOD / 2 + EDGE, vdd)):
            points.append(f"{moment:.6e} {level:.4f}")
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def clock_paths(vdd):
    """Reference and feedback each through 100 ohm into the inverter that ends the reference buffer and the divider.

    The reference buffer's toggle flip-flop plays no part in the detector's timing and would cost a
    sixth of the sweep's CPU time, so the reference enters through the buffer's output stage alone.
    The pins carry the top level's wire, 15 fF on the reference and 40 fF on the feedback.
    """
    lines = [f"vfb fb_src vss pulse({vdd} 0 {START:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"]
    for clock, load in (("ref", "15f"), ("fb", "40f")):
        lines += [f"r{clock} {clock}_src {clock}_drv 100",
                  f"x{clock}_n {clock} {clock}_drv vss vss cp_nfet w=2 l=0.15",
                  f"x{clock}_p {clock} {clock}_drv vdd vdd cp_pfet w=4 l=0.15",
                  f"cw_{clock} {clock} vss {load}"]
    lines.append("xpfd ref fb up upb dn dnb vdd vss pfd")
    lines += [f"cw_{pin} {pin} vss 3f" for pin in ("up", "upb", "dn", "dnb")]
    return lines


# detector flip-flops cleared
LATCHES = "v(xpfd.xflop_up.q)=0 v(xpfd.xflop_up.qn)={vdd} v(xpfd.xflop_dn.q)=0 v(xpfd.xflop_dn.qn)={vdd}"


def bias_and_loads():
    """Bias generator with every output loaded by an nFET diode like the tails it feeds."""
    lines = ["xbias en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias"]
    for name in ("ib_buf", "ib_div", "ib_c2c1", "ib_c2c0"):
        lines.append(f"xload_{name} {name} {name} vss vss cp_nfet w=4 l=0.5")
    return lines


def pump_pins(vdd, code):
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}", f"vcp_en cp_en 0 {vdd}",
             "vforce_en force_en 0 0", "vsel1 force_sel1 0 0", "vsel0 force_sel0 0 0"]
    for index, level in enumerate(bits(code)):
        lines.append(f"vicp{index} icp{index} 0 {vdd * level}")
    return lines


def sweep_deck(site, code, schedule, skew, static, ripple_amps=RIPPLE_AMPS, ripple_phase=0.0,
               max_step=MAX_STEP, trtol=None, reltol=RELTOL, probes=()):
    vdd = site.vdd
    preset = VCTRL_SHARE * vdd
    stop = START + (len(schedule) - 0.5) * PERIOD + 0.1e-9
    data = f"sweep_code{code}.txt"
    lines = [f"* detector and pump sweep, pump code {code}"] + site.includes() + pump_pins(vdd, code)
    lines.append(f"vref ref_src vss {reference_pwl(vdd, schedule, skew)}")
    lines += clock_paths(vdd)

    # the bias block's dc outputs at this corner, from the static run
    lines += [f"iib vdd ib_cp {static['ib_cp']:.6e}", "cw_ib_cp ib_cp vss 20f"]
    lines += [f"v{name} {name} vss {static[name]:.5f}" for name in ("vforce_lo", "vforce_mid", "vforce_hi")]

    lines += ["xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp pump vdd vss cp",
              "vmeter pump vctrl 0",
              "xlpf vctrl vss lpf",
              "cw_vctrl vctrl vss 20f"]

    # varactors with their gates at the tank's common mode, and the tank's 2f0 current
    lines += [f"vtank tank vss {vdd / 2:.4f}",
              "xvar_p vctrl tank vctrl vctrl cp_pfet w=20 l=0.5",
              "xvar_n vctrl tank vctrl vctrl cp_pfet w=20 l=0.5",
              f"iripple vss vctrl sin(0 {ripple_amps:.4e} {RIPPLE_HZ:.4e} 0 0 {ripple_phase:.2f})"]

    # c1 starts where the ramp's mean current through r1 would leave it, as r1 and c2 follow the ramp
    # one time constant late, so the sweep starts near its running state
    icp = static["icp"][code]
    slope = icp * (schedule[-1] - schedule[-2]) / PERIOD ** 2
    through_r1 = icp * schedule[0] / PERIOD - slope * R1_NOMINAL * C2_NOMINAL
    lines.append(f".ic v(vctrl)={preset:.5f} v(xlpf.c1_top)={preset - through_r1 * R1_NOMINAL:.5f} "
                 + LATCHES.format(vdd=vdd))
    saved = ["v(ref)", "v(fb)", "i(vmeter)", "v(vctrl)", f"v({PUMP_OUTPUT})"] + list(probes)
    lines.append(TRANSIENT + (f" trtol={trtol}" if trtol else "") + (f" reltol={reltol}" if reltol else ""))
    lines += [".control", "set num_threads=1", "set numdgt=12",
              "save " + " ".join(saved), OPERATING_POINT,
              f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saved),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", data


def skew_deck(site):
    """The clock paths and the detector alone at zero error at the sources."""
    vdd = site.vdd
    lines = ["* clock path skew"] + site.includes() + [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines.append(f"vref ref_src vss {reference_pwl(vdd, [0.0] * 3, 0.0)}")
    lines += clock_paths(vdd)
    lines.append(".ic " + LATCHES.format(vdd=vdd))
    stop = START + 2.5 * PERIOD
    lines += [TRANSIENT, ".control", "set num_threads=1", "set numdgt=12", "save v(ref) v(fb)",
              OPERATING_POINT, f"tran 5p {stop:.6e} 0 5p", "set wr_singlescale", "set wr_vecnames",
              "wrdata skew.txt v(ref) v(fb)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", "skew.txt"


def clock_skew(site):
    """Feedback less reference at the pins when both sources switch together."""
    deck, data = skew_deck(site)
    wave = site.run("skew", deck, data=data)
    return float(np.mean(pin_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], site.vdd, 3)))


def pin_errors(time_axis, reference, feedback, vdd, count):
    """Feedback less reference at the pins, one error a cycle, for the first count cycles."""
    ref_edges = measure.crossings(time_axis, reference, vdd / 2)
    fb_edges = measure.crossings(time_axis, feedback, vdd / 2)
    if len(fb_edges) < count:
        raise BenchError(f"{len(fb_edges)} feedback edges, {count} expected")
    errors = []
    for edge in fb_edges[:count]:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))] if len(ref_edges) else None
        if nearest is None or abs(nearest - edge) > PERIOD / 4:
            raise BenchError(f"no reference edge near the feedback edge at {edge:.4e} s")
        errors.append(edge - nearest)
    return np.array(errors)


def cycle_charges(time_axis, current, starts, period=PERIOD):
    """Charge of the current over each window of one period from the given start times (trapezoids)."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time_axis) != len(current) or len(time_axis) < 2:
        raise BenchError("time and current differ in length or are too short")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time_axis))))
    starts = np.asarray(starts, dtype=float)
    slack = 1e-6 * period
    if np.any(starts < time_axis[0] - slack) or np.any(starts + period > time_axis[-1] + slack):
        raise BenchError("a charge window lies outside the waveform")
    return np.interp(starts + period, time_axis, charge) - np.interp(starts, time_axis, charge)


def sweep_points(errors, charges, count, cycles_per_error=CYCLES_PER_ERROR, settle=SETTLE_CYCLES, lead=LEAD_STEPS):
    """Mean error and charge of each measured step of the schedule, from all but the first cycle of a longer step."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    settle += lead * cycles_per_error
    expected = settle + count * cycles_per_error
    if len(errors) != expected or len(charges) != expected:
        raise BenchError(f"{len(errors)} errors and {len(charges)} charges, {expected} expected")
    point_errors, point_charges = [], []
    for step in range(count):
        first = settle + step * cycles_per_error + (1 if cycles_per_error > 1 else 0)
        last = settle + (step + 1) * cycles_per_error
        point_errors.append(errors[first:last].mean())
        point_charges.append(charges[first:last].mean())
    return np.array(point_errors), np.array(point_charges)


def incremental_gains(errors, charges):
    """Slope of charge against error between adjacent points, in the order of increasing error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(errors) != len(charges) or len(errors) < 2:
        raise BenchError("a gain needs at least two points of error and charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("an error or charge is not finite")
    order = np.argsort(errors)
    spacing = np.diff(errors[order])
    if np.any(spacing <= 0):
        raise BenchError("two points have the same error")
    return np.diff(charges[order]) / spacing


def slope_and_zero(errors, charges):
    """Least-squares slope of charge against error (the pulsed current) and the charge at zero error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    incremental_gains(errors, charges)
    if errors.min() > 0 or errors.max() < 0:
        raise BenchError("the errors do not span zero")
    slope = np.polyfit(errors, charges, 1)[0]
    order = np.argsort(errors)
    zero = float(np.interp(0.0, errors[order], charges[order]))
    return float(slope), zero


def summary(results):
    """Sign-off figures from each code's points and static current: {code: (errors, charges, icp_static)}."""
    if not results:
        raise BenchError("no code was swept")
    shares, offsets, figures = [], [], {}
    for code, (errors, charges, icp_static) in sorted(results.items()):
        if not icp_static > 0:
            raise BenchError(f"code {code}: static pump current {icp_static} is not positive")
        gains = incremental_gains(errors, charges)
        slope, zero = slope_and_zero(errors, charges)
        if not slope > 0:
            raise BenchError(f"code {code}: charge falls with error")
        shares.append(gains.min() / icp_static)
        offsets.append(abs(zero / slope))
        figures[f"icp_code{code}_ua"] = slope * 1e6
    figures["gain_min_share"] = min(shares)
    figures["static_offset_ps"] = max(offsets) * 1e12
    return figures


def static_deck(site, codes):
    """Bias outputs, pump currents at each code and the pump's own capacitance, vctrl held at the sweep's voltage."""
    vdd = site.vdd
    preset = VCTRL_SHARE * vdd
    lines = ["* static pump currents"] + site.includes() + pump_pins(vdd, 0)
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += bias_and_loads()
    lines += ["vib ib_cp ib_pump 0",
              "xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_pump vctrl vdd vss cp",
              f"vhold vctrl 0 dc {preset:.5f} ac 1"]
    control = [".control", "set num_threads=1", "set numdgt=12", OPERATING_POINT]

    # both switches parked: bias outputs, leakage and the capacitance of the pump's output at 10 MHz
    control += ["op", 'echo "ib_cp = $&i(vib)"', 'echo "leak = $&i(vhold)"']
    control += [f'echo "{name} = $&v({name})"' for name in ("vforce_lo", "vforce_mid", "vforce_hi")]
    control += ["ac lin 1 2meg 2meg", "let c_pump = imag(i(vhold)) / (2 * pi * 2e6)", 'echo "c_pump = $&c_pump"']
    for code in codes:
        for index, level in enumerate(bits(code)):
            control.append(f"alter vicp{index} = {vdd * level}")
        for side, (up, dn) in (("up", (vdd, 0)), ("dn", (0, vdd))):
            control += [f"alter vup = {up}", f"alter vupb = {vdd - up}", f"alter vdn = {dn}",
                        f"alter vdnb = {vdd - dn}", "op", f'echo "static_{side}_code{code} = $&i(vhold)"']
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def static_run(site, codes):
    """Operating-point figures of the pump and bias: bias outputs, leakage, capacitance and Icp at each code."""
    text = site.run("static", static_deck(site, codes))
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in STATIC_NAMES or name.startswith("static_"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"static run printed {line.strip()!r}") from None
    missing = [name for name in STATIC_NAMES if name not in values]
    if missing:
        raise BenchError(f"static run did not print {', '.join(missing)}")
    # current that the pump sources into vctrl flows into vhold, and the ac current into it is -jwC
    static = {name: values[name] for name in ("ib_cp", "vforce_lo", "vforce_mid", "vforce_hi")}
    static["leak"] = values["leak"]
    static["c_pump"] = -values["c_pump"]
    if not 10e-6 < static["ib_cp"] < 40e-6:
        raise BenchError(f"ib_cp is {static['ib_cp']:.3e} A: the bias did not start")
    if not 0.1e-12 < static["c_pump"] < 5e-12:
        raise BenchError(f"pump output capacitance {static['c_pump']:.3e} F is implausible")
    static["icp"] = {}
    for code in codes:
        try:
            up = values[f"static_up_code{code}"]
            dn = -values[f"static_dn_code{code}"]
        except KeyError as missing:
            raise BenchError(f"static current {missing} was not printed") from None
        if not (up > 0 and dn > 0):
            raise BenchError(f"code {code}: static currents up {up:.3e} A and down {dn:.3e} A")
        static["icp"][code] = 0.5 * (up + dn)
    return static


def held_charge(time_axis, voltage, capacitance, starts, period=PERIOD):
    """Charge that a capacitance takes up over each window, from its voltage at the window's ends."""
    starts = np.asarray(starts, dtype=float)
    change = np.interp(starts + period, time_axis, voltage) - np.interp(starts, time_axis, voltage)
    return capacitance * change


def sweep(site, code, static, errors=ERRORS, skew=None, cycles_per_error=CYCLES_PER_ERROR, **settings):
    """Errors at the pins and charges into the filter of each point of one code's sweep, and the vctrl ripple."""
    if skew is None:
        skew = clock_skew(site)
    schedule = error_schedule(errors, cycles_per_error)
    deck, data = sweep_deck(site, code, schedule, skew, static, **settings)
    wave = site.run(f"sweep_code{code}", deck, data=data)
    count = len(schedule)
    pins = pin_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], site.vdd, count)

    # the filter starts behind the switches, so the pump's own output capacitance counts
    starts = START + PERIOD * (np.arange(count) - 0.5)
    starts[0] = START - PERIOD / 4
    charges = cycle_charges(wave["time"], wave["i(vmeter)"], starts)
    charges += held_charge(wave["time"], wave[f"v({PUMP_OUTPUT})"], static["c_pump"], starts)
    charges[0] = np.nan

    window = wave["time"] > START + (count - 2.5) * PERIOD
    ripple = 0.5 * np.ptp(wave["v(vctrl)"][window])
    point_errors, point_charges = sweep_points(pins, charges, len(errors), cycles_per_error)
    return point_errors, point_charges, ripple


def pulsed_current(site, code, errors=tuple(1e-12 * step for step in range(-40, 41, 20))):
    """Pump current at a code from pulsed runs (slope of charge against error) and charge per cycle at zero error."""
    static = static_run(site, [code])
    point_errors, point_charges, _ = sweep(site, code, static, errors)
    return slope_and_zero(point_errors, point_charges)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits, outside signoff")
    parser.add_argument("--tag", help="suffix of the run folder")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--ripple", type=float, default=RIPPLE_AMPS, help="2f0 current into vctrl, A peak")
    parser.add_argument("--phase", type=float, default=0.0, help="2f0 phase at the feedback edge, degrees")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="largest time step, s")
    parser.add_argument("--trtol", type=float, help="ngspice's truncation error factor")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice's relative tolerance")
    parser.add_argument("--descending", action="store_true", help="sweep from the highest error down")
    parser.add_argument("--cycles", type=int, default=CYCLES_PER_ERROR, help="reference cycles at each error")
    parser.add_argument("--errors", type=float, nargs=3, metavar=("FIRST", "LAST", "STEP"),
                        help="a shorter sweep while designing, ps")
    args = parser.parse_args()
    try:
        site = Site("pump", args.corner, args.tag)
        skew = clock_skew(site)
        static = static_run(site, args.codes)
        log(f"clock path skew {skew * 1e12:.1f} ps, ib_cp {static['ib_cp'] * 1e6:.2f} uA, "
            f"parked leakage {static['leak'] * 1e9:.3f} nA, pump output {static['c_pump'] * 1e12:.3f} pF")
        errors = ERRORS
        if args.errors:
            first, last, step = args.errors
            errors = tuple(1e-12 * value for value in np.arange(first, last + step / 2, step))
        if args.descending:
            errors = errors[::-1]
        results, ripples = {}, []
        for code in args.codes:
            pins, charges, ripple = sweep(site, code, static, errors, skew, args.cycles, ripple_amps=args.ripple,
                                          ripple_phase=args.phase, max_step=args.step, trtol=args.trtol, reltol=args.reltol)
            results[code] = (pins, charges, static["icp"][code])
            ripples.append(ripple)
            for error, charge in zip(pins, charges):
                log(f"code {code}: error {error * 1e12:7.2f} ps, charge {charge * 1e15:8.3f} fC")
            log(f"code {code}: static Icp {static['icp'][code] * 1e6:.2f} uA, vctrl ripple {ripple * 1e3:.1f} mV, "
                "gains " + " ".join(f"{gain * 1e6:.0f}" for gain in incremental_gains(pins, charges)))
        figures = summary(results)
    except (BenchError, measure.MeasureError) as error:
        log(f"pump bench failed: {error}")
        return 1
    figures["cpu_s"] = site.cpu_total()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
