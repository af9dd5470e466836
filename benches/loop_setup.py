"""Open-loop fitting runs, deck pieces and start conditions shared by the closed-loop benches."""
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.paused import PausedRun  # noqa: E402
from benches.site import OPERATING_POINT, TRANSIENT, BenchError, log  # noqa: E402
from model import calibration, measure  # noqa: E402

TARGET_HZ = 4.0e9
REF_PERIOD = 8e-9
RATIO = 32
PRESET_TOLERANCE_HZ = 2e6
BAND_BITS = 5
CODE_BITS = 5
TRIM_CODE = 16

# trap with a 5 ps largest step, as in the whole transistor loop
MAX_STEP = 5e-12

# the oscillator bench's own kick, 20 fC into tp
KICK = "pulse(0 200u 0 10p 10p 100p 1)"

# 500 ohm settles vctrl onto each force level in under a nanosecond, while the
# 1 pF on vctrl still takes 96 % of the tank's 2f0 current, as it does in lock
FORCE_RESISTANCE = 500.0

# open-loop timing: the tank is at full swing within 3 ns of the kick, a force step
# settles within 2 ns through the force resistor, and a started tank swings near 1 V
START_TIME = 6e-9
SEGMENT = 7e-9
SEGMENT_SETTLE = 3e-9
MIN_AMPLITUDE = 0.1

# lock-point probes either side of the guess, wide enough to move the oscillator's 0.5 pF
# by over 10 fC and narrow enough for a quadratic; three tries end in a bench failure
PROBE_STEP = 0.025
PRESET_TRIES = 3

# Kvco runs at most, where the whole deck's frequency moves the band search's choice
BAND_CHECKS = 2

# reference source
REFERENCE_EDGE = 100e-12
REFERENCE_RESISTANCE = 50

AREAS = """.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}"""


def fet(name, drain, gate, source, body, kind, width, length, fingers=1):
    """A kit MOSFET line with its junction areas written from w and nf."""
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:g} nf={fingers} l={length:g} "
            f"ad={{ad_of({width:g},{fingers})}} as={{as_of({width:g},{fingers})}} "
            f"pd={{pd_of({width:g},{fingers})}} ps={{ps_of({width:g},{fingers})}}")


LOAD = f"""
.subckt clock_load in vdd vss
{AREAS}
* the serializer's clock input, Wn 4 um and Wp 8 um
{fet("xn", "out", "in", "vss", "vss", "nfet", 4, 0.15)}
* twice the nfet, as the serializer's inverter
{fet("xp", "out", "in", "vdd", "vdd", "pfet", 8, 0.15)}
cwire in vss 25f
cnext out vss 10f
.ends clock_load
"""

PORTS = ("ref_in clk_ctl clk_fb tp tn vctrl band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
         "bias_en cp_en force_en force_sel1 force_sel0 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 "
         "trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 "
         "trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
         "dc_hi_i dc_hi_q dc_hi_ib dc_hi_qb quad_hi clk_i clk_ib clk_q clk_qb vdd 0")

OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")

# detector flip-flops cleared and the reference toggle in a known state. A port of a subcircuit
# takes its parent's node name, and ngspice ignores an initial condition on any other name
# without a word, so outputs are named from the level above.
LATCHES = {"xpfd.qup": 0, "xpfd.xflop_up.qn": 1, "xpfd.qdn": 0, "xpfd.xflop_dn.qn": 1,
           "xrefbuf.xtoggle.m1": 1, "xrefbuf.xtoggle.s1": 0}

# divider and sensor latches, with the feedback just fallen, and the sensors' averagers at mid-supply;
# the quadrature divider's latch loop is symmetric, so one of its pairs starts off balance
DIVIDER_LATCHES = {"i_p": 1, "i_n": -0.5, "q_p": 1, "q_n": -0.5,
                   "xdiv4_tspc.q1b": 1, "xdiv4_tspc.q2b": 1, "xdiv4_dummy.q1b": 1, "xdiv4_dummy.q2b": 1,
                   "xdiv4_static.xtoggle1.m1": 1, "xdiv4_static.xtoggle1.s1": 0,
                   "xdiv4_static.xtoggle2.m1": 0, "xdiv4_static.xtoggle2.s1": 1}
