#!/usr/bin/env python3
"""Reference spur from the vctrl ripple of the detector, pump and filter at the static phase offset.

The spur of harmonic n of the reference follows from narrowband FM of the oscillator:
20 log10(Kvco Vn / (2 n fref)) dBc, with Vn the amplitude of that harmonic on vctrl.
"""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_setup, pump, vco  # noqa: E402
from benches.paused import PausedRun  # noqa: E402
from benches.site import OPERATING_POINT, TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import calibration, measure  # noqa: E402

PERIOD = loop_setup.REF_PERIOD
REFERENCE_HZ = 1 / PERIOD
RATIO = loop_setup.RATIO
TARGET_HZ = loop_setup.TARGET_HZ
HARMONICS = 5

# open loop: the loop bench's segment timing and force resistor, oscillator and its clock load only
START_TIME = loop_setup.START_TIME
SEGMENT = loop_setup.SEGMENT
SEGMENT_SETTLE = loop_setup.SEGMENT_SETTLE
PROBE_STEP = loop_setup.PROBE_STEP
PRESET_TRIES = loop_setup.PRESET_TRIES
PRESET_TOLERANCE_HZ = loop_setup.PRESET_TOLERANCE_HZ
OPEN_STEP = loop_setup.MAX_STEP

# rough Kvco for the first guess of the lock point only
GUESS_KVCO = 250e6

# tank harmonics that drive the varactor gates
TANK_HARMONICS = 3

# closed runs: the first feedback edge, the offset search and the settled run
START = 2e-9
SEARCH_HOLD = 2
SEARCH_ERRORS = (-10e-12, 10e-12)
SETTLE_CYCLES = 5
FINAL_TRIES = 3
MAX_STEP = pump.MAX_STEP
RELTOL = pump.RELTOL
FEEDBACK_RESISTANCE = 100
CLAMP_RESISTANCE = 100
CLAMP_RELEASE = 1.2e-9
CLAMP_RAMP = 0.3e-9

# the feedback edge is placed within this of the static phase offset
OFFSET_TOLERANCE = 1e-12

# a zero charge further out than this means the detector paired each feedback edge with the next
# reference edge, which it can do when fed fixed edges, and which leaves the charge nanoseconds off
MAX_OFFSET = 200e-12

# the ripple's cycle-to-cycle change must stay under this share of its peak-to-peak
REPEAT_LIMIT = 0.1

# a ripple that has not repeated gets the settled run again, longer by SETTLE_CYCLES each time
LONGER_RUNS = 2

# mean over one tank period, which removes the tank's f0 and 2f0 on vctrl and keeps the reference harmonics
SMOOTHING = 1 / TARGET_HZ


class RippleError(BenchError):
    """A ripple record is too short, garbled or not settled."""


class RippleUnsettled(RippleError):
    """The ripple still changes from one cycle to the next."""


# ripple to spur

def period_window(time_axis, value, start, period):
    """Samples of one period from start, with both ends interpolated in."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != value.shape or time_axis.size < 2:
        raise RippleError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(value))):
        raise RippleError("the record holds a value that is not finite")
    if np.any(np.diff(time_axis) <= 0):
        raise RippleError("time does not rise")
    if not period > 0:
        raise RippleError(f"period {period} is not positive")
    stop = start + period
    slack = 1e-6 * period
    if start < time_axis[0] - slack or stop > time_axis[-1] + slack:
        raise RippleError(f"the record from {time_axis[0]:.4e} to {time_axis[-1]:.4e} s does not hold "
                          f"the period from {start:.4e} s")
    inside = (time_axis > start) & (time_axis < stop)
    if np.count_nonzero(inside) < 16:
        raise RippleError(f"{np.count_nonzero(inside)} samples in the period, 16 needed")
    times = np.concatenate(([start], time_axis[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_axis, value)], value[inside], [np.interp(stop, time_axis, value)]))
    return times, values


def harmonics(time_axis, value, start, period, count=HARMONICS):
    """Peak amplitude of harmonics 1 to count of one period from start.

    The straight line between the period's ends is taken out first, so a residual drift of the
    mean does not read as a sawtooth.
    """
    if count < 1:
        raise RippleError("at least one harmonic is needed")
    times, values = period_window(time_axis, value, start, period)
    phase = (times - start) / period
    values = values - (values[0] + (values[-1] - values[0]) * phase)
    amplitudes = []
    for harmonic in range(1, count + 1):
        product = values * np.exp(-2j * np.pi * harmonic * phase)
        amplitudes.append(abs(2 / period * np.sum(step_integrals(times, product))))
    return np.array(amplitudes)


def spur_dbc(kvco, amplitude, harmonic, reference_hz=REFERENCE_HZ):
    """Sideband of narrowband FM by a sinusoid of the given amplitude at harmonic n of the reference."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise RippleError(f"Kvco {kvco} is not a positive number")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise RippleError(f"ripple amplitude {amplitude} is not a positive number")
    if harmonic < 1:
        raise RippleError(f"harmonic {harmonic} is not 1 or more")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * reference_hz))


