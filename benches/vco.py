#!/usr/bin/env python3
"""Oscillator sign-off bench: tuning curves of every band, amplitude, Kvco, supply pushing and power."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.site import TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import measure  # noqa: E402

BANDS = tuple(range(32))
BAND_BITS = 5
CONTROL_LOW = 0.45
CONTROL_HIGH = 1.25
NOMINAL_VDD = 1.8
FORCE_AT_NOMINAL = (0.65, 0.85, 1.05)
TARGET_HZ = 4.0e9

# trap at 5 ps, 50 steps a cycle at 4 GHz
MAX_STEP = 5e-12

# staircase of vctrl: the first level also holds the start-up
START_UP = 20e-9
RAMP = 0.5e-9
SETTLE = 1.0e-9
WINDOW = 4e-9

# an odd band carries on from the even band below it, its one unit switched on with vctrl back at the first
# level. the units' switch nodes move through 81 kohm feeds: one unit switched on settles within about
# 0.1 MHz in 6 ns at ss, while more units, or one switched off, took tens of ns (schematic)
BAND_SETTLE = 6.0e-9

# supply pushing
PUSH_DELTA = 0.05
PUSH_EDGE = 1e-9
FAST_FROM = 5e-9
FAST_TO = 30e-9

# vctrl source resistance, and the pump's output while it is off
VCTRL_SOURCE_OHMS = 100
PUMP_OFF_OHMS = 1e9

# buffer and divider bias, as the bias block gives them at tt
IB_BUF = 50e-6
IB_DIV = 50e-6

# the quadrature divider's outputs, which must toggle at half the tank frequency in every window
DIVIDER_OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
DIVIDE_TOLERANCE = 0.01
SAVED = "v(tp) v(tn) " + " ".join(f"v({node})" for node in DIVIDER_OUTPUTS)

# 20 fC into tp
KICK = "pulse(0 200u 0 10p 10p 100p 1)"

# a copy of the first quadrature divider's clock input, which only the phase-noise bench still uses: a divider
# toggling at f0/2 would break the one-period state that its kicked runs start from
CLOCK_LOAD = """
.subckt clock_load cp cn vload vss
.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
.param wbias=1.6 wtail=16
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={wbias} l=0.15 ad={ad_of(wbias,1)} as={as_of(wbias,1)} pd={pd_of(wbias,1)} ps={ps_of(wbias,1)}
ibias vload nbias 50u
xcbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccp cp cpg sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xccn cn cng sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrbp nbias cpg vss sky130_fd_pr__res_high_po_0p35 l=19.2
xrbn nbias cng vss sky130_fd_pr__res_high_po_0p35 l=19.2
xtp1 dp1 cpg vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtp2 dp2 cpg vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtn1 dn1 cng vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xtn2 dn2 cng vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.15 ad={ad_of(wtail,1)} as={as_of(wtail,1)} pd={pd_of(wtail,1)} ps={ps_of(wtail,1)}
xrp1 vload dp1 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrp2 vload dp2 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrn1 vload dn1 vss sky130_fd_pr__res_high_po_2p85 l=2.0
xrn2 vload dn2 vss sky130_fd_pr__res_high_po_2p85 l=2.0
cwcpg cpg vss 3f
cwcng cng vss 3f
.ends clock_load
"""


def force_voltages(vdd):
    """Low, mid and high force voltages of the bias block, which scale with the supply."""
    return tuple(level * vdd / NOMINAL_VDD for level in FORCE_AT_NOMINAL)


def control_points(vdd):
    """vctrl levels of the staircase: both ends of the range, the force voltages and the points between them."""
    low, mid, high = force_voltages(vdd)
    return [CONTROL_LOW, low, (low + mid) / 2, mid, (mid + high) / 2, high, CONTROL_HIGH]


def band_bits(band):
    if not 0 <= band < 2 ** BAND_BITS:
        raise BenchError(f"band {band} lies outside 0 to {2 ** BAND_BITS - 1}")
    return [(band >> index) & 1 for index in range(BAND_BITS)]


def staircase(levels):
    """PWL points of a vctrl staircase and the measurement window of each level."""
    points = [(0.0, levels[0])]
    windows = [(START_UP - WINDOW, START_UP)]
    moment = START_UP
    for level in levels[1:]:
        points += [(moment, points[-1][1]), (moment + RAMP, level)]
        moment += RAMP + SETTLE + WINDOW
        windows.append((moment - WINDOW, moment))
    points.append((moment, levels[-1]))
    return points, windows, moment


def band_chains(bands):
    """The bands in runs of one start-up each: an even code and the odd one above it share a run."""
    bands = sorted(set(bands))
    chains = []
    for band in bands:
        if band % 2 and band - 1 in bands:
            chains[-1].append(band)
        else:
            chains.append([band])
    return chains


def band_schedule(bands, levels, vdd):
    """PWL points of vctrl and of each band bit over one run through the bands, and each band's windows.

    Every band climbs the staircase of levels. The next code and the ramp back to the first
    level start together at the end of the last window, and the bank settles for BAND_SETTLE.
    """
    vctrl = [(0.0, levels[0])]
    bits = [[(0.0, vdd * level)] for level in band_bits(bands[0])]
    windows = {}
    moment = START_UP
    for position, band in enumerate(bands):
        if position:
            for points, level in zip(bits, band_bits(band)):
                points += [(moment, points[-1][1]), (moment + RAMP, vdd * level)]
            vctrl += [(moment, vctrl[-1][1]), (moment + RAMP, levels[0])]
            moment += RAMP + BAND_SETTLE + WINDOW
        windows[band] = [(moment - WINDOW, moment)]
        for level in levels[1:]:
            vctrl += [(moment, vctrl[-1][1]), (moment + RAMP, level)]
            moment += RAMP + SETTLE + WINDOW
            windows[band].append((moment - WINDOW, moment))
    vctrl.append((moment, levels[-1]))
    for points in bits:
        points.append((moment, points[-1][1]))
    return vctrl, bits, windows, moment


def pwl(points):
    pairs = [f"{moment:.6e} {value:.5f}" for moment, value in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def divider_lines(vdd_source, vdd):
    """The quadrature divider behind the buffer, connected and wired as in the analog level."""
    # its own supply follows vdd, so the supply steps reach it while power stays that of core and buffer
    return [f"vdd_div vdd_div 0 {vdd_source}",
            "xqdiv vco_p vco_n i_p i_n q_p q_n ib_div vdd_div 0 qdiv",
            f"idiv aux ib_div {IB_DIV:.3e}",
            "cw_vco_p vco_p 0 15f",
            "cw_vco_n vco_n 0 15f",
            "cw_ib_div ib_div 0 20f",
            *(f"cw_{node} {node} 0 10f" for node in DIVIDER_OUTPUTS),
            # the converter's input pair, 6.9 fF differential at 2 GHz at tt (ac run of ip/c2c.sp)
            *(f"cin_{node} {node} 0 7f" for node in DIVIDER_OUTPUTS),
            # the latch loop is symmetric, so a noiseless run would hold it at balance
            f".ic v(i_p)={vdd:.4g} v(i_n)={vdd - 0.5:.4g} v(q_p)={vdd:.4g} v(q_n)={vdd - 0.5:.4g}"]


def oscillator_lines(vdd_source, vctrl_lines, band_lines=None, divider_vdd=None):
    """The oscillator with its bias, kick, band and vctrl sources.

    With divider_vdd the buffer drives the quadrature divider, its latches set apart at that
    supply. Without it the buffer drives the copy of the first divider's clock input.
    """
    lines = [f"vdd vdd 0 {vdd_source}"]
    if divider_vdd is None:
        lines.append("xvco tp tn vctrl band4 band3 band2 band1 band0 op on ib_buf vdd 0 vco")
    lines += ["xcoil tp tn 0 coil",
              "vaux aux 0 {vdd}",
              f"ibuf aux ib_buf {IB_BUF:.3e}",
              f"ikick 0 tp {KICK}"]
    if divider_vdd is None:
        lines += ["xload op on aux 0 clock_load",
                  "cwop op 0 15f",
                  "cwon on 0 15f"]
    else:
        lines += ["xvco tp tn vctrl band4 band3 band2 band1 band0 vco_p vco_n ib_buf vdd 0 vco",
                  *divider_lines(vdd_source, divider_vdd)]
    if band_lines is None:
        band_lines = [f"vband{index} band{index} 0 {{b{index}*vdd}}" for index in range(BAND_BITS)]
    return lines + band_lines + vctrl_lines


def deck_head(site, title, extra=(), divider=False):
    paths = ["coil/coil.sp", "ip/vco.sp", *extra]
    # the divider is not one of this bench's cells under signoff, so its schematic is included there
    if divider and ".subckt qdiv " not in site.netlist.read_text().lower():
        paths.append("ip/qdiv.sp")
    lines = [title] + site.includes(*paths)
    return lines if divider else lines + [CLOCK_LOAD]


def run(site, name, deck, data=None):
    """One ngspice run that must find its operating point without the transient fallback."""
    result = site.run(name, deck, data=data)
    if "Transient op started" in (site.dir / f"{name}.log").read_text(errors="replace"):
        raise BenchError(f"{name}: the operating point came from ngspice's transient fallback")
    return result


def window_figures(data, window):
    """Frequency and differential peak amplitude of the tank over one window."""
    time_axis = data["time"]
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few samples in the window from {window[0]:.3e} s")
    swing = data["v(tp)"][inside] - data["v(tn)"][inside]
    edges = measure.crossings(time_axis[inside], swing, 0.0)
    try:
        frequency = measure.mean_frequency(edges)
    except measure.MeasureError as error:
        raise BenchError(f"window from {window[0]:.3e} s: {error}") from None
    return frequency, 0.5 * float(np.max(swing) - np.min(swing))


def check_division(data, window, tank_hz):
    """Fails unless both divider outputs toggle at half the tank frequency over the window."""
    time_axis = data["time"]
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    for output in ("i", "q"):
        swing = data[f"v({output}_p)"][inside] - data[f"v({output}_n)"][inside]
        try:
            frequency = measure.mean_frequency(measure.crossings(time_axis[inside], swing, 0.0))
        except measure.MeasureError as error:
            raise BenchError(f"window from {window[0]:.3e} s: divider output {output}: {error}") from None
        if abs(2 * frequency / tank_hz - 1) > DIVIDE_TOLERANCE:
            raise BenchError(f"window from {window[0]:.3e} s: divider output {output} runs at "
                             f"{frequency / 1e9:.4f} GHz behind a {tank_hz / 1e9:.4f} GHz tank")


def divided_figures(data, window, misses=None):
    """window_figures of a run with the divider, which must divide by two there.

    With a list for misses, a window where the divider does not divide is logged and added to it
    instead of failing, so that a tank far outside the divider's range still gives its figures.
    """
    frequency, amplitude = window_figures(data, window)
    try:
        check_division(data, window, frequency)
    except BenchError as error:
        if misses is None:
            raise
        log(f"not divided: {error}")
        misses.append(str(error))
    return frequency, amplitude


def tuning_curves(site, bands, vctrls, misses=None):
    """Frequency and tank amplitude of each band at each vctrl, in one transient for each chain of bands.

    vctrl steps through vctrls in the order given in each band, and the first level of
    a chain's first band also carries the start-up. Returns {band: [(vctrl_v, freq_hz, amplitude_v), ...]}
    in the order of bands.
    """
    vctrls = [float(level) for level in vctrls]
    bands = [int(band) for band in bands]
    if not bands or not vctrls:
        raise BenchError("tuning curves need at least one band and one vctrl")
    if len(set(bands)) != len(bands):
        raise BenchError(f"bands {bands} repeat a code")

    # a second call on the same site must not overwrite the first one's CPU entry or data
    name, count = "tuning", 1
    while any(key == name or key.startswith(name + "_") for key in site.cpu):
        count += 1
        name = f"tuning{count}"

    curves = {}
    for index, chain in enumerate(band_chains(bands)):
        vctrl, bits, windows, stop = band_schedule(chain, vctrls, site.vdd)
        band_lines = [f"vband{bit} band{bit} 0 {pwl(points)}" for bit, points in enumerate(bits)]
        lines = deck_head(site, "oscillator tuning curves", divider=True)
        lines += oscillator_lines("{vdd}", [f"vstair stair 0 {pwl(vctrl)}",
                                            f"rstair stair vctrl {VCTRL_SOURCE_OHMS}"], band_lines,
                                  divider_vdd=site.vdd)
        run_name = f"{name}_{index}"
        lines += [TRANSIENT, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {SAVED}", f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                  f"wrdata {run_name}.txt {SAVED}", "quit", ".endc", ".end"]
        wave = run(site, run_name, "\n".join(lines) + "\n", data=f"{run_name}.txt")
        for band in chain:
            curves[band] = [(level, *divided_figures(wave, window, misses))
                            for level, window in zip(vctrls, windows[band])]
    for band in bands:
        log(f"band {band}: " + ", ".join(f"{freq / 1e9:.4f}" for _, freq, _ in curves[band]) + " GHz")
    return {band: curves[band] for band in bands}


# arithmetic on the tuning curves

def frequency_at(curve, vctrl):
    """Frequency of one band at vctrl, interpolated between the measured points."""
    levels = np.array([point[0] for point in curve], dtype=float)
    freqs = np.array([point[1] for point in curve], dtype=float)
    order = np.argsort(levels)
    levels, freqs = levels[order], freqs[order]
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("a tuning curve needs two or more distinct vctrl points")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError("a tuning curve holds a frequency that is not a positive number")
    if not levels[0] - 1e-9 <= vctrl <= levels[-1] + 1e-9:
        raise BenchError(f"vctrl {vctrl:.3f} V lies outside the measured {levels[0]:.3f} to {levels[-1]:.3f} V")
    return float(np.interp(vctrl, levels, freqs))


def band_order(curves):
    """Bands in code order, each checked to lie below the previous one at every point they share."""
    bands = sorted(curves)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise BenchError(f"bands {bands} are not two or more adjacent codes")
    return bands


def steps(curves, mid):
    """Step from each band to the next code at the mid force voltage, positive in a working bank.

    A band above its lower neighbour gives a negative step, and so a negative overlap and reach,
    which fail their rows; only a zero step, which leaves no share, stops the bench.
    """
    bands = band_order(curves)
    result = {}
    for upper, lower in zip(bands, bands[1:]):
        step = frequency_at(curves[upper], mid) - frequency_at(curves[lower], mid)
        if step == 0:
            raise BenchError(f"band {lower} and band {upper} meet at {mid:.3f} V")
        if step < 0:
            log(f"band {lower} is not below band {upper} at {mid:.3f} V")
        result[upper] = step
    return result


def overlap_steps(curves, mid, low=CONTROL_LOW, high=CONTROL_HIGH):
    """Smallest overlap of two adjacent bands over the control range, as a share of the step between them."""
    shares = []
    for upper, step in steps(curves, mid).items():
        overlap = frequency_at(curves[upper + 1], high) - frequency_at(curves[upper], low)
        shares.append(overlap / step)
    return min(shares)


def reach_steps(curves, mid, low=CONTROL_LOW, high=CONTROL_HIGH):
    """Smallest reach of any band from mid to either end, as a share of the step to the neighbour on that side.

    The band above a code is the next higher frequency (one code lower). An end band
    is judged against its only neighbour on both sides.
    """
    band_steps = steps(curves, mid)
    bands = sorted(curves)
    shares = []
    for band in bands:
        step_up = band_steps.get(band - 1, band_steps.get(band))
        step_down = band_steps.get(band, band_steps.get(band - 1))
        centre = frequency_at(curves[band], mid)
        shares.append((frequency_at(curves[band], high) - centre) / step_up)
        shares.append((centre - frequency_at(curves[band], low)) / step_down)
    return min(shares)


def local_kvco(curve, low, high):
    """Slopes between neighbouring measured points of one band from low to high, in Hz/V."""
    inside = sorted(point[:2] for point in curve if low - 1e-9 <= point[0] <= high + 1e-9)
    if len(inside) < 2:
        raise BenchError(f"fewer than two points between {low:.3f} and {high:.3f} V")
    slopes = []
    for (v0, f0), (v1, f1) in zip(inside, inside[1:]):
        if v1 - v0 <= 0:
            raise BenchError("a tuning curve holds the same vctrl twice")
        slopes.append((f1 - f0) / (v1 - v0))
    return slopes


def lock_point(curves, mid, target=TARGET_HZ):
    """Band whose frequency at mid lies nearest the target, and the vctrl that gives the target in it."""
    band = min(band_order(curves), key=lambda code: abs(frequency_at(curves[code], mid) - target))
    curve = sorted(curves[band])
    levels = [point[0] for point in curve]
    freqs = [point[1] for point in curve]
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band} does not rise with vctrl")
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    return band, float(np.interp(target, freqs, levels))


# supply pushing and power at the lock point

def static_pushing(site, band, vctrl, misses=None):
    """Frequency at the supply less and plus PUSH_DELTA with vctrl forced, and the power at the supply itself."""
    vdd = site.vdd
    levels = [vdd, vdd - PUSH_DELTA, vdd + PUSH_DELTA]
    points, windows, stop = staircase(levels)
    lines = deck_head(site, "oscillator static pushing", divider=True)
    lines += [".param " + " ".join(f"b{index}={level}" for index, level in enumerate(band_bits(band)))]
    lines += oscillator_lines(pwl(points), [f"vforce force 0 {vctrl:.5f}", f"rforce force vctrl {VCTRL_SOURCE_OHMS}"],
                              divider_vdd=vdd)
    saved = f"{SAVED} i(vdd) v(vdd)"
    lines += [TRANSIENT, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saved}", f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
              f"wrdata static.txt {saved}", "quit", ".endc", ".end"]
    data = run(site, "static", "\n".join(lines) + "\n", data="static.txt")
    nominal, lower, upper = (divided_figures(data, window, misses)[0] for window in windows)
    try:
        power = measure.average_power(data["time"], data["i(vdd)"], vdd, *windows[0])
    except measure.MeasureError as error:
        raise BenchError(f"power: {error}") from None
    return nominal, (upper - lower) / (2 * PUSH_DELTA), power


def fast_deck(site, band, vctrl, step):
    vdd = site.vdd
    at = START_UP
    supply = pwl([(0.0, vdd), (at, vdd), (at + PUSH_EDGE, vdd + step)])
    # the loop filter is not one of this bench's cells under signoff
    has_filter = ".subckt lpf " in site.netlist.read_text().lower()
    lines = deck_head(site, "oscillator fast pushing", extra=() if has_filter else ("ip/lpf.sp",), divider=True)
    lines += [".param " + " ".join(f"b{index}={level}" for index, level in enumerate(band_bits(band)))]
    lines += oscillator_lines(supply, [f"vhold hold 0 {vctrl:.5f}", f"rpump hold vctrl {PUMP_OFF_OHMS:.3e}",
                                       "xlpf vctrl 0 lpf"], divider_vdd=vdd)
    lines += [f".ic v(vctrl)={vctrl:.5f} v(xlpf.c1_top)={vctrl:.5f}"]
    return lines, at + FAST_TO


def fast_pushing(site, band, vctrl, misses=None):
    """Frequency 5 to 30 ns after a PUSH_DELTA supply step with 1 ns edges, vctrl on the filter and the pump off,
    against the same deck without the step."""
    freqs = []
    for name, step in (("fast_held", 0.0), ("fast_step", PUSH_DELTA)):
        lines, stop = fast_deck(site, band, vctrl, step)
        lines += [TRANSIENT, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"save {SAVED} v(vctrl)", f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                  f"wrdata {name}.txt {SAVED} v(vctrl)", "quit", ".endc", ".end"]
        data = run(site, name, "\n".join(lines) + "\n", data=f"{name}.txt")
        freqs.append(divided_figures(data, (START_UP + FAST_FROM, START_UP + FAST_TO), misses)[0])
    return (freqs[1] - freqs[0]) / PUSH_DELTA


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked limits, outside signoff")
    parser.add_argument("--bands", type=int, nargs="+", default=list(BANDS))
    args = parser.parse_args()
    started = time.time()
    try:
        site = Site("vco", args.corner)
        low, mid, high = force_voltages(site.vdd)
        # division over the oscillator's range is judged by the divider bench, so here it is counted
        misses = []
        curves = tuning_curves(site, args.bands, control_points(site.vdd), misses)

        amplitudes = [point[2] for curve in curves.values() for point in (curve[0], curve[-1])]
        slopes = [slope for curve in curves.values() for slope in local_kvco(curve, low, high)]
        freqs = [point[1] for curve in curves.values() for point in curve]
        band, vctrl = lock_point(curves, mid)
        log(f"lock point near {TARGET_HZ / 1e9:.1f} GHz: band {band}, vctrl {vctrl:.4f} V")
        nominal, static, power = static_pushing(site, band, vctrl, misses)
        fast = fast_pushing(site, band, vctrl, misses)
        figures = {
            "f_low_ghz": min(freqs) / 1e9,
            "f_high_ghz": max(freqs) / 1e9,
            "overlap_steps": overlap_steps(curves, mid),
            "reach_steps": reach_steps(curves, mid),
            "amplitude_min_v": min(amplitudes),
            "kvco_min_mhz_per_v": min(slopes) / 1e6,
            "kvco_max_mhz_per_v": max(slopes) / 1e6,
            "lock_band": band,
            "lock_vctrl_v": vctrl,
            "lock_freq_ghz": nominal / 1e9,
            "pushing_static_mhz_per_v": static / 1e6,
            "pushing_fast_mhz_per_v": fast / 1e6,
            "power_mw": power * 1e3,
            "undivided_windows": len(misses),
            "cpu_s": site.cpu_total(),
        }
    except (BenchError, measure.MeasureError) as error:
        log(f"vco bench failed: {error}")
        return 1
    log(f"wall time {time.time() - started:.0f} s")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
