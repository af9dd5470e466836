#!/usr/bin/env python3
"""Output path with the duty and Q delay trims stepping between codes 15 and 16 while the clocks run."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.site import TRANSIENT, BenchError, Site, log, report  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SOURCE_HZ = 2.0e9
PERIOD = 1 / SOURCE_HZ
MAX_STEP = 2e-12
BITS = 5
LOW_CODE = 15
HIGH_CODE = 16
NEUTRAL_CODE = 16

# the converter's AC-coupled inverters need about 6 ns to bring the duty cycle within 0.01 %
SETTLE = 6e-9
# steady cycles at each code before the changes, the last two of them give the steady step
REFERENCE_CYCLES = 4
STEADY_CYCLES = 2

# The bits ramp in 100 ps, about what a kit buffer gives into the 20 fF that the constraints put on
# every output of the control logic.
RAMP = 100e-12

# The flow notes give no arrival of the trim outputs, and the constraints hold every output only between
# 0 and 12 ns after clk (output delays of 0.0 ns min and 4.0 ns max in a 16 ns period). A spread of two
# output periods holds the intermediate code over whole cycles, as any longer spread does.
SKEW = 2 * PERIOD

# Each change of trim and trimb (or of the Q code, which moves both outputs) lands on out and on outb,
# whose falling edges lie half a period apart, so phases over half a period sweep the paths' whole period.
PHASES = 8
SKEW_PHASES = 2
HOLD_CYCLES = 2

# cases of bit timing: bits that move first, and those that follow one skew later
CASES = {
    "together": (tuple(range(BITS)), ()),
    "msb_first": ((4,), (3, 2, 1, 0)),
    "msb_last": ((3, 2, 1, 0), (4,)),
}
TRIMS = ("duty", "q")
OUTPUTS = ("out", "outb")
SOURCES = {"out": "cin", "outb": "cinb"}

CIRCUIT = """
* cml source like the divider output, 0.5 V per side
vgp gp 0 sin(1.1 0.4 {hz:.6g} 0 0 0)
vgn gn 0 sin(1.1 0.4 {hz:.6g} 0 0 180)
isrc vdd bsrc 50u
xsrcd bsrc bsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5
+ ad={{ad_of(1,1)}} as={{as_of(1,1)}} pd={{pd_of(1,1)}} ps={{ps_of(1,1)}}
xsrct stail bsrc 0 0 sky130_fd_pr__nfet_01v8 w=27 nf=7 l=0.5
+ ad={{ad_of(27,7)}} as={{as_of(27,7)}} pd={{pd_of(27,7)}} ps={{ps_of(27,7)}}
xsrcp inn gp stail 0 sky130_fd_pr__nfet_01v8 w=10 nf=3 l=0.15
+ ad={{ad_of(10,3)}} as={{as_of(10,3)}} pd={{pd_of(10,3)}} ps={{ps_of(10,3)}}
xsrcn inp gn stail 0 sky130_fd_pr__nfet_01v8 w=10 nf=3 l=0.15
+ ad={{ad_of(10,3)}} as={{as_of(10,3)}} pd={{pd_of(10,3)}} ps={{ps_of(10,3)}}
xsrcrp vdd inp 0 sky130_fd_pr__res_high_po_2p85 l=2.0
xsrcrn vdd inn 0 sky130_fd_pr__res_high_po_2p85 l=2.0
cwinp inp 0 10f
cwinn inn 0 10f

* converter with the tspc gate load and wire
ic2c vdd ib 25u
xc2c inp inn cin cinb ib vdd 0 c2c
xtn 0 cin 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={{ad_of(2,1)}} as={{as_of(2,1)}} pd={{pd_of(2,1)}} ps={{ps_of(2,1)}}
xtp vdd cin vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={{ad_of(2,1)}} as={{as_of(2,1)}} pd={{pd_of(2,1)}} ps={{ps_of(2,1)}}
cwcin cin 0 10f
cwcinb cinb 0 10f