def spurs(kvco, amplitudes, reference_hz=REFERENCE_HZ):
    return [spur_dbc(kvco, amplitude, harmonic, reference_hz) for harmonic, amplitude in enumerate(amplitudes, 1)]


def step_integrals(time_axis, value):
    """Integral over each time step: the trapezoid less its error term, from the slopes at both ends.

    Plain trapezoids leave up to 0.1 mV of the tank's 2f0 in a 250 ps mean of vctrl at 6.25 ps steps, and
    the simulator's steps fall differently in every cycle, so that residue read as a ripple that had not
    settled.
    """
    step = np.diff(time_axis)
    slope = np.gradient(value, time_axis)
    return 0.5 * step * (value[1:] + value[:-1]) + step ** 2 * (slope[:-1] - slope[1:]) / 12


def running_integral(time_axis, value, moments):
    """Integral of value from the record's start to each moment, cubic within a step.

    The cubic matches the integral and its slope, the value itself, at both ends of the step.
    """
    integral = np.concatenate(([0.0], np.cumsum(step_integrals(time_axis, value))))
    index = np.clip(np.searchsorted(time_axis, moments, side="right") - 1, 0, time_axis.size - 2)
    step = time_axis[index + 1] - time_axis[index]
    share = (moments - time_axis[index]) / step
    return ((2 * share ** 3 - 3 * share ** 2 + 1) * integral[index]
            + (share ** 3 - 2 * share ** 2 + share) * step * value[index]
            + (3 * share ** 2 - 2 * share ** 3) * integral[index + 1]
            + (share ** 3 - share ** 2) * step * value[index + 1])


def smoothed(time_axis, value, width=SMOOTHING):
    """Running mean over width, on the record's own time points (the ends use what lies inside)."""
    time_axis = np.asarray(time_axis, dtype=float)
    value = np.asarray(value, dtype=float)
    low = np.maximum(time_axis - width / 2, time_axis[0])
    high = np.minimum(time_axis + width / 2, time_axis[-1])
    return (running_integral(time_axis, value, high) - running_integral(time_axis, value, low)) / (high - low)


def repetition(time_axis, value, start, period, width=SMOOTHING):
    """Peak-to-peak of the smoothed ripple over the period from start, and its largest change from the period before."""
    time_axis = np.asarray(time_axis, dtype=float)
    if time_axis.size < 2 or start - period - width / 2 < time_axis[0] or start + period + width / 2 > time_axis[-1]:
        raise RippleError("the record does not hold the measured period, the one before it and the smoothing either side")
    average = smoothed(time_axis, value, width)
    times, last = period_window(time_axis, average, start, period)
    before = np.interp(times - period, time_axis, average)
    return float(np.ptp(last)), float(np.max(np.abs(last - before)))


def check_settled(ripple, change, limit=REPEAT_LIMIT):
    if not ripple > 0:
        raise RippleError("the ripple is flat")
    if change > limit * ripple:
        raise RippleUnsettled(f"the ripple changed by {change * 1e6:.1f} uV from one cycle to the next, "
                          f"more than {limit:.0%} of its {ripple * 1e6:.1f} uV")


# open loop: band, pump code, lock point and Kvco as calibration finds them

@dataclass
class Segment:
    level: float
    start: float
    stop: float
    vctrl: float = math.nan
    frequency: float = math.nan
    amplitude: float = math.nan


@dataclass
class OpenLoop:
    force: tuple
    band: int = -1
    code: int = -1
    count_difference: int = 0
    lock_vctrl: float = math.nan
    kvco: float = math.nan
    tank: dict = field(default_factory=dict)