for channel in ("i", "ib", "q", "qb"):
    DIVIDER_LATCHES.update({f"xdsense_{channel}.q": 0, f"xdsense_{channel}.qb": 1})
    DIVIDER_LATCHES.update({f"xdsense_{channel}.{node}": 0.5 for node in ("a1", "avg", "r1", "ref")})


def bits(code, width, prefix):
    return {f"{prefix}{index}": (code >> index) & 1 for index in range(width)}


def ic_line(levels, vdd, prefix=""):
    """One .ic line: a level of 1 is vdd, 0 is ground, a negative level is that far below vdd."""
    parts = []
    for node, level in levels.items():
        value = vdd * level if level >= 0 else vdd + level
        parts.append(f"v({prefix}{node})={value:.6g}")
    return ".ic " + " ".join(parts)


def ic_lines(nodes, card=".ic"):
    """.ic (or .nodeset) lines of node voltages given by name, eight to a line."""
    items = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    return "\n".join(f"{card} " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8))


def code_sources(vdd, band, code, extra=None):
    levels = {"bias_en": 1, "force_en": 0, "force_sel1": 0, "force_sel0": 0}
    levels.update(bits(band, BAND_BITS, "band"))
    levels.update(bits(code, CODE_BITS, "icp"))
    for output in ("i", "ib", "q", "qb"):
        levels.update(bits(TRIM_CODE, 5, f"trim_{output}"))
    levels.update(bits(TRIM_CODE, 5, "qtrim"))
    levels.update(extra or {})
    return [f"v{pin} {pin} 0 {vdd * level:.6g}" for pin, level in levels.items()]