* delay trim into the corrector
xqdelay cin cinb q4 q3 q2 q1 q0 dly dlyb vdd 0 qdelay
cwdly dly 0 5f
cwdlyb dlyb 0 5f
xdcc dly dlyb trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 out outb vdd 0 dcc

* serializer clock inputs with wire
xlan la out 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={{ad_of(4,1)}} as={{as_of(4,1)}} pd={{pd_of(4,1)}} ps={{ps_of(4,1)}}
xlap la out vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={{ad_of(8,2)}} as={{as_of(8,2)}} pd={{pd_of(8,2)}} ps={{ps_of(8,2)}}
xlbn lb outb 0 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={{ad_of(4,1)}} as={{as_of(4,1)}} pd={{pd_of(4,1)}} ps={{ps_of(4,1)}}
xlbp lb outb vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={{ad_of(8,2)}} as={{as_of(8,2)}} pd={{pd_of(8,2)}} ps={{ps_of(8,2)}}
cwout out 0 25f
cwoutb outb 0 25f

* quadrature sensor gates on each output, a set stack and a reset inverter
xqsan 0 out 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={{ad_of(8,2)}} as={{as_of(8,2)}} pd={{pd_of(8,2)}} ps={{ps_of(8,2)}}
xqran qra out 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={{ad_of(4.6,1)}} as={{as_of(4.6,1)}} pd={{pd_of(4.6,1)}} ps={{ps_of(4.6,1)}}
xqrap qra out vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={{ad_of(2,1)}} as={{as_of(2,1)}} pd={{pd_of(2,1)}} ps={{ps_of(2,1)}}
xqsbn 0 outb 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.15
+ ad={{ad_of(8,2)}} as={{as_of(8,2)}} pd={{pd_of(8,2)}} ps={{ps_of(8,2)}}
xqrbn qrb outb 0 0 sky130_fd_pr__nfet_01v8 w=4.6 nf=1 l=0.15
+ ad={{ad_of(4.6,1)}} as={{as_of(4.6,1)}} pd={{pd_of(4.6,1)}} ps={{ps_of(4.6,1)}}
xqrbp qrb outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=1 l=0.15
+ ad={{ad_of(2,1)}} as={{as_of(2,1)}} pd={{pd_of(2,1)}} ps={{ps_of(2,1)}}
"""

AREAS = """
.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
"""


class Event:
    """One code change of a trim: each group of bits starts its ramp at its own time."""

    def __init__(self, trim, case, start, code_from, code_to, groups):
        self.trim = trim
        self.case = case
        self.start = start
        self.code_from = code_from
        self.code_to = code_to
        self.groups = groups

    @property
    def end(self):
        return max(time for time, _ in self.groups) + RAMP


def schedule(skew=SKEW, phases=PHASES, skew_phases=SKEW_PHASES, hold=HOLD_CYCLES):
    """Reference windows and code changes of both trims, in time order.

    Returns the windows as {trim: (start of the low-code window, start of the high-code window, end)}
    and the events. Each trim starts at the low code for its reference, so its changes alternate up and down.
    """
    windows, events = {}, []
    time = SETTLE
    for trim in TRIMS:
        low = time
        high = low + REFERENCE_CYCLES * PERIOD
        time = high + REFERENCE_CYCLES * PERIOD
        windows[trim] = (low, high, time)
        code = HIGH_CODE
        for case, (first, second) in CASES.items():
            count = phases if not second else skew_phases
            spread = 0.0 if not second else skew
            spacing = hold * PERIOD + PERIOD * np.ceil(spread / PERIOD)
            for index in range(2 * count):
                offset = (index // 2) * 0.5 * PERIOD / count
                start = time + offset
                target = LOW_CODE if code == HIGH_CODE else HIGH_CODE
                groups = [(start, first)] + ([(start + spread, second)] if second else [])
                events.append(Event(trim, case, start, code, target, groups))
                code = target
                time += spacing
            time += PERIOD
        time += PERIOD
    return windows, events, time


def bit_of(code, bit):
    return (code >> bit) & 1


def pwl_points(initial, changes, vdd):
    """PWL pairs of one bit from its initial level and its (time, level) changes, each a RAMP long."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        if time <= points[-1][0]:
            raise BenchError(f"bit changes overlap at {time:.4e} s")
        points += [(time, level * vdd), (time + RAMP, new * vdd)]
        level = new
    return points