def oscillator_deck(site, name, band, levels):
    """The oscillator with its coil and divider, vctrl stepped through levels behind the force resistor and the filter."""
    segments = []
    moment = 0.0
    for index, level in enumerate(levels):
        length = START_TIME + SEGMENT - SEGMENT_SETTLE if index == 0 else SEGMENT
        segments.append(Segment(level, moment, moment + length))
        moment += length
    points = [(0.0, levels[0])]
    for segment in segments[1:]:
        points += [(segment.start, points[-1][1]), (segment.start + 50e-12, segment.level)]
    points.append((moment, levels[-1]))

    lines = vco.deck_head(site, f"* open loop {name}", divider=True)
    lines.append(".param " + " ".join(f"b{index}={level}" for index, level in enumerate(vco.band_bits(band))))
    lines += vco.oscillator_lines("{vdd}", [f"vforce force 0 {loop_setup.pwl(points)}",
                                            f"rforce force vctrl {loop_setup.FORCE_RESISTANCE:g}",
                                            "xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f"], divider_vdd=site.vdd)
    lines.append(f".ic v(vctrl)={levels[0]:.6f} v(xlpf.c1_top)={levels[0]:.6f}")
    data = f"{name}.txt"
    lines += loop_setup.control_lines([*vco.SAVED.split(), "v(vctrl)"], data, moment, OPEN_STEP)
    return "\n".join(lines) + "\n", data, segments


def oscillator_run(site, name, band, levels):
    deck, data, segments = oscillator_deck(site, name, band, levels)
    wave = loop_setup.run(site, name, deck, data)
    for segment in segments:
        window = (segment.stop - (SEGMENT - SEGMENT_SETTLE), segment.stop)
        segment.frequency, segment.amplitude = vco.divided_figures(wave, window)
        if segment.amplitude < loop_setup.MIN_AMPLITUDE:
            raise BenchError(f"{name}: the oscillator has not started ({segment.amplitude:.3f} V)")
        segment.vctrl = measure.mean_between(wave["time"], wave["v(vctrl)"], *window)
        log(f"band {band}: {segment.frequency / 1e9:.5f} GHz at {segment.vctrl:.4f} V")
    return segments, wave


def tank_harmonics(time_axis, tp, tn, window, count=TANK_HARMONICS):
    """DC and harmonics of tp and tn over whole tank cycles in the window, phased to a rising zero crossing of tp - tn.

    Returns {node: [(amplitude, phase_deg), ...]} with the DC first at harmonic 0, for cosines of
    k times the tank frequency.
    """
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    edges = measure.crossings(time_axis[inside], tp[inside] - tn[inside], 0.0)
    if len(edges) < 3:
        raise BenchError("fewer than three tank cycles in the window")
    start, stop = edges[0], edges[-1]
    cycles = len(edges) - 1
    period = (stop - start) / cycles
    result = {}
    for node, value in (("tp", tp), ("tn", tn)):
        times, values = period_window(time_axis, value, start, stop - start)
        phase = (times - start) / period
        terms = []
        for harmonic in range(count + 1):
            product = values * np.exp(-2j * np.pi * harmonic * phase)
            mean = np.sum(step_integrals(times, product)) / (stop - start)
            scale = 1 if harmonic == 0 else 2
            terms.append((float(abs(scale * mean)), float(np.degrees(np.angle(mean)))))
        result[node] = terms
    return result


