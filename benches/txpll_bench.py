#!/usr/bin/env python3
"""Closed-loop benches of the TXPLL: the lock bench (one calibration, the settling run and ten transistor cycles), and the whole transistor loop."""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_setup as setup  # noqa: E402
from benches.loop_setup import REF_PERIOD, RATIO, initial_solution  # noqa: E402
from benches.paused import PausedRun  # noqa: E402
from benches.site import BenchError, Site, log, print_figures  # noqa: E402
from model import loop, measure  # noqa: E402
from model.calibration import CalibrationError  # noqa: E402
from model.loop import ModelError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# windows of the lock_settled row
WINDOW_CYCLES = 20
WINDOWS = 3
SETTLED_DRIFT = 2e-12

# settle_ns counts from the first edge after which the error stays this close to the final mean
SETTLE_BAND = 5e-12

# settling run: a start of about 150 ps with C1 at the lock voltage settles within 0.8 us by the
# design review's arithmetic, and a wrong detector pairing is off by most of a period
START_LATE = 150e-12
FIRST_EDGE = 2e-9
FIRST_PULSE_TOLERANCE = 50e-12
SETTLE_LENGTHS = (1.0e-6, 2.0e-6)

# 20 ps came within 1 ps of a 10 ps run at tt, while 50 ps was 13 ps off
SETTLE_MAX_STEP = 20e-12

# ten-cycle runs and the whole transistor loop: the tank is at full swing 3 ns after the kick and
# its common mode has risen by 2.5 ns, and the pump enable is driven as by a logic output
CYCLES = 10
CYCLE_START = 25e-12
HELD = 12e-9
LEAD_FROM = 0.5e-9
JUMP_WINDOW = (2.5e-9, 4e-9)
FULL_LENGTH = 1.5e-6
ENABLE_RESISTANCE = 100

SETTLE_SAVED = ["v(xdut.xanalog.ref)", "v(clk_fb)", "v(vctrl)", "v(xdut.xanalog.up)", "v(xdut.xanalog.dn)"]
WHOLE_SAVED = SETTLE_SAVED + ["v(tp)", "v(tn)", "i(vdd)"]


def reference_edges(first, stop):
    count = int((stop - first) / REF_PERIOD) + 1
    return [first + REF_PERIOD * index for index in range(count) if first + REF_PERIOD * index < stop]


def stimulus(site, band, code, edges, pump_on, stop):
    vdd = site.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vload vdd_load 0 {vdd}",
             f"vref ref_src 0 {setup.pwl(setup.reference_points(vdd, edges, stop))}",
             f"rref ref_src ref_in {setup.REFERENCE_RESISTANCE}"]
    lines += setup.code_sources(vdd, band, code)
    lines += [f"vcp_en cp_en_src 0 {vdd if pump_on else 0}", f"rcp_en cp_en_src cp_en {ENABLE_RESISTANCE}",
              f"xdut {setup.PORTS} txpll"]
    lines += [f"xload_{output} {output} vdd_load 0 clock_load" for output in setup.OUTPUTS]
    return lines


def first_pulse(waveform, vdd, after):
    """Width of the first down pulse less that of the first up pulse after a time, positive when the reference is late."""
    widths = []
    for node in ("v(xdut.xanalog.dn)", "v(xdut.xanalog.up)"):
        time = waveform["time"]
        rising = measure.edges_between(measure.crossings(time, waveform[node], vdd / 2), after)
        falling = measure.crossings(time, waveform[node], vdd / 2, rising=False)
        if rising.size == 0:
            raise BenchError(f"no pulse on {node} after {after:.3e} s")
        ends = falling[falling > rising[0]]
        if ends.size == 0:
            raise BenchError(f"the first pulse on {node} never ends")
        widths.append(ends[0] - rising[0])
    return widths[0] - widths[1]


def check_cleared(waveform, vdd):
    """The detector must start with both outputs low, or the pump runs before the first edge."""
    for node in ("v(xdut.xanalog.up)", "v(xdut.xanalog.dn)"):
        if waveform[node][0] > vdd / 2:
            raise BenchError(f"{node} is high at the start: the detector's initial condition did not hold")


