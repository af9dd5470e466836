#!/usr/bin/env python3
"""Loop benches of the TXPLL on the assembled netlist.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD. With --corner the same runs take a header written by
benches/corner.py and the leaves from ip/, for work outside signoff.
"""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import corner  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

LEAVES = ["refbuf", "pfd", "cp", "lpf", "vco_core", "vco_bank", "vco_var", "vco_buf",
          "qdiv", "c2c", "dcc", "dsense", "div4_tspc", "div4_static", "bias"]

# the oscillator and dividers as transistors, or behavioural while the loop is closed
STAGES = {
    "transistor": ["ip/vco.sp", "ip/txpll_analog.sp"],
    "div": ["ip/vco.sp", "benches/behavioural/osc_div.sp", "benches/behavioural/txpll_analog_div.sp"],
    "osc": ["benches/behavioural/osc_div.sp", "benches/behavioural/txpll_analog_osc.sp"],
}

TARGET_HZ = 4.0e9
RATIO = 32
REF_PERIOD = 8e-9
PRESET_TOLERANCE_HZ = 2e6
BAND_BITS = 5
BAND_START = 16
BAND_STEP_GUESS = -28e6
VCTRL_MID = 0.85
VCTRL_RANGE = (0.45, 1.25)
VCTRL_STEP = 0.2
OPEN_LOOP_STOP = 48e-9
TANK_SKIP = 16e-9
ALIGN_AFTER = 120e-9
ALIGN_STOP = 132e-9
CLOSED_LOOP_LENGTH = 1.5e-6
START_LATE = 0.5e-9
REF_DELAY_OPEN = 0.5e-9
REF_SHIFT_AT = 60e-9
WINDOW_CYCLES = 20
SETTLE_THRESHOLD = 50e-12
ICP_CODE = 8
ICP_BASE = 120e-6
ICP_STEP = 10e-6
ICP_NOMINAL = 200e-6
KVCO_NOMINAL = 150e6
TRIM_CODE = 16
MAX_RUNS = 8

# where iteration, gmin and source stepping all fail, a 1 ns transient of 100 steps gives the operating point;
# ngspice's default of 10 us in 100 ns steps stalled for over 15 CPU minutes on one ff deck
OPERATING_POINT = "optran 1 1 1 10p 1n 0"
LPF_ZERO_NODE = "c1_top"
FORCE_RESISTANCE = "1k"

LOAD = """
.subckt clock_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire in vss 25f
cnext out vss 10f
.ends clock_load
"""

PORTS = ("ref_in clk_ctl clk_fb tp tn vctrl band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
         "bias_en cp_en force_en force_sel1 force_sel0 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 "
         "trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 dc_hi_i dc_hi_q clk_i clk_ib clk_q clk_qb vdd 0")

SAVED = ["v(xdut.xanalog.ref)", "v(clk_fb)", "v(vctrl)", "v(tp)", "v(tn)", "i(vdd)"]


class BenchError(Exception):
    """A simulation or a measure of the bench failed."""


def log(text):
    print(text, file=sys.stderr, flush=True)


def reference_pwl(vdd, stop, shift):
    """125 MHz reference with 100 ps edges, whose edges from REF_SHIFT_AT on come later by shift.

    Runs that differ only in shift are the same deck until REF_SHIFT_AT, so the
    dividers leave their power-up state the same way in each.
    """
    if not 0 <= shift < REF_PERIOD:
        raise BenchError(f"reference shift {shift:.3e} s lies outside one period")
    points = ["0 0"]
    start = REF_DELAY_OPEN
    while start < stop:
        edge = start + (shift if start >= REF_SHIFT_AT else 0.0)
        for time, level in ((edge, 0), (edge + 100e-12, vdd), (edge + REF_PERIOD / 2, vdd),
                            (edge + REF_PERIOD / 2 + 100e-12, 0)):
            points.append(f"{time:.6e} {level}")
        start += REF_PERIOD
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def bits(code, width, prefix):
    return {f"{prefix}{index}": (code >> index) & 1 for index in range(width)}