def open_loop(site):
    """Band and pump code as model/calibration.py chooses them from counts, the 4.0 GHz vctrl and Kvco there."""
    force = loop_setup.force_voltages(site)
    found = OpenLoop(force=force)
    low, mid, high = force
    band_runs = {}

    def count_at_band(band):
        if band not in band_runs:
            band_runs[band] = oscillator_run(site, f"band{band:02d}", band, [mid])[0][0]
        return loop_setup.count_in(band_runs[band].frequency, 1024)

    found.band = calibration.choose_band(count_at_band)
    centre = band_runs[found.band]

    # count difference over the Kvco window between the mid and the lock-side force voltage
    side = high if centre.frequency < TARGET_HZ else low
    guess = min(max(mid + (TARGET_HZ - centre.frequency) / GUESS_KVCO, low), high)
    segments, wave = oscillator_run(site, "kvco", found.band, [mid, side, guess, guess + PROBE_STEP, guess - PROBE_STEP])
    mid_count = loop_setup.count_in(segments[0].frequency, calibration.KVCO_WINDOW)
    side_count = loop_setup.count_in(segments[1].frequency, calibration.KVCO_WINDOW)
    found.count_difference = side_count - mid_count if side > mid else mid_count - side_count
    found.code = calibration.pump_code(found.count_difference)
    log(f"band {found.band}, count difference {found.count_difference}, pump code {found.code}")

    # lock point from a quadratic through three points within the tolerance of 4.0 GHz
    probes = segments[2:]
    for attempt in range(PRESET_TRIES + 1):
        middle, fit = loop_setup.local_fit([(s.vctrl, s.frequency) for s in probes])
        if abs(probes[0].frequency - TARGET_HZ) <= PRESET_TOLERANCE_HZ:
            break
        if attempt == PRESET_TRIES:
            raise BenchError(f"no point within {PRESET_TOLERANCE_HZ / 1e6:.0f} MHz of 4.0 GHz "
                             f"after {PRESET_TRIES} tries")
        guess = loop_setup.solve_fit(middle, fit)
        if not low - 0.2 < guess < high + 0.2:
            raise BenchError(f"the lock point {guess:.3f} V lies far outside the force range")
        segments, wave = oscillator_run(site, f"preset{attempt + 1}", found.band,
                                        [guess, guess + PROBE_STEP, guess - PROBE_STEP])
        probes = segments
    found.lock_vctrl = loop_setup.solve_fit(middle, fit)
    _, slope, curvature = fit
    found.kvco = slope + 2 * curvature * (found.lock_vctrl - middle)
    centre_window = (probes[0].stop - (SEGMENT - SEGMENT_SETTLE), probes[0].stop)
    found.tank = tank_harmonics(wave["time"], wave["v(tp)"], wave["v(tn)"], centre_window)
    log(f"4.0 GHz at {found.lock_vctrl:.4f} V, Kvco {found.kvco / 1e6:.1f} MHz/V, tank "
        + ", ".join(f"{node} {terms[0][0]:.3f} V + {terms[1][0]:.3f} V" for node, terms in found.tank.items()))
    return found


# detector, pump, filter and varactors at a given phase error

@dataclass
class Closed:
    errors: np.ndarray
    charges: np.ndarray
    starts: np.ndarray
    wave: dict


def tank_sources(tank, phase_deg):
    """tp and tn as a DC source and one sine source a harmonic in series, the fundamental crossing zero
    rising (tp above tn) at each feedback source edge, shifted by phase_deg of the fundamental."""
    frequency = RATIO / PERIOD
    lines = []
    for node, terms in tank.items():
        last = len(terms) - 1
        lines.append(f"v{node}0 {node if last == 0 else node + '_0'} vss {terms[0][0]:.6f}")
        for harmonic, (amplitude, angle) in enumerate(terms[1:], 1):
            shift = angle + 90 + harmonic * (phase_deg - 360 * frequency * START)
            top = node if harmonic == last else f"{node}_{harmonic}"
            lines.append(f"v{node}{harmonic} {top} {node}_{harmonic - 1} "
                         f"sin(0 {amplitude:.6f} {harmonic * frequency:.6e} 0 0 {shift % 360:.4f})")
    return lines


def clock_lines(vdd, errors, stop):
    """Reference through a 50 ohm source and refbuf, feedback through 100 ohm and the static divider's output inverter.

    The feedback edges are fixed and reference edge k comes errors[k] ahead of feedback edge k at the sources.
    """
    edges = [START + index * PERIOD - error for index, error in enumerate(errors)]
    lines = [f"vref ref_src vss {loop_setup.pwl(loop_setup.reference_points(vdd, edges, stop))}",
             f"rref ref_src ref_in {loop_setup.REFERENCE_RESISTANCE}", "cw_ref_in ref_in vss 10f",
             "xrefbuf ref_in ref clk_ctl vdd vss refbuf", "cw_ref ref vss 15f", "cw_clk_ctl clk_ctl vss 30f"]
    edge = loop_setup.REFERENCE_EDGE
    lines += [f"vfb fb_src vss pulse({vdd} 0 {START - edge / 2:.4e} {edge:.4e} {edge:.4e} "
              f"{PERIOD / 2 - edge:.4e} {PERIOD:.4e})",
              f"rfb fb_src fb_drv {FEEDBACK_RESISTANCE}",
              "xfb_n fb fb_drv vss vss cp_nfet w=2 l=0.15",
              "xfb_p fb fb_drv vdd vdd cp_pfet w=4 l=0.15",
              "cw_fb fb vss 40f",
              "xpfd ref fb up upb dn dnb vdd vss pfd"]
    lines += [f"cw_{pin} {pin} vss 3f" for pin in ("up", "upb", "dn", "dnb")]
    return lines