def trim_sources(windows, events, vdd):
    """PWL sources of trim, trimb and the Q code: each trim at the low code over its first reference
    window, the high code over the second, then its changes; the other trim at its resting code."""
    lines = []
    duty_low, duty_high, _ = windows["duty"]
    q_low, q_high, _ = windows["q"]
    duty_events = [event for event in events if event.trim == "duty"]
    q_events = [event for event in events if event.trim == "q"]
    for bit in range(BITS):
        duty_changes = [(duty_high, bit_of(HIGH_CODE, bit))]
        for event in duty_events:
            duty_changes += [(time, bit_of(event.code_to, bit)) for time, group in event.groups if bit in group]
        q_changes = [(q_low - PERIOD, bit_of(LOW_CODE, bit)), (q_high, bit_of(HIGH_CODE, bit))]
        for event in q_events:
            q_changes += [(time, bit_of(event.code_to, bit)) for time, group in event.groups if bit in group]
        for node, changes, initial in ((f"trim{bit}", duty_changes, bit_of(LOW_CODE, bit)),
                                       (f"trimb{bit}", duty_changes, bit_of(LOW_CODE, bit)),
                                       (f"q{bit}", q_changes, bit_of(NEUTRAL_CODE, bit))):
            points = pwl_points(initial, changes, vdd)
            pairs = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
            lines.append(f"v{node} {node} 0 pwl({pairs})")
    return "\n".join(lines)


def deck(site, windows, events, stop, data, max_step=MAX_STEP):
    return "\n".join([
        "code step bench: trims stepping between codes 15 and 16 while the clocks run",
        *site.includes(),
        AREAS,
        TRANSIENT,
        f"vdd vdd 0 {site.vdd}",
        trim_sources(windows, events, site.vdd),
        CIRCUIT.format(hz=SOURCE_HZ),
        ".control",
        f"tran {max_step:.4g} {stop:.6g} {SETTLE - PERIOD:.6g} {max_step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(cin) v(cinb) v(out) v(outb)",
        ".endc",
        ".end",
        "",
    ])


# measures