class Corner:
    """Header, leaf netlist, supply and run folder of one corner."""

    def __init__(self, args):
        if args.corner:
            self.name = args.corner
            self.dir = ROOT / "build" / "run" / "-".join(filter(None, (args.bench, args.stage, args.corner, args.tag)))
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(corner.header(args.corner))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES))
            self.vdd = corner.corner_table(args.corner)["vdd"]
            # the kit's own ngspice settings, as every sky130 run should have them
            kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
            (self.dir / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\n")
            os.environ["SPICE_USERINIT_DIR"] = str(self.dir)
        else:
            try:
                self.name = os.environ["SIGNOFF_CORNER"]
                self.dir = Path(os.environ["SIGNOFF_DIR"])
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


class LoopDeck:
    """The assembled loop with its coil, reference, codes and output loads."""

    def __init__(self, site, stage):
        self.site = site
        self.stage = stage
        self.runs = 0
        self.cpu = {}
        self.icp = ICP_CODE

    def text(self, name, band, stop, ref_shift=0.0, vctrl=None, preset=None, enable_at=None):
        vdd = self.site.vdd
        lines = [f"* txpll {name}", f".include {self.site.header}", f".include {self.site.netlist}"]
        lines += [f".include {ROOT / path}" for path in STAGES[self.stage]]
        lines += [f".include {ROOT / 'ip' / 'txpll.sp'}", f".include {ROOT / 'coil' / 'coil.sp'}", LOAD]
        lines += [f"vdd vdd 0 {vdd}", f"vload vdd_load 0 {vdd}"]

        # reference through a 50 ohm source with 100 ps edges
        lines += [f"vref ref_src 0 {reference_pwl(vdd, stop, ref_shift)}", "rref ref_src ref_in 50"]

        # static codes
        codes = {"bias_en": 1, "force_en": 0, "force_sel1": 0, "force_sel0": 0}
        codes.update(bits(band, BAND_BITS, "band"))
        codes.update(bits(self.icp, 5, "icp"))
        codes.update(bits(TRIM_CODE, 5, "trim_i"))
        codes.update(bits(TRIM_CODE, 5, "trim_q"))
        for pin, level in codes.items():
            lines.append(f"v{pin} {pin} 0 {vdd * level}")

        # pump enable, as the control logic would release it; held runs enable after their end
        enable_at = stop + 1e-9 if enable_at is None else enable_at
        lines += [f"vcp_en cp_en_src 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 200e-12:.6e} {vdd})",
                  "rcp_en cp_en_src cp_en 100"]

        # start-up kick into one side of the tank
        lines.append("ikick 0 tp pulse(0 1m 0 10p 10p 50p 1)")
        lines.append(f"xdut {PORTS} txpll")
        lines.append("xcoil tp tn 0 coil")
        for output in ("clk_i", "clk_ib", "clk_q", "clk_qb"):
            lines.append(f"xload_{output} {output} vdd_load 0 clock_load")

        if self.stage == "transistor":
            # the divider's latch loop is symmetric: start one pair off balance
            lines.append(f".ic v(xdut.xanalog.i_p)={vdd} v(xdut.xanalog.i_n)={vdd - 0.5:.3f} "
                         f"v(xdut.xanalog.q_p)={vdd} v(xdut.xanalog.q_n)={vdd - 0.5:.3f}")
        # open loop: vctrl held through a resistor, so the filter still loads it at 2f0 as in lock
        if vctrl is not None:
            lines += [f"vforce force 0 {vctrl:.6f}", f"rforce force vctrl {FORCE_RESISTANCE}"]
        start = vctrl if vctrl is not None else preset
        lines.append(f".ic v(vctrl)={start:.6f} v(xdut.xanalog.xlpf.{LPF_ZERO_NODE})={start:.6f}")

        data = self.site.dir / f"{name}.txt"
        lines += [".option method=trap", ".control", "set num_threads=1", "set numdgt=12", "save " + " ".join(SAVED),
                  OPERATING_POINT, f"tran 5p {stop:.6e} 0 5p", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {data} " + " ".join(SAVED), "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", data

    def run(self, name, **settings):
        if self.runs >= MAX_RUNS + 2:
            raise BenchError("too many open-loop runs without reaching the target")
        self.runs += 1
        deck, data = self.text(name, **settings)
        path = self.site.dir / f"{name}.sp"
        path.write_text(deck)
        if data.exists():
            data.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.site.dir / f"{name}.log", "w") as out:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=self.site.dir,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        text = (self.site.dir / f"{name}.log").read_text(errors="replace")
        for line in text.splitlines():
            if line.lower().startswith("error") or "simulation(s) aborted" in line or "doanalyses" in line.lower():
                raise BenchError(f"{name}: ngspice says: {line.strip()}")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}")
        if not data.is_file():
            raise BenchError(f"{name}: ngspice wrote no data")
        log(f"{name}: {self.cpu[name]:.0f} s CPU")
        return measure.read_wrdata(data)


def edges(waveform, node, vdd, start=0.0):
    times = measure.crossings(waveform["time"], waveform[node], vdd / 2)
    return times[times >= start]