def load_lines(tank, phase_deg):
    """The filter, the top level's wire and the oscillator's five varactor units with their wire, gates on the tank."""
    lines = ["xlpf vctrl vss lpf", "cw_vctrl vctrl vss 20f"]
    lines += [f"xvar{unit} tp tn vctrl vss vco_var" for unit in range(1, 6)]
    lines += ["cw_vco vctrl vss 10f"]
    return lines + tank_sources(tank, phase_deg)


def closed_stop(cycles):
    return START + (cycles - 0.5) * PERIOD + 0.2e-9


def closed_deck(site, name, found, errors, phase_deg, max_step=MAX_STEP, paused=False, pause=None):
    """The closed deck over all errors; a paused deck waits for commands after its analysis stops at pause."""
    vdd = site.vdd
    stop = closed_stop(len(errors))
    lines = [f"* reference spur {name}, band {found.band}, pump code {found.code}"] + site.includes()
    lines += pump.pump_pins(vdd, found.code)
    lines += clock_lines(vdd, errors, stop)
    lines += pump.bias_and_loads()
    lines += ["xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp pump vdd vss cp",
              "vmeter pump vctrl 0"]
    lines += load_lines(found.tank, phase_deg)

    # the varactors' mean charge under the tank's swing differs from their charge at the operating point,
    # and that difference would lift vctrl by about 20 mV and decay over four cycles through R1, so a
    # clamp holds vctrl at the lock voltage while the tank starts and lets go before the first edge.
    # The clamp also sets vctrl and c1 in the operating point. An .ic on vctrl beside it sent the
    # ss_cold operating point to ngspice's transient fallback.
    lines += [f"vclamp clamp vss pwl(0 1 {CLAMP_RELEASE:.4e} 1 {CLAMP_RELEASE + CLAMP_RAMP:.4e} 0)",
              f"bclamp vctrl vss i=v(clamp)*(v(vctrl)-{found.lock_vctrl:.6f})/{CLAMP_RESISTANCE:g}"]
    lines.append(loop_setup.ic_line(loop_setup.LATCHES, vdd))
    saved = list(CLOSED_SAVED)
    data = f"{name}.txt"
    lines += [TRANSIENT + f" reltol={RELTOL}", ".control", "set num_threads=1", "set numdgt=12"]
    if paused:
        lines += ["set noaskquit", "save " + " ".join(saved), OPERATING_POINT]
        lines += [PausedRun.stop_line(pause)] if pause else []
        lines += [f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}", "set wr_singlescale", "set wr_vecnames"]
    else:
        lines += ["save " + " ".join(saved), OPERATING_POINT, f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saved), "quit"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", data


CLOSED_SAVED = ("v(ref)", "v(fb)", "i(vmeter)", "v(vctrl)", f"v({pump.PUMP_OUTPUT})")


def load_leakage(site, found):
    """DC current that the filter and varactors draw from vctrl at the lock point, tank at its mean."""
    lines = ["* loads on vctrl"] + site.includes() + [f"vdd vdd 0 {site.vdd}", "vss vss 0 0"]
    lines += load_lines({node: terms[:1] for node, terms in found.tank.items()}, 0.0)
    lines += [f"vhold vctrl 0 {found.lock_vctrl:.6f}",
              ".control", "set num_threads=1", "set numdgt=12", "op", 'echo "draw = $&i(vhold)"',
              "quit", ".endc", ".end"]
    text = site.run("loads", "\n".join(lines) + "\n")
    loop_setup.check_operating_point(site, "loads")
    values = [line.partition("=")[2] for line in text.splitlines() if line.startswith("draw =")]
    if len(values) != 1:
        raise BenchError("the load run did not print its current")
    # the source supplies what the loads draw, so its own current is negative
    return -float(values[0])


def closed_run(site, name, found, errors, static, draw, phase_deg, max_step=MAX_STEP):
    """Phase error at the pins and net charge into vctrl of each cycle, the pump's own output
    capacitance counted and the loads' leakage taken out."""
    deck, data = closed_deck(site, name, found, errors, phase_deg, max_step)
    wave = loop_setup.run(site, name, deck, data)
    return closed_record(site, wave, errors, static, draw)