def check_first_pulse(pulse, intended):
    if abs(pulse - intended) > FIRST_PULSE_TOLERANCE:
        raise BenchError(f"the first detector pulse gives {pulse * 1e12:.1f} ps of error against "
                         f"{intended * 1e12:.1f} ps intended: the detector paired the wrong edges")


def loop_edges(waveform, vdd, start):
    reference = measure.edges_between(
        measure.crossings(waveform["time"], measure.column(waveform, "v(xdut.xanalog.ref)"), vdd / 2), start)
    feedback = measure.edges_between(
        measure.crossings(waveform["time"], measure.column(waveform, "v(clk_fb)"), vdd / 2), start - REF_PERIOD / 2)
    return reference, feedback


def settling(reference, errors):
    """Window means, drift, the worst error of the last window and the settling time against the final mean."""
    means = measure.window_means(errors, WINDOW_CYCLES, WINDOWS)
    worst = measure.worst_error(errors[-WINDOW_CYCLES:])
    try:
        settle = measure.settle_time(reference, errors, SETTLE_BAND, means[-1])
    except MeasureError:
        settle = None
    return means, measure.drift(means), worst, settle


def write_errors(path, reference, errors, waveform):
    ends = np.minimum(reference + REF_PERIOD, waveform["time"][-1])
    vctrl = [measure.mean_between(waveform["time"], waveform["v(vctrl)"], end - REF_PERIOD, end) for end in ends]
    with open(path, "w") as out:
        out.write("time_s,error_s,vctrl_v\n")
        for time, error, level in zip(reference, errors, vctrl):
            out.write(f"{time:.6e},{error:.6e},{level:.6f}\n")


# settling run

def integrator_values(found, phase):
    f0, slope, curve = found.fit
    return {"osc_f": f0, "osc_v": found.preset, "osc_slope": slope, "osc_curve": curve,
            "osc_c": found.c_osc, "osc_i": found.i_osc, "osc_delay": found.delay,
            "osc_ratio": RATIO, "osc_f_ref": 1 / REF_PERIOD, "osc_phase": phase}


def integrator_delay(site, found):
    """Delay of the phase integrator's output inverters, from its phase crossing a whole cycle to the feedback edge."""
    vdd = site.vdd
    values = integrator_values(found, -FIRST_EDGE / REF_PERIOD)
    values.update({"osc_f": RATIO / REF_PERIOD, "osc_slope": 0.0, "osc_curve": 0.0})
    stop = FIRST_EDGE + 2 * REF_PERIOD
    lines = ["* phase integrator delay"] + site.includes("benches/behavioural/txpll_analog_settle.sp")
    lines += [f".param {name}={value:.12g}" for name, value in values.items()]
    lines += [f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {found.preset:.6f}", "xosc vctrl fb vdd 0 phase_integrator",
              "vref ref 0 0", "xpfd ref fb up upb dn dnb vdd 0 pfd", "cw_fb fb 0 40f",
              setup.ic_line(setup.LATCHES, vdd), ".ic v(xosc.phase)=0"]
    data = "integrator.txt"
    deck = "\n".join(lines + setup.control_lines(["v(fb)"], data, stop, SETTLE_MAX_STEP)) + "\n"
    waveform = setup.run(site, "integrator", deck, data)
    edges = measure.crossings(waveform["time"], waveform["v(fb)"], vdd / 2)
    if len(edges) < 2:
        raise BenchError(f"the phase integrator gave {len(edges)} feedback edges, 2 expected")
    delays = edges[:2] - (FIRST_EDGE + REF_PERIOD * np.arange(2))
    if not np.all((delays > 0) & (delays < 1e-9)):
        raise BenchError(f"phase integrator delays {delays} lie outside 0 to 1 ns")
    return float(np.mean(delays))