def pwl(points):
    """PWL source text from (time, value) pairs, eight pairs a line."""
    text = [f"{time:.9e} {value:.6g}" for time, value in points]
    rows = [" ".join(text[index:index + 8]) for index in range(0, len(text), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def reference_points(vdd, rising_edges, stop):
    """Reference of rising edges at the given times (mid-swing), each followed by a fall half a period later."""
    edges = np.sort(np.asarray(rising_edges, dtype=float))
    if edges.size and np.any(np.diff(edges) < REF_PERIOD / 2 + 2 * REFERENCE_EDGE):
        raise BenchError("reference edges closer than half a period")
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge - REFERENCE_EDGE / 2
        if start <= points[-1][0]:
            raise BenchError(f"reference edge at {edge:.3e} s comes too early")
        points += [(start, 0.0), (start + REFERENCE_EDGE, vdd),
                   (start + REF_PERIOD / 2, vdd), (start + REF_PERIOD / 2 + REFERENCE_EDGE, 0.0)]
    if points[-1][0] < stop:
        points.append((stop, 0.0))
    return points


def paused_control_lines(saved, stop, pause, max_step=MAX_STEP):
    """Control lines of a deck that stops at pause and waits for the session's commands."""
    return [TRANSIENT, ".control", "set num_threads=1", "set numdgt=12", "set noaskquit",
            "save " + " ".join(saved), OPERATING_POINT, PausedRun.stop_line(pause),
            f"tran {MAX_STEP:.3e} {stop:.9e} 0 {max_step:.3e}", "set wr_singlescale", "set wr_vecnames",
            ".endc", ".end"]


def control_lines(saved, data, stop, max_step=MAX_STEP, timing=False):
    return [TRANSIENT, ".control", "set num_threads=1", "set numdgt=12",
            "save " + " ".join(saved), OPERATING_POINT,
            f"tran {MAX_STEP:.3e} {stop:.9e} 0 {max_step:.3e}"] + (["rusage all"] if timing else []) + [
            "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saved),
            "quit", ".endc", ".end"]


TIMING_LINES = {"load": "Netlist loading time", "expansion": "Subckt and Param expansion time",
                "parse": "Netlist parsing time", "analysis": "Total analysis time (seconds)",
                "transient": "Transient analysis time", "iterations": "Total iterations",
                "transient_iterations": "Transient iterations"}


def run_timing(text):
    """Netlist, operating point and transient figures from the rusage lines of a log, or {} without them."""
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        for key, label in TIMING_LINES.items():
            if name.strip() == label:
                try:
                    values[key] = float(value)
                except ValueError:
                    raise BenchError(f"unreadable timing line: {line.strip()}") from None
    if values and set(values) != set(TIMING_LINES):
        raise BenchError(f"timing lines missing: {', '.join(sorted(set(TIMING_LINES) - set(values)))}")
    return values


def initial_solution(text, name):
    """Node voltages of the operating point from the table that ngspice prints before a transient.

    Found from scratch, the whole deck's operating point takes true gmin stepping, about a tenth of a
    closed run's CPU. Given these values as .nodeset, a deck that differs only after the start (or by the
    held run's lower vctrl) converges in a few iterations, within 0.2 mV of its own solution at tt.
    """
    lines = text.splitlines()
    try:
        first = lines.index("Initial Transient Solution")
    except ValueError:
        raise BenchError(f"{name}: ngspice printed no initial transient solution") from None
    state = {}
    for line in lines[first + 1:]:
        fields = line.split()
        if not fields:
            if state:
                break
            continue
        if fields[0] in ("Node", "----") or set(fields[0]) == {"-"}:
            continue
        try:
            value = float(fields[1]) if len(fields) == 2 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name}: unreadable line in the initial transient solution: {line.strip()}")
        if "#" not in fields[0]:
            state[fields[0]] = value
    if not state:
        raise BenchError(f"{name}: the initial transient solution holds no node")
    return state


def check_operating_point(site, name):
    """The run must not have taken its operating point from ngspice's transient fallback."""
    text = (site.dir / f"{name}.log").read_text(errors="replace").lower()
    if "transient op" in text:
        raise BenchError(f"{name}: the operating point came from the transient fallback")


def run(site, name, deck, data):
    waveform = site.run(name, deck, data=data)
    check_operating_point(site, name)
    timing = run_timing((site.dir / f"{name}.log").read_text(errors="replace"))
    if timing:
        log(f"{name}: netlist {timing['load'] + timing['expansion'] + timing['parse']:.1f} s, "
            f"operating point {timing['analysis'] - timing['transient']:.1f} s in "
            f"{timing['iterations'] - timing['transient_iterations']:.0f} iterations, "
            f"transient {timing['transient']:.1f} s by ngspice's timers")
    return waveform


# force voltages and reference buffer delay

def force_voltages(site):
    """Low, mid and high force voltages of the bias block at the operating point."""
    lines = ["* bias force voltages"] + site.includes()
    lines += [f"vdd vdd 0 {site.vdd}", f"ven en 0 {site.vdd}",
              "xbias en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd 0 bias"]
    lines.append(AREAS)
    # each output in a diode like its consumer's bias input
    lines += [fet(f"xload_{node}", node, node, "0", "0", "nfet", 4, 0.5)
              for node in ("ib_cp", "ib_buf", "ib_div", "ib_c2c1", "ib_c2c0")]
    lines += [".control", "set num_threads=1", OPERATING_POINT, "op",
              "print v(vforce_lo) v(vforce_mid) v(vforce_hi)", "quit", ".endc", ".end"]
    text = site.run("force", "\n".join(lines) + "\n")
    check_operating_point(site, "force")
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("v(vforce_"):
            values[parts[0]] = float(parts[1])
    try:
        levels = tuple(values[f"v(vforce_{name})"] for name in ("lo", "mid", "hi"))
    except KeyError as missing:
        raise BenchError(f"force voltage {missing} was not printed") from None
    if not 0 < levels[0] < levels[1] < levels[2] < site.vdd:
        raise BenchError(f"force voltages {levels} do not rise inside the supply")
    log("force voltages " + " ".join(f"{level:.4f}" for level in levels) + " V")
    return levels


def refbuf_delay(site):
    """Delay from the reference pin to the detector's reference input, loaded as in the loop."""
    vdd = site.vdd
    stop = 3 * REF_PERIOD
    edges = [1e-9 + REF_PERIOD * index for index in range(3)]
    lines = ["* reference buffer delay"] + site.includes()
    lines += [f"vdd vdd 0 {vdd}", f"vref ref_src 0 {pwl(reference_points(vdd, edges, stop))}",
              f"rref ref_src ref_in {REFERENCE_RESISTANCE}", "cw_ref_in ref_in 0 10f",
              "xrefbuf ref_in ref clk_ctl vdd 0 refbuf", "cw_ref ref 0 15f", "cw_clk_ctl clk_ctl 0 30f",
              "vfb fb 0 0", "xpfd ref fb up upb dn dnb vdd 0 pfd", ic_line(LATCHES, vdd)]
    data = "refbuf.txt"
    waveform = run(site, "refbuf", "\n".join(lines + control_lines(["v(ref_in)", "v(ref)"], data, stop, 20e-12)) + "\n",
                   data)
    pin = measure.crossings(waveform["time"], waveform["v(ref_in)"], vdd / 2)
    detector = measure.crossings(waveform["time"], waveform["v(ref)"], vdd / 2)
    if len(pin) < 2 or len(detector) < len(pin):
        raise BenchError("the reference buffer passed too few edges")
    delays = detector[-2:] - pin[-2:]
    if not np.all((delays > 0) & (delays < 1e-9)):
        raise BenchError(f"reference buffer delays {delays} lie outside 0 to 1 ns")
    return float(np.mean(delays))


# open loop: oscillator and dividers with vctrl forced through a resistor

# the small deck of the band search leaves these out
BEYOND_CONVERTERS = ("vload", "xqdelay", "cw_dly", "xdcc", "xdsense", "xqsense", "xdiv4", "xpfd", "vref", "vclk_ctl",
                     "cw_fb", "cw_div500", "xload_")
SMALL_SAVED = ["v(tp)", "v(tn)", "v(vctrl)", "i(vprobe)"]
OPEN_SAVED = ["v(tp)", "v(tn)", "v(vctrl)", "i(vprobe)", "v(vco_p)", "v(vco_n)", "v(i_p)", "v(i_n)",
              "v(cmos_i)", "v(div500)", "v(clk_fb)"]


@dataclass
class Segment:
    start: float
    stop: float
    level: float
    vctrl: float = math.nan
    frequency: float = math.nan
    amplitude: float = math.nan
    charge: float = math.nan
    current: float = math.nan


def open_loop_deck(site, name, band, levels, vdd, start_level, guesses=None, small=False):
    """Oscillator, quadrature path and feedback divider, with vctrl stepped through levels.

    The small deck ends at the converters, whose outputs carry only their wire loads.
    """
    segments = []
    time = 0.0
    for index, level in enumerate(levels):
        length = START_TIME + SEGMENT - SEGMENT_SETTLE if index == 0 else SEGMENT
        segments.append(Segment(time, time + length, level))
        time += length
    stop = time
    points = [(0.0, levels[0])]
    for segment in segments[1:]:
        points += [(segment.start, points[-1][1]), (segment.start + 50e-12, segment.level)]
    points.append((stop, levels[-1]))

    lines = [f"* open loop {name}"] + site.includes("ip/vco.sp", "coil/coil.sp") + [LOAD]
    lines += [f"vdd vdd 0 {vdd}", f"vload vdd_load 0 {vdd}"]
    lines += code_sources(vdd, band, 0)
    lines += [
        "xvco tp tn vctrl_osc band4 band3 band2 band1 band0 vco_p vco_n ib_buf vdd 0 vco",
        "vprobe vctrl vctrl_osc 0",
        "xcoil tp tn 0 coil",
        "xlpf vctrl 0 lpf",
        "xqdiv vco_p vco_n i_p i_n q_p q_n ib_div vdd 0 qdiv",
        "xc2c_i i_p i_n cmos_i cmos_ib ib_c2c0 vdd 0 c2c",
        "xc2c_q q_p q_n cmos_q cmos_qb ib_c2c1 vdd 0 c2c",
        "xqdelay_i cmos_i cmos_ib vdd 0 0 0 0 dly_i dly_ib vdd 0 qdelay",
        "xqdelay_q cmos_q cmos_qb qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 dly_q dly_qb vdd 0 qdelay",
        *(f"cw_dly_{name} dly_{name} 0 5f" for name in ("i", "ib", "q", "qb")),
        "xdcc_i dly_i dly_ib trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 "
        "trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 clk_i clk_ib vdd 0 dcc",
        "xdcc_q dly_q dly_qb trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 "
        "trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 clk_q clk_qb vdd 0 dcc",
        "xdsense_i clk_i clk_ctl dc_hi_i vdd 0 dsense",
        "xdsense_ib clk_ib clk_ctl dc_hi_ib vdd 0 dsense",
        "xdsense_q clk_q clk_ctl dc_hi_q vdd 0 dsense",
        "xdsense_qb clk_qb clk_ctl dc_hi_qb vdd 0 dsense",
        "xqsense clk_i clk_q clk_ib clk_qb clk_ctl quad_hi vdd 0 qsense",
        "xdiv4_tspc cmos_i div500 vdd 0 div4_tspc",
        "xdiv4_dummy cmos_q div500_dummy vdd 0 div4_tspc",
        "xdiv4_static div500 clk_fb vdd 0 div4_static",
        "xpfd ref clk_fb up upb dn dnb vdd 0 pfd",
        "xbias bias_en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd 0 bias",
        "vref ref 0 0", "vclk_ctl clk_ctl 0 0", "rib_cp ib_cp 0 10k",
        "cw_fb clk_fb 0 40f", "cw_vctrl vctrl 0 20f", "cw_vco_p vco_p 0 15f", "cw_vco_n vco_n 0 15f",
        "cw_cmos_i cmos_i 0 12f", "cw_cmos_q cmos_q 0 12f", "cw_div500 div500 0 10f",
    ]
    lines += [f"xload_{output} {output} vdd_load 0 clock_load" for output in OUTPUTS]
    lines += [f"ikick 0 tp {KICK}", f"vforce force 0 {pwl(points)}", f"rforce force vctrl {FORCE_RESISTANCE:g}"]
    latches = DIVIDER_LATCHES
    if small:
        lines = [line for line in lines if line != LOAD and not line.startswith(BEYOND_CONVERTERS)]
        lines += ["cw_cmos_ib cmos_ib 0 12f", "cw_cmos_qb cmos_qb 0 12f"]
        latches = {node: DIVIDER_LATCHES[node] for node in ("i_p", "i_n", "q_p", "q_n")}
    lines.append(ic_line(latches, vdd))
    lines.append(f".ic v(vctrl)={start_level:.6f} v(xlpf.c1_top)={start_level:.6f}")
    if guesses:
        lines.append(ic_lines(guesses, ".nodeset"))
    data = f"{name}.txt"
    deck = "\n".join(lines + control_lines(SMALL_SAVED if small else OPEN_SAVED, data, stop, timing=True)) + "\n"
    return deck, data, segments


def tank_edges(waveform):
    swing = measure.column(waveform, "v(tp)") - measure.column(waveform, "v(tn)")
    return measure.crossings(waveform["time"], swing, 0.0), swing


def measure_segments(waveform, segments):
    time = waveform["time"]
    edges, swing = tank_edges(waveform)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (waveform["i(vprobe)"][1:]
                                                                     + waveform["i(vprobe)"][:-1]))))
    for segment in segments:
        start = segment.stop - (SEGMENT - SEGMENT_SETTLE)
        inside = (time >= start) & (time <= segment.stop)
        segment.amplitude = float(np.max(np.abs(swing[inside])) if inside.any() else 0.0)
        if segment.amplitude < MIN_AMPLITUDE:
            raise BenchError(f"the oscillator has not started: {segment.amplitude:.3f} V of swing "
                             f"at {start * 1e9:.1f} ns")
        segment.frequency = measure.mean_frequency(measure.edges_between(edges, start, segment.stop))
        segment.vctrl = measure.mean_between(time, waveform["v(vctrl)"], start, segment.stop)
        segment.charge = measure.mean_between(time, charge, start, segment.stop)
        middle = 0.5 * (start + segment.stop)
        segment.current = (measure.mean_between(time, charge, middle, segment.stop)
                           - measure.mean_between(time, charge, start, middle)) / (middle - start)
    return segments