def pause_after(site, errors, cycles):
    """Text of the first corner of reference edge cycles in the deck over errors, or None past its last edge.

    It lies about half a period after the end of a run of cycles, and the record is cut back to that end.
    """
    if cycles >= len(errors):
        return None
    edges = [START + index * PERIOD - error for index, error in enumerate(errors)]
    points = loop_setup.reference_points(site.vdd, edges, closed_stop(len(errors)))
    return f"{points[1 + 4 * cycles][0]:.9e}"


def closed_record(site, wave, errors, static, draw):
    count = len(errors)
    pins = pump.pin_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], site.vdd, count)
    starts = START + PERIOD * (np.arange(count) - 0.5)
    starts[0] = START - PERIOD / 4
    charges = pump.cycle_charges(wave["time"], wave["i(vmeter)"], starts)
    charges += pump.held_charge(wave["time"], wave[f"v({pump.PUMP_OUTPUT})"], static["c_pump"], starts)
    charges -= draw * PERIOD
    charges[0] = np.nan
    return Closed(pins, charges, starts, wave)


def hold_mean(values, first, count):
    """Mean of a hold of count cycles from first, its first cycle left out."""
    return float(np.mean(values[first + 1:first + count]))


def zero_charge(errors, charges, limit=MAX_OFFSET):
    """Slope of charge against error through two or more points, and the error of zero charge."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or np.ptp(errors) < 1e-12:
        raise BenchError("the offset search needs two errors at least 1 ps apart")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("an error or charge of the offset search is not finite")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise BenchError(f"the charge falls with the phase error ({slope * 1e6:.1f} uA)")
    offset = -intercept / slope
    if abs(offset) > limit:
        raise BenchError(f"zero charge lies at {offset * 1e12:.0f} ps, beyond {limit * 1e12:.0f} ps: "
                         "the detector may pair the wrong edges")
    return float(slope), float(offset)


def clock_skew(site):
    """Feedback less reference at the detector's pins when both sources switch together."""
    count = 3
    stop = START + (count - 0.5) * PERIOD
    lines = ["* clock path skew"] + site.includes() + [f"vdd vdd 0 {site.vdd}", "vss vss 0 0"]
    lines += clock_lines(site.vdd, [0.0] * count, stop)
    lines.append(loop_setup.ic_line(loop_setup.LATCHES, site.vdd))
    lines += loop_setup.control_lines(["v(ref)", "v(fb)"], "skew.txt", stop, 5e-12)
    wave = loop_setup.run(site, "skew", "\n".join(lines) + "\n", "skew.txt")
    return float(np.mean(pump.pin_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], site.vdd, count)))


def static_offset(site, found, static, draw, phase_deg, max_step=MAX_STEP):
    """Search run at two errors either side of zero at the pins, each held SEARCH_HOLD cycles."""
    skew = clock_skew(site)
    log(f"clock path skew {skew * 1e12:.1f} ps")
    errors = [error - skew for error in SEARCH_ERRORS]
    errors = [errors[0]] + [error for error in errors for _ in range(SEARCH_HOLD)]
    result = closed_run(site, "search", found, errors, static, draw, phase_deg, max_step)
    points = [(hold_mean(result.errors, 1 + index * SEARCH_HOLD, SEARCH_HOLD),
               hold_mean(result.charges, 1 + index * SEARCH_HOLD, SEARCH_HOLD)) for index in range(len(SEARCH_ERRORS))]
    for error, charge in points:
        log(f"search: {error * 1e12:7.2f} ps at the pins, {charge * 1e15:8.3f} fC a cycle")
    slope, offset = zero_charge(*zip(*points))
    skew = float(np.mean(result.errors - np.array(errors)))
    log(f"search: {slope * 1e6:.1f} uA pulsed, zero charge at {offset * 1e12:.2f} ps, clock skew {skew * 1e12:.1f} ps")
    return slope, offset, skew