def settle_deck(site, found, delays, stop, pause_after):
    """The settling run over stop, paused at the first reference corner after pause_after."""
    vdd = site.vdd
    reference_delay, integrator = delays
    values = integrator_values(found, -(FIRST_EDGE - integrator) / REF_PERIOD)
    edges = reference_edges(FIRST_EDGE + START_LATE - reference_delay, stop)
    lines = ["* txpll settling run"]
    lines += site.includes("benches/behavioural/txpll_analog_settle.sp", "ip/txpll.sp") + [setup.LOAD]
    lines += [f".param {name}={value:.12g}" for name, value in values.items()]
    lines += stimulus(site, found.band, found.code, edges, True, stop)
    lines.append(setup.ic_line(setup.LATCHES, vdd, "xdut.xanalog."))
    lock = found.lock_vctrl
    lines.append(f".ic v(vctrl)={lock:.6f} v(xdut.xanalog.xlpf.c1_top)={lock:.6f} "
                 f"v(xdut.xanalog.xosc.lag)={lock:.6f} v(xdut.xanalog.xosc.phase)=0")
    control = setup.paused_control_lines(SETTLE_SAVED, stop, reference_corner(site, edges, stop, pause_after),
                                         SETTLE_MAX_STEP)
    return "\n".join(lines + control) + "\n", edges


def reference_corner(site, edges, stop, after):
    """Text of the reference's first corner after a time, as the deck prints it, to pause on."""
    for time, _ in setup.reference_points(site.vdd, edges, stop):
        if time > after:
            return f"{time:.9e}"
    raise BenchError(f"the reference has no corner after {after:.4e} s")


def settle_record(site, waveform):
    """Reference edges, their errors and the first pulse of a settling record."""
    check_cleared(waveform, site.vdd)
    pulse = first_pulse(waveform, site.vdd, FIRST_EDGE - REF_PERIOD / 2)
    check_first_pulse(pulse, START_LATE)
    reference, feedback = loop_edges(waveform, site.vdd, FIRST_EDGE - REF_PERIOD / 4)
    reference = reference[reference < feedback[-1] - REF_PERIOD / 2]
    return reference, measure.edge_errors(reference, feedback, REF_PERIOD), pulse


def settling_figures(site, found, reference_delay):
    """Figures of the settling run, on the corner's calibration."""
    delays = (reference_delay, integrator_delay(site, found))

    # a run that has not settled is carried on in the same session, not started again
    stop = FIRST_EDGE + SETTLE_LENGTHS[-1]
    deck, edges = settle_deck(site, found, delays, stop, FIRST_EDGE + SETTLE_LENGTHS[0])
    session = PausedRun(site, "settle", deck, SETTLE_SAVED)
    try:
        for length in SETTLE_LENGTHS:
            last = length == SETTLE_LENGTHS[-1]
            pause = None if last else reference_corner(site, edges, stop, FIRST_EDGE + length)
            waveform = session.until(FIRST_EDGE + length, pause)
            reference, errors, pulse = settle_record(site, waveform)
            means, drift, worst, settle = settling(reference, errors)
            log(f"settling run of {length * 1e9:.0f} ns: windows " + " ".join(f"{m * 1e12:.2f}" for m in means)
                + " ps")
            if drift <= SETTLED_DRIFT:
                break
    except BaseException:
        session.close(check=False)
        raise
    session.close()

    write_errors(site.dir / "lock_errors.csv", reference, errors, waveform)
    figures = {
        "phase_error_ps": worst * 1e12,
        "drift_ps": drift * 1e12,
        "final_error_ps": means[-1] * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "first_pulse_ps": pulse * 1e12,
        "band": found.band,
        "icp_code": found.code,
        "preset_vctrl_v": found.preset,
        "preset_error_mhz": (found.preset_frequency - setup.TARGET_HZ) / 1e6,
        "lock_vctrl_v": found.lock_vctrl,
        "kvco_mhz_per_v": found.kvco() / 1e6,
        "osc_vctrl_ff": found.c_osc * 1e15,
        "divider_delay_ps": found.delay * 1e12,
        "run_ns": length * 1e9,
    }
    if settle is not None:
        figures["settle_ns"] = (settle - reference[0]) * 1e9
    return figures