def mean_between(waveform, node, start, stop):
    inside = (waveform["time"] >= start) & (waveform["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples of {node} between {start:.3e} and {stop:.3e} s")
    return float(np.trapezoid(waveform[node][inside], waveform["time"][inside])
                 / (waveform["time"][inside][-1] - waveform["time"][inside][0]))


def oscillator_frequency(waveform, vdd, start=TANK_SKIP):
    """Tank frequency from v(tp)-v(tn) after start, or 32 times the feedback's where there is no tank."""
    tank = waveform["v(tp)"] - waveform["v(tn)"]
    zero = measure.crossings(waveform["time"], tank, 0.0)
    zero = zero[zero >= start]
    if len(zero) >= 40:
        return measure.mean_frequency(zero)
    feedback = edges(waveform, "v(clk_fb)", vdd, start)
    return RATIO * measure.mean_frequency(feedback)


def open_loop(deck, band, vctrl):
    waveform = deck.run(f"open_b{band}_v{vctrl:.4f}", band=band, stop=OPEN_LOOP_STOP,
                        vctrl=vctrl)
    frequency = oscillator_frequency(waveform, deck.site.vdd)
    log(f"band {band}, vctrl {vctrl:.4f} V: {frequency / 1e9:.5f} GHz")
    return frequency, waveform


def find_band(deck):
    """Band whose frequency at the mid control voltage lies nearest the target."""
    seen = {}
    band = BAND_START
    step = BAND_STEP_GUESS
    while band not in seen:
        seen[band] = open_loop(deck, band, VCTRL_MID)
        others = [b for b in seen if b != band]
        if others:
            previous = min(others, key=lambda b: abs(b - band))
            step = (seen[band][0] - seen[previous][0]) / (band - previous)
            if step == 0:
                break
        move = int(round((seen[band][0] - TARGET_HZ) / step))
        if move == 0:
            break
        band = min(max(band - move, 0), 2 ** BAND_BITS - 1)
    best = min(seen, key=lambda b: abs(seen[b][0] - TARGET_HZ))
    return best, seen[best]


def find_preset(deck, band, frequency, waveform):
    """Control voltage that puts the open-loop oscillator within tolerance of the target.

    Returns the voltage, its frequency and waveform, and the local slope of the
    tuning curve between the last two points (None when the first point served).
    """
    points = [(VCTRL_MID, frequency)]
    while abs(points[-1][1] - TARGET_HZ) > PRESET_TOLERANCE_HZ:
        if len(points) == 1:
            guess = VCTRL_MID + (VCTRL_STEP if frequency < TARGET_HZ else -VCTRL_STEP)
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f2 == f1:
                raise BenchError("the frequency does not move with vctrl")
            guess = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        guess = min(max(guess, VCTRL_RANGE[0]), VCTRL_RANGE[1])
        measured, waveform = open_loop(deck, band, guess)
        points.append((guess, measured))
        if len(points) > 1 + MAX_RUNS // 2:
            raise BenchError(f"no control voltage within {PRESET_TOLERANCE_HZ / 1e6:.0f} MHz of the target")
    slope = None
    if len(points) > 1:
        (v1, f1), (v2, f2) = points[-2], points[-1]
        slope = (f2 - f1) / (v2 - v1)
    return points[-1][0], points[-1][1], waveform, slope


def pump_code(kvco):
    """Pump code that brings Icp times Kvco nearest its nominal product, as calibration sets it."""
    if kvco is None or kvco <= 0:
        return ICP_CODE
    wanted = ICP_NOMINAL * KVCO_NOMINAL / kvco
    return int(min(max(round((wanted - ICP_BASE) / ICP_STEP), 0), 15))


def alignment(waveform, vdd):
    """Reference shift that puts the reference late by START_LATE on a feedback edge after ALIGN_AFTER."""
    feedback = edges(waveform, "v(clk_fb)", vdd, ALIGN_AFTER - 4e-9)
    reference = edges(waveform, "v(xdut.xanalog.ref)", vdd, REF_SHIFT_AT)
    if len(feedback) == 0 or len(reference) == 0:
        raise BenchError("the held run shows no feedback or reference edge to align on")
    anchor = feedback[0]
    nearest = reference[int(np.argmin(abs(reference - anchor)))]
    return (anchor + START_LATE - nearest) % REF_PERIOD, anchor


def lock(args):
    site = Corner(args)
    deck = LoopDeck(site, args.stage)
    band, (frequency, waveform) = find_band(deck)
    preset, frequency, waveform, kvco = find_preset(deck, band, frequency, waveform)
    if kvco is None:
        probe = VCTRL_MID + VCTRL_STEP / 2
        kvco = (open_loop(deck, band, probe)[0] - frequency) / (probe - VCTRL_MID)
    deck.icp = pump_code(kvco)

    # the closed-loop deck with the pump held off: the filter settles from the oscillator's start-up kick
    held = deck.run("held", band=band, stop=ALIGN_STOP, preset=preset)
    start_frequency = oscillator_frequency(held, site.vdd, ALIGN_STOP - 40e-9)
    ref_shift, anchor = alignment(held, site.vdd)
    enable_at = anchor - 2e-9
    stop = enable_at + args.length * 1e-9

    closed = deck.run("closed", band=band, stop=stop, ref_shift=ref_shift, preset=preset, enable_at=enable_at)
    reference = edges(closed, "v(xdut.xanalog.ref)", site.vdd, enable_at)
    feedback = edges(closed, "v(clk_fb)", site.vdd, enable_at - REF_PERIOD / 2)
    errors = measure.edge_errors(reference, feedback)
    closed_anchor = feedback[int(np.argmin(abs(feedback - anchor)))]
    window = measure.last_cycles(reference, WINDOW_CYCLES + 1)
    tail = errors[-WINDOW_CYCLES:]
    last_feedback = measure.last_cycles(feedback[feedback <= reference[-1] + REF_PERIOD / 2], WINDOW_CYCLES + 1)
    f_reference = measure.mean_frequency(window)
    f_feedback = measure.mean_frequency(last_feedback)
    power = measure.average_power(closed["time"], closed["i(vdd)"], site.vdd, window[0], window[-1])
    try:
        settle = measure.settle_time(reference, errors, SETTLE_THRESHOLD)
    except MeasureError:
        settle = None

    open_runs = {key: value for key, value in deck.cpu.items() if key.startswith("open_")}
    figures = {
        "band": band,
        "preset_vctrl_v": preset,
        "preset_error_mhz": (frequency - TARGET_HZ) / 1e6,
        "start_freq_error_mhz": (start_frequency - TARGET_HZ) / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "icp_code": deck.icp,
        "start_error_ps": errors[0] * 1e12,
        "anchor_shift_ps": (closed_anchor - anchor) * 1e12,
        "phase_error_ps": measure.worst_error(tail) * 1e12,
        "freq_error_ppm": (f_feedback - f_reference) / f_reference * 1e6,
        "settled": int(settle is not None),
        "vctrl_final_v": mean_between(closed, "v(vctrl)", window[0], window[-1]),
        "power_mw": power * 1e3,
        "open_loop_runs": len(open_runs),
        "open_loop_cpu_s": sum(open_runs.values()),
        "held_cpu_s": deck.cpu["held"],
        "cpu_s": deck.cpu["closed"],
    }
    if settle is not None:
        figures["settle_ns"] = (settle - enable_at) * 1e9
    write_errors(site.dir / "lock_errors.csv", reference, errors, closed)
    return figures


def write_errors(path, reference, errors, waveform):
    """Edge errors with the mean vctrl over the reference cycle that each edge starts."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(waveform["time"])
                                              * 0.5 * (waveform["v(vctrl)"][1:] + waveform["v(vctrl)"][:-1]))))
    ends = np.minimum(reference + REF_PERIOD, waveform["time"][-1])
    starts = ends - REF_PERIOD
    vctrl = (np.interp(ends, waveform["time"], charge) - np.interp(starts, waveform["time"], charge)) / REF_PERIOD
    with open(path, "w") as out:
        out.write("time_s,error_s,vctrl_v\n")
        for time, error, level in zip(reference, errors, vctrl):
            out.write(f"{time:.6e},{error:.6e},{level:.6f}\n")


BENCHES = {"lock": lock}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="run outside signoff at this corner of the locked limits")
    parser.add_argument("--stage", choices=sorted(STAGES), default="transistor",
                        help="oscillator and dividers as transistors, or behavioural stand-ins")
    parser.add_argument("--length", type=float, default=CLOSED_LOOP_LENGTH * 1e9,
                        help="closed-loop run after pump enable in ns, shortened only outside signoff")
    parser.add_argument("--tag", help="suffix of the run folder outside signoff, to keep runs apart")
    args = parser.parse_args()
    if args.corner is None and args.length != CLOSED_LOOP_LENGTH * 1e9:
        parser.error("--length is for runs outside signoff")
    try:
        figures = BENCHES[args.bench](args)
    except (BenchError, MeasureError, OSError) as error:
        log(f"{args.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0



if __name__ == "__main__":
    sys.exit(main())