def pulse_widths(time, value, level):
    """Widths of every whole high and low pulse, in time order."""
    rising = measure.crossings(time, value, level, rising=True)
    falling = measure.crossings(time, value, level, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    return np.diff(edges), edges[:-1]


def falling_delays(reference, output):
    """Delay of every falling edge of the output from its reference falling edge.

    The first output edge is paired with the last reference edge before it, and each later edge with the
    reference edge as many places on, so a lost or extra output edge shows as a jump of a period.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(output) < 2 or len(reference) < 2:
        raise MeasureError("fewer than two falling edges to pair")
    output = output[output > reference[0]]
    if len(output) < 2:
        raise MeasureError("fewer than two output edges after the first reference edge")
    first = np.nonzero(reference < output[0])[0][-1]
    count = min(len(output), len(reference) - first)
    return output[:count] - reference[first:first + count], output[:count]


def steady_step(delays, times, windows):
    """Steady falling-edge move from the low to the high code, from the last cycles of each window."""
    low, high, end = windows
    means = []
    for start, stop in ((low, high), (high, end)):
        inside = delays[(times > start) & (times < stop)]
        if len(inside) < STEADY_CYCLES:
            raise MeasureError(f"{len(inside)} falling edges in the window from {start:.4e} s")
        means.append(float(np.mean(inside[-STEADY_CYCLES:])))
    step = means[1] - means[0]
    if step <= 0:
        raise MeasureError(f"the falling edge moves {1e12 * step:.4g} ps from code {LOW_CODE} to {HIGH_CODE}, "
                           "not later")
    return step


def largest_move(delays, times, start, stop):
    """Largest cycle-to-cycle move of the delay over edges from start to stop, and the two edges of it."""
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} falling edges from {start:.4e} to {stop:.4e} s")
    moves = np.abs(np.diff(delays[inside]))
    worst = int(np.argmax(moves))
    return float(moves[worst]), tuple(float(edge) for edge in times[inside][worst:worst + 2])


def spans_of(events):
    """First start and last end of the changes of each trim and case."""
    spans = {}
    for event in events:
        key = (event.trim, event.case)
        first, last = spans.get(key, (event.start, event.end))
        spans[key] = (min(first, event.start), max(last, event.end))
    return spans


def lead_of(edges, events):
    """Time from the start of a change to the first of the edges after it."""
    leads = [edge - max(event.start for event in events if event.start < edge)
             for edge in edges if any(event.start < edge for event in events)]
    if not leads:
        raise MeasureError(f"no change before the edges at {edges[-1]:.4e} s")
    return min(leads)


def figures_of(waves, vdd, windows, events):
    """Narrowest pulse and largest falling-edge move of each trim and case, the step as unit."""
    time = measure.column(waves, "time")
    level = vdd / 2
    spans = spans_of(events)
    figures = {}
    for trim in TRIMS:
        worst_pulse, worst_move = 100.0, 0.0
        for case in CASES:
            start, stop = spans[(trim, case)]
            start -= PERIOD
            stop += (HOLD_CYCLES + 1) * PERIOD
            case_pulse, case_move, case_edges = 100.0, 0.0, ()
            for output in OUTPUTS:
                value = measure.column(waves, f"v({output})")
                widths, starts = pulse_widths(time, value, level)
                inside = (starts >= start) & (starts <= stop)
                if not np.any(inside):
                    raise MeasureError(f"{output}: no pulse from {start:.4e} to {stop:.4e} s")
                case_pulse = min(case_pulse, 100 * float(np.min(widths[inside])) / PERIOD)

                reference = measure.crossings(time, measure.column(waves, f"v({SOURCES[output]})"), level,
                                              rising=False)
                delays, times = falling_delays(reference, measure.crossings(time, value, level, rising=False))
                step = steady_step(delays, times, windows[trim])
                move, edges = largest_move(delays, times, start, stop)
                if move / step > case_move:
                    case_move, case_edges = move / step, edges
                if case == "together":
                    figures[f"{trim}_step_{output}_ps"] = 1e12 * step
            figures[f"{trim}_pulse_min_pct_{case}"] = case_pulse
            figures[f"{trim}_edge_step_steps_{case}"] = case_move
            figures[f"{trim}_worst_lead_ps_{case}"] = 1e12 * lead_of(case_edges, events)
            worst_pulse = min(worst_pulse, case_pulse)
            worst_move = max(worst_move, case_move)
        figures[f"{trim}_pulse_min_pct"] = worst_pulse
        figures[f"{trim}_edge_step_steps"] = worst_move
    figures["pulse_min_pct"] = min(figures[f"{trim}_pulse_min_pct"] for trim in TRIMS)
    figures["edge_step_steps"] = figures["duty_edge_step_steps"]
    return figures


def run(site, skew=SKEW, max_step=MAX_STEP):
    windows, events, stop = schedule(skew)
    data = "code_step.data"
    waves = site.run("code_step", deck(site, windows, events, stop, data, max_step), data)
    return figures_of(waves, site.vdd, windows, events)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, for runs outside signoff")
    parser.add_argument("--skew", type=float, default=SKEW, help="spread of the bits' arrival (s)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step (s)")
    parser.add_argument("--tag", help="name of a separate run folder")
    args = parser.parse_args()

    def work():
        site = Site("codestep", args.corner, tag=args.tag)
        figures = run(site, args.skew, args.max_step)
        figures["cpu_s"] = site.cpu_total()
        return figures

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