# whole transistor deck

@dataclass
class Start:
    """How the whole deck is started: the vctrl step at start-up, the lead-in edges and the anchor."""
    jump: float = 0.0
    lead: list = field(default_factory=list)
    anchor: float = math.nan
    vctrl: float = math.nan


def whole_deck(site, found, name, edges, pump_on, stop, jump=0.0, guesses=None):
    """The whole deck, with vctrl started low by the step that the tank's start-up couples onto it."""
    vdd = site.vdd
    lines = [f"* txpll {name}"]
    lines += site.includes("ip/vco.sp", "ip/txpll_analog.sp", "ip/txpll.sp", "coil/coil.sp") + [setup.LOAD]
    lines += stimulus(site, found.band, found.code, edges, pump_on, stop)
    lines += [f"ikick 0 tp {setup.KICK}", "xcoil tp tn 0 coil"]
    lines.append(setup.ic_line(setup.LATCHES, vdd, "xdut.xanalog."))
    lines.append(setup.ic_line(setup.DIVIDER_LATCHES, vdd, "xdut.xanalog."))
    lines.append(f".ic v(vctrl)={found.preset - jump:.6f} v(xdut.xanalog.xlpf.c1_top)={found.preset:.6f}")
    if guesses:
        lines.append(setup.ic_lines(guesses, ".nodeset"))
    return "\n".join(lines + setup.control_lines(WHOLE_SAVED, f"{name}.txt", stop, timing=True)) + "\n"


def start_up(site, found):
    """Start-up runs of the whole deck with the pump off and the reference still.

    The first finds the step that the tank's common mode couples onto vctrl
    through the varactors; the held run, started that much lower, gives the
    feedback edges of the lead-in and the first edge after it (the anchor).
    """
    start = Start()
    waveform = setup.run(site, "start", whole_deck(site, found, "start", [], False, JUMP_WINDOW[1]), "start.txt")
    guesses = initial_solution((site.dir / "start.log").read_text(errors="replace"), "start")
    start.jump = measure.mean_between(waveform["time"], waveform["v(vctrl)"], *JUMP_WINDOW) - found.preset

    stop = HELD + REF_PERIOD + 1e-9
    deck = whole_deck(site, found, "held", [], False, stop, start.jump, guesses)
    waveform = setup.run(site, "held", deck, "held.txt")
    feedback = measure.crossings(waveform["time"], waveform["v(clk_fb)"], site.vdd / 2)
    after = feedback[feedback >= HELD]
    if after.size == 0:
        raise BenchError(f"no feedback edge after {HELD * 1e9:.0f} ns of the held run")
    start.anchor = float(after[0])
    start.lead = [float(edge) for edge in feedback[feedback < start.anchor]]
    if start.lead and start.lead[0] < LEAD_FROM:
        raise BenchError(f"a feedback edge at {start.lead[0] * 1e12:.0f} ps comes before the reference can follow it")
    start.vctrl = measure.mean_between(waveform["time"], waveform["v(vctrl)"], start.anchor - REF_PERIOD,
                                       start.anchor)
    log(f"start-up step on vctrl {start.jump * 1e3:.1f} mV, anchor at {start.anchor * 1e9:.3f} ns, "
        f"vctrl {start.vctrl:.4f} V before it")
    return start


def closed_run(site, found, name, start, error, delay, length, guesses=None):
    """The whole deck with the pump on: the reference follows the held run's feedback edges, then steps to error."""
    stop = start.anchor + length + 1e-9
    edges = [edge - delay for edge in start.lead] + reference_edges(start.anchor + error - delay, stop)
    deck = whole_deck(site, found, name, edges, True, stop, start.jump, guesses)
    waveform = setup.run(site, name, deck, f"{name}.txt")
    check_cleared(waveform, site.vdd)
    pulse = first_pulse(waveform, site.vdd, start.anchor - REF_PERIOD / 2)
    check_first_pulse(pulse, error)
    return waveform, pulse