def divider_delay(waveform, vdd):
    """Tank zero crossing to feedback edge, traced back through the divider stages."""
    time = waveform["time"]
    signals = [(waveform["v(tp)"] - waveform["v(tn)"], 0.0), (waveform["v(vco_p)"] - waveform["v(vco_n)"], 0.0),
               (waveform["v(i_p)"] - waveform["v(i_n)"], 0.0), (waveform["v(cmos_i)"], vdd / 2),
               (waveform["v(div500)"], vdd / 2)]
    stages = [np.sort(np.concatenate((measure.crossings(time, signal, level),
                                      measure.crossings(time, signal, level, rising=False))))
              for signal, level in signals]
    feedback = measure.edges_between(measure.crossings(time, waveform["v(clk_fb)"], vdd / 2), START_TIME)
    if len(feedback) < 2:
        raise BenchError(f"{len(feedback)} feedback edges after {START_TIME * 1e9:.0f} ns, 2 needed for the delay")
    return float(np.mean(measure.chain_delays(feedback, stages)))


@dataclass
class OpenLoop:
    """What the open-loop runs found at one corner."""
    force: tuple
    band: int = -1
    counts: dict = field(default_factory=dict)
    count_difference: int = 0
    code: int = -1
    kvco_chord: float = math.nan
    points: list = field(default_factory=list)
    preset: float = math.nan
    preset_frequency: float = math.nan
    fit: tuple = ()
    lock_vctrl: float = math.nan
    c_osc: float = math.nan
    i_osc: float = math.nan
    delay: float = math.nan

    def frequency(self, vctrl):
        f0, k1, k2 = self.fit
        return f0 + k1 * (vctrl - self.preset) + k2 * (vctrl - self.preset) ** 2

    def kvco(self, vctrl=None):
        vctrl = self.lock_vctrl if vctrl is None else vctrl
        _, k1, k2 = self.fit
        return k1 + 2 * k2 * (vctrl - self.preset)