def settled_run(site, found, static, draw, phase_deg, slope, offset, skew, cycles, max_step=MAX_STEP,
                longest=None, previous=None, counter=None):
    """Runs at the offset until the last cycle's charge lies within OFFSET_TOLERANCE of zero.

    Each run is a paused session over longest cycles, measured after cycles. previous, a session
    paused at the same offset over fewer cycles, is continued instead of run again. Returns the
    result, the offset, the residual and the session, still paused, for a longer run after it.
    """
    longest = max(longest or cycles, cycles)
    counter = counter if counter is not None else [0]
    for attempt in range(1, FINAL_TRIES + 1):
        if previous is not None and attempt == 1 and previous.offset == offset:
            session = previous
        else:
            if previous is not None:
                previous.close()
            counter[0] += 1
            name = f"settled{counter[0]}"
            errors = [offset - skew] * longest
            deck, _ = closed_deck(site, name, found, errors, phase_deg, max_step, paused=True,
                                  pause=pause_after(site, errors, cycles))
            session = PausedRun(site, name, deck, CLOSED_SAVED, offset, errors)
        previous = None
        try:
            wave = session.until(closed_stop(cycles), pause_after(site, session.errors, cycles))
            result = closed_record(site, wave, [offset - skew] * cycles, static, draw)
        except BaseException:
            session.close(check=False)
            raise
        residual = result.charges[-1] / slope
        log(f"settled run {attempt}: {result.errors[-1] * 1e12:.2f} ps at the pins, "
            f"{result.charges[-1] * 1e15:.4f} fC in the last cycle, {residual * 1e12:.3f} ps from zero charge")
        if abs(residual) <= OFFSET_TOLERANCE:
            return result, offset, residual, session
        session.close()
        offset -= residual
    raise BenchError(f"the charge of a cycle stayed {residual * 1e12:.2f} ps from zero after {FINAL_TRIES} runs")


def ripple_figures(result, kvco):
    """Spurs of each harmonic of the last period centred on a feedback edge, after the repetition check."""
    time_axis = result.wave["time"]
    vctrl = result.wave["v(vctrl)"]
    start = result.starts[-1]
    ripple, change = repetition(time_axis, vctrl, start, PERIOD)
    check_settled(ripple, change)
    amplitudes = harmonics(time_axis, vctrl, start, PERIOD)
    levels = spurs(kvco, amplitudes)
    figures = {"ref_spur_dbc": max(levels)}
    figures.update({f"spur_h{harmonic}_dbc": level for harmonic, level in enumerate(levels, 1)})
    figures.update({"ripple_mv": ripple * 1e3, "ripple_h1_uv": amplitudes[0] * 1e6,
                    "repeat_share": change / ripple})
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits, outside signoff")
    parser.add_argument("--tag", help="suffix of the run folder")
    parser.add_argument("--tank-phase", type=float, default=0.0,
                        help="tank phase at the feedback source edge, degrees of the fundamental")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES + 2, help="reference cycles of the settled run")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="largest time step of the closed runs, s")
    args = parser.parse_args()
    try:
        site = Site("spur", args.corner, args.tag)
        found = open_loop(site)
        # the parked operating point alone: the search measures the pulsed Icp at the code
        static = pump.static_run(site, [])
        draw = load_leakage(site, found)
        log(f"pump code {found.code}: parked leakage {static['leak'] * 1e9:.3f} nA, "
            f"pump output {static['c_pump'] * 1e12:.3f} pF, loads draw {draw * 1e9:.3f} nA")
        slope, offset, skew = static_offset(site, found, static, draw, args.tank_phase, args.step)
        cycles = args.cycles
        longest = cycles + LONGER_RUNS * SETTLE_CYCLES
        session, counter = None, [0]
        try:
            for longer in range(LONGER_RUNS + 1):
                result, offset, residual, session = settled_run(
                    site, found, static, draw, args.tank_phase, slope, offset, skew, cycles, args.step,
                    longest, session, counter)
                try:
                    figures = ripple_figures(result, found.kvco)
                    break
                except RippleUnsettled as error:
                    if longer == LONGER_RUNS:
                        raise
                    cycles += SETTLE_CYCLES
                    log(f"{error}: settled run continued to {cycles} cycles")
        except BaseException:
            if session is not None:
                session.close(check=False)
            raise
        session.close()
        figures.update({"kvco_hz_per_v": found.kvco, "offset_ps": offset * 1e12, "residual_ps": residual * 1e12,
                        "settled_cycles": cycles,
                        "pulsed_icp_ua": slope * 1e6, "pump_code": found.code, "band": found.band,
                        "lock_vctrl_v": found.lock_vctrl})
    except (BenchError, calibration.CalibrationError, measure.MeasureError) as error:
        log(f"spur bench failed: {error}")
        return 1
    figures["cpu_s"] = site.cpu_total()
    log(f"spur bench: {figures['cpu_s']:.0f} s CPU")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