def clocking_edges(waveform, feedback, delay):
    """Tank crossings of the sign that clocks the divider, those nearest the feedback edges less the delay."""
    swing = measure.column(waveform, "v(tp)") - measure.column(waveform, "v(tn)")
    causes = np.asarray(feedback) - delay
    best = None
    for rising in (True, False):
        edges = measure.crossings(waveform["time"], swing, 0.0, rising=rising)
        if edges.size < 2:
            raise BenchError("the tank crosses zero fewer than twice")
        after = np.clip(np.searchsorted(edges, causes), 1, edges.size - 1)
        distance = np.median(np.minimum(np.abs(edges[after] - causes), np.abs(edges[after - 1] - causes)))
        if best is None or distance < best[0]:
            best = (distance, edges)
    return best[1]


def ten_cycles(site, waveform, anchor, delay):
    vdd = site.vdd
    reference, feedback = loop_edges(waveform, vdd, anchor - REF_PERIOD / 4)
    errors = measure.edge_errors(reference[:CYCLES], feedback, REF_PERIOD)
    periods = feedback[:CYCLES + 1]
    if periods.size < CYCLES + 1:
        raise BenchError(f"{periods.size} feedback edges, {CYCLES + 1} needed for {CYCLES} periods")
    # windows start half a tank period before the crossing that clocked each feedback edge, so
    # a few ps of drift in the divider's delay cannot move a tank edge across a boundary
    oscillator = clocking_edges(waveform, periods, delay)
    counts = measure.cycle_counts(oscillator, periods, delay)
    end = periods[0] + CYCLES * REF_PERIOD
    vctrl = measure.mean_between(waveform["time"], waveform["v(vctrl)"], periods[0], end)
    power = measure.average_power(waveform["time"], waveform["i(vdd)"], vdd, periods[0], end)
    return errors, counts, vctrl, power


def model_response(site, found, filter_values, pump, pulses):
    r1, c1, c2 = filter_values
    icp, charge_zero = pump
    params = loop.LoopParameters(
        curves={found.band: setup.band_curve(found)}, icp={found.code: icp}, charge_zero={found.code: charge_zero},
        r1=r1, c1=c1, c2=c2 + found.c_osc, delay=found.delay, vforce=found.force, supply=site.vdd,
        origin=f"lock bench (ten-cycle runs) at {site.name}")
    params.to_json(site.dir / "loop_params.json")
    runs = [loop.simulate(params, found.band, found.code, CYCLES, pulse, found.preset, found.preset)
            for pulse in pulses]
    return runs[0]["error_s"] - runs[1]["error_s"]