def count_in(frequency, cycles):
    """Feedback edges that the controller counts over cycles of its 62.5 MHz clock."""
    return math.floor(frequency / RATIO * cycles * calibration.CONTROL_PERIOD)


def local_fit(points):
    """Quadratic f(v) through three (vctrl, frequency) points, as (f at the middle point, slope, curvature)."""
    points = sorted(points)
    if len(points) != 3:
        raise BenchError("the local fit needs three points")
    voltages = np.array([point[0] for point in points])
    frequencies = np.array([point[1] for point in points])
    if np.any(np.diff(voltages) <= 1e-4):
        raise BenchError(f"fit voltages {voltages} are not apart")
    middle = voltages[1]
    k2, k1, f0 = np.polyfit(voltages - middle, frequencies, 2)
    if not k1 > 0:
        raise BenchError(f"the frequency falls with vctrl near {middle:.3f} V ({k1 / 1e6:.1f} MHz/V)")
    return middle, (float(f0), float(k1), float(k2))


def solve_fit(middle, fit, target=TARGET_HZ):
    """Voltage nearest the middle point at which the fitted curve gives the target."""
    f0, k1, k2 = fit
    if abs(k2) < 1e-9 * abs(k1):
        return middle + (target - f0) / k1
    roots = np.roots([k2, k1, f0 - target])
    real = [root.real for root in roots if abs(root.imag) < 1e-12 * max(1.0, abs(root.real))]
    if not real:
        raise BenchError("the fitted curve does not reach the target")
    return middle + min(real, key=abs)


def capacitance_and_current(segments):
    """Oscillator's capacitance on vctrl from the charge it took at each force step, and its DC current.

    The charge is compared between the settled windows either side of a step,
    and the DC current comes from the two halves of the last window.
    """
    values = []
    for first, second in zip(segments[:-1], segments[1:]):
        step = second.charge - first.charge
        voltage = second.vctrl - first.vctrl
        if abs(voltage) < 1e-3:
            raise BenchError("a force step moved vctrl by less than 1 mV")
        values.append(step / voltage)
    capacitance = float(np.mean(values))
    if not 10e-15 < capacitance < 5e-12:
        raise BenchError(f"oscillator capacitance on vctrl {capacitance:.3e} F lies outside 10 fF to 5 pF")
    return capacitance, segments[-1].current


def open_loop(site, force=None):
    """Band, pump code and preset as calibration would set them, with the local fit at the preset."""
    force = force or force_voltages(site)
    found = OpenLoop(force=force)
    vdd = site.vdd
    low, mid, high = force
    small = {}

    def count_at_band(band, offset=0.0):
        if band not in small:
            name = f"band{band:02d}"
            deck, data, segments = open_loop_deck(site, name, band, [mid], vdd, mid, small=True)
            segment = measure_segments(run(site, name, deck, data), segments)[0]
            small[band] = segment.frequency
            log(f"band {band}, small deck: {segment.frequency / 1e9:.5f} GHz at {segment.vctrl:.4f} V")
        return count_in(small[band] + offset, 1024)

    # the band search runs on the small deck, and the whole deck's first Kvco segment, which is
    # the band's own run, checks it: the search is replayed with the small deck's frequencies
    # shifted by their offset at the chosen band
    found.band = calibration.choose_band(count_at_band)
    for attempt in range(BAND_CHECKS):
        side = high if small[found.band] < TARGET_HZ else low
        guess = mid + (TARGET_HZ - small[found.band]) / 250e6
        guess = min(max(guess, low), high)
        levels = [mid, side, guess, guess + PROBE_STEP, guess - PROBE_STEP]
        name = "kvco" if attempt == 0 else f"kvco{attempt + 1}"
        segments = probe(site, found, name, levels)
        guesses = initial_solution((site.dir / f"{name}.log").read_text(errors="replace"), name)
        offset = segments[0].frequency - small[found.band]
        checked = calibration.choose_band(lambda band: count_at_band(band, offset))
        log(f"band {found.band} on the whole deck: {segments[0].frequency / 1e9:.5f} GHz, "
            f"{offset / 1e3:.0f} kHz from the small deck, replayed search keeps band {checked}")
        if checked == found.band:
            break
        found.band = checked
    else:
        raise BenchError(f"the whole deck moved the band search again after {BAND_CHECKS} Kvco runs")
    found.counts = {band: count_in(frequency + offset, 1024) for band, frequency in small.items()}

    mid_count = count_in(segments[0].frequency, calibration.KVCO_WINDOW)
    side_count = count_in(segments[1].frequency, calibration.KVCO_WINDOW)
    found.count_difference = side_count - mid_count if side > mid else mid_count - side_count
    found.kvco_chord = (segments[1].frequency - segments[0].frequency) / (segments[1].vctrl - segments[0].vctrl)
    found.code = calibration.pump_code(found.count_difference)
    log(f"band {found.band}, count difference {found.count_difference}, "
        f"chord {found.kvco_chord / 1e6:.1f} MHz/V, pump code {found.code}")

    # the preset: a measured point within tolerance, with a local fit around it
    lock_segments = segments[2:]
    for attempt in range(PRESET_TRIES):
        centre_segment = lock_segments[0]
        middle, fit = local_fit([(s.vctrl, s.frequency) for s in lock_segments])
        if abs(centre_segment.frequency - TARGET_HZ) <= PRESET_TOLERANCE_HZ:
            break
        guess = solve_fit(middle, fit)
        if not low - 0.2 < guess < high + 0.2:
            raise BenchError(f"the lock point {guess:.3f} V lies far outside the force range")
        lock_segments = probe(site, found, f"preset{attempt + 1}", [guess, guess + PROBE_STEP, guess - PROBE_STEP],
                              guesses)
    else:
        raise BenchError(f"no preset within {PRESET_TOLERANCE_HZ / 1e6:.0f} MHz of the target "
                         f"after {PRESET_TRIES} tries")
    found.preset = centre_segment.vctrl
    found.preset_frequency = centre_segment.frequency
    # refit about the preset itself
    middle, fit = local_fit([(s.vctrl, s.frequency) for s in lock_segments])
    found.fit = (fit[0] + fit[1] * (found.preset - middle) + fit[2] * (found.preset - middle) ** 2,
                 fit[1] + 2 * fit[2] * (found.preset - middle), fit[2])
    found.lock_vctrl = solve_fit(found.preset, found.fit)
    found.c_osc, found.i_osc = capacitance_and_current(lock_segments)
    log(f"preset {found.preset:.4f} V at {found.preset_frequency / 1e9:.5f} GHz, "
        f"4.0 GHz at {found.lock_vctrl:.4f} V, {found.kvco() / 1e6:.1f} MHz/V, "
        f"{found.c_osc * 1e15:.0f} fF and {found.i_osc * 1e9:.1f} nA on vctrl, delay {found.delay * 1e12:.0f} ps")
    return found