def ten_cycle_figures(site, found, delay):
    """Figures of the ten-cycle runs of the whole transistor deck, started late and early, on the corner's calibration."""
    from benches.pump import pulsed_current

    filter_values = setup.filter_values(site, found.code, found.preset)
    pump = pulsed_current(site, found.code)
    log(f"filter R1 {filter_values[0]:.0f} ohm, C1 {filter_values[1] * 1e12:.2f} pF, "
        f"C2 {filter_values[2] * 1e12:.3f} pF; pump {pump[0] * 1e6:.1f} uA, {pump[1] * 1e15:.3f} fC at zero error")

    start = start_up(site, found)
    # the late and early decks are equal at the operating point: the reference is still low there
    guesses = None
    results = {}
    for name, error in (("late", CYCLE_START), ("early", -CYCLE_START)):
        waveform, pulse = closed_run(site, found, name, start, error, delay, CYCLES * REF_PERIOD, guesses)
        guesses = guesses or initial_solution((site.dir / f"{name}.log").read_text(errors="replace"), name)
        results[name] = (pulse,) + ten_cycles(site, waveform, start.anchor, found.delay)
        log(f"{name}: first pulse {pulse * 1e12:.1f} ps, errors "
            + " ".join(f"{e * 1e12:.1f}" for e in results[name][1]) + " ps")

    (late_pulse, late_errors, late_counts, late_vctrl, late_power) = results["late"]
    (early_pulse, early_errors, early_counts, early_vctrl, early_power) = results["early"]
    difference = late_errors - early_errors
    vctrl_difference = late_vctrl - early_vctrl
    corrects = measure.corrects(difference, vctrl_difference)
    model = model_response(site, found, filter_values, pump, (late_pulse, early_pulse))
    start_difference = late_pulse - early_pulse
    model_error = measure.response_error(difference, model, start_difference)

    with open(site.dir / "cycles.csv", "w") as out:
        out.write("cycle,late_s,early_s,difference_s,model_s\n")
        for index in range(CYCLES):
            out.write(f"{index},{late_errors[index]:.6e},{early_errors[index]:.6e},"
                      f"{difference[index]:.6e},{model[index]:.6e}\n")
    return {
        "count_errors": int(np.count_nonzero(late_counts != RATIO) + np.count_nonzero(early_counts != RATIO)),
        "wrong_corrections": 0 if corrects else 1,
        "model_error_pct": model_error * 100,
        "power_mw": 0.5 * (late_power + early_power) * 1e3,
        "start_difference_ps": start_difference * 1e12,
        "end_difference_ps": difference[-1] * 1e12,
        "vctrl_difference_mv": vctrl_difference * 1e3,
        "icp_ua": pump[0] * 1e6,
        "start_vctrl_error_mv": (start.vctrl - found.preset) * 1e3,
        "kvco_preset_mhz_per_v": found.kvco(found.preset) / 1e6,
    }


def lock(site):
    """The closed-loop rows of one corner: one open-loop calibration, then the settling run and the ten-cycle runs."""
    found = setup.open_loop(site)
    delay = setup.refbuf_delay(site)
    open_cpu = site.cpu_total()
    figures = settling_figures(site, found, delay)
    settle_cpu = site.cpu_total() - open_cpu
    figures.update(ten_cycle_figures(site, found, delay))
    figures.update({
        "open_loop_cpu_s": open_cpu,
        "settle_cpu_s": settle_cpu,
        "cycles_cpu_s": site.cpu_total() - open_cpu - settle_cpu,
        "cpu_s": site.cpu_total(),
    })
    return figures


def full(site):
    found = setup.open_loop(site)
    delay = setup.refbuf_delay(site)
    start = start_up(site, found)
    waveform, pulse = closed_run(site, found, "full", start, START_LATE, delay, FULL_LENGTH)
    reference, feedback = loop_edges(waveform, site.vdd, start.anchor - REF_PERIOD / 4)
    reference = reference[reference < feedback[-1] - REF_PERIOD / 2]
    errors = measure.edge_errors(reference, feedback, REF_PERIOD)
    means, drift, worst, settle = settling(reference, errors)
    window = reference[-WINDOW_CYCLES - 1:]
    write_errors(site.dir / "lock_errors.csv", reference, errors, waveform)
    figures = {
        "phase_error_ps": worst * 1e12,
        "drift_ps": drift * 1e12,
        "final_error_ps": means[-1] * 1e12,
        "first_pulse_ps": pulse * 1e12,
        "band": found.band,
        "icp_code": found.code,
        "preset_vctrl_v": found.preset,
        "power_mw": measure.average_power(waveform["time"], waveform["i(vdd)"], site.vdd, window[0], window[-1]) * 1e3,
        "closed_cpu_s": site.cpu["full"],
        "cpu_s": site.cpu_total(),
    }
    if settle is not None:
        figures["settle_ns"] = (settle - reference[0]) * 1e9
    return figures


BENCHES = {"lock": lock, "full": full}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--tag", help="suffix of the run folder outside signoff")
    args = parser.parse_args()
    try:
        site = Site(args.bench, args.corner, args.tag)
        figures = BENCHES[args.bench](site)
    except (BenchError, MeasureError, CalibrationError, ModelError, OSError) as error:
        log(f"{args.bench}: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