def probe(site, found, name, levels, guesses=None):
    deck, data, segments = open_loop_deck(site, name, found.band, levels, site.vdd, levels[0], guesses=guesses)
    waveform = run(site, name, deck, data)
    measure_segments(waveform, segments)
    for segment in segments:
        found.points.append((found.band, segment.vctrl, segment.frequency))
        log(f"band {found.band}: {segment.frequency / 1e9:.5f} GHz at {segment.vctrl:.4f} V")
    found.delay = divider_delay(waveform, site.vdd)
    return segments


def band_curve(found):
    """Measured points of the chosen band, ascending in vctrl, for the loop model."""
    points = sorted((v, f) for band, v, f in found.points if band == found.band)
    curve = []
    for v, f in points:
        if curve and v - curve[-1][0] < 2e-3:
            continue
        curve.append((float(v), float(f)))
    return curve


# the filter and everything else on vctrl, from a small-signal run

# holds the operating point of vctrl and is taken out again in the fit
HOLD_RESISTANCE = 100e6

def filter_values(site, code, preset):
    """R1, C1 and the total capacitance on vctrl of the filter with the pump at its code, switches open."""
    vdd = site.vdd
    lines = ["* filter and pump output"] + site.includes()
    lines += [f"vdd vdd 0 {vdd}"] + code_sources(vdd, 0, code, {"cp_en": 1})
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              "xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd 0 cp",
              "xbias bias_en ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd 0 bias",
              "xlpf vctrl 0 lpf", "cw_vctrl vctrl 0 20f",
              f"vhold hold 0 {preset:.6f}", f"rhold hold vctrl {HOLD_RESISTANCE:g}",
              "itest 0 vctrl dc 0 ac 1"]
    lines.append(AREAS)
    lines += [fet(f"xload_{node}", node, node, "0", "0", "nfet", 4, 0.5)
              for node in ("ib_buf", "ib_div", "ib_c2c1", "ib_c2c0")]
    frequencies = (300e3, 1e9)
    lines += [".control", "set num_threads=1", OPERATING_POINT, "op"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", "print real(v(vctrl)) imag(v(vctrl))"]
    lines += ["quit", ".endc", ".end"]
    text = site.run("filter", "\n".join(lines) + "\n")
    check_operating_point(site, "filter")
    real = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("real(v(vctrl)) =")]
    imaginary = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("imag(v(vctrl)) =")]
    impedances = [complex(a, b) for a, b in zip(real, imaginary)]
    if len(impedances) != len(frequencies):
        raise BenchError(f"the filter run printed {len(impedances)} impedances, {len(frequencies)} expected")
    return fit_filter(frequencies, impedances, HOLD_RESISTANCE)


def fit_filter(frequencies, impedances, hold=math.inf):
    """R1, C1 and C2 of a series R1-C1 beside C2 and a hold resistor, from its impedance at a middle and a high frequency."""
    (middle, high), (z_middle, z_high) = frequencies, impedances
    c2 = (1 / z_high).imag / (2 * math.pi * high)
    branch = 1 / (1 / z_middle - 1 / hold - 2j * math.pi * middle * c2)
    r1 = branch.real
    c1 = -1 / (2 * math.pi * middle * branch.imag)
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"filter fit gives R1 {r1:.3e}, C1 {c1:.3e}, C2 {c2:.3e}")
    return r1, c1, c2
