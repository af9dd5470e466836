#!/usr/bin/env python3
"""Noise of each part of the loop at one corner, shaped by the loop at the calibrated band and code,
and the jitter it gives at the I/Q outputs from 10 kHz to 100 MHz."""
import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import divider, loop_setup  # noqa: E402
from benches.loop import (bias_lines, borrowed, cpu_seconds, detector_deck, detector_delay, echoed,  # noqa: E402
                          measure_filter, pump_lines, read_columns)
from benches.site import OPERATING_POINT, TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import calibration, measure  # noqa: E402
from model import loop as model  # noqa: E402
from model import noise  # noqa: E402
from model.loop import LoopParameters, ModelError  # noqa: E402
from model.noise import NoiseError  # noqa: E402

TARGET_HZ = 4.0e9
BAND_WINDOW = 1024
PROBE_STEP = 0.025
PROBE_TRIES = 2
TRIM_CODE = 16

# a noiseless conductance holds a node for .noise, and the noise voltage across it times
# the conductance is the node's short-circuit noise current
SENSE_SIEMENS = 0.1
UNIT_SIEMENS = 1.0

NOISE_START = 1e3
NOISE_STOP = 1e11
# above this the device noise is white, and any excess below it is treated as slow noise
WHITE_AT = 100e6

CHAIN_STOP = 12e-9
EDGES_AFTER = 3e-9
BALANCE_LIMIT = 5e-3

# the output driver of each CMOS stage, and the chain node it drives
DRIVERS = {
    "refbuf": ("ref", "xout_n", "xout_p"),
    "div4_tspc": ("div500", "xob2_n", "xob2_p"),
    "div4_static": ("clk_fb", "xob2_n", "xob2_p"),
    "c2c": ("cmos_i", "Xn3n", "Xp3n"),
    "dcc": ("clk_i", "Xan4", "Xap4"),
}
# the CML stages, by the differential chain node and the .noise output
CML = {"vco_buf": ("buf_diff", "v(op,on)"), "qdiv": ("i_diff", "v(ip,in)")}
GROUPS = {"divider": ("div4_tspc", "div4_static"), "reference": ("refbuf",),
          "output": ("vco_buf", "qdiv", "c2c", "dcc")}

MODEL_OFFSETS = np.logspace(4, 8, 401)
PLOT_OFFSETS = np.logspace(3, 9, 241)

NOTE = ("noise figures are estimates from simulated sensitivities and .noise: ngspice has no periodic noise "
        "analysis and its devices are silent in transient")


# band and pump code, as calibration chooses them

@dataclass
class Calibration:
    band: int
    code: int
    points: list
    count_difference: int


def band_and_code(site, vforce):
    """Band by the controller's bank search at the mid force voltage, code by its count difference."""
    tuning_curves = borrowed("benches.vco", "tuning_curves")
    low, mid, high = vforce
    measured = {}

    def frequency(band, levels):
        curves = tuning_curves(site, (band,), levels)
        for vctrl, hertz, _ in curves[band]:
            measured.setdefault(band, []).append((float(vctrl), float(hertz)))
        return [hertz for _, hertz, _ in curves[band]]

    def count_at_band(band):
        if not any(abs(v - mid) < 1e-6 for v, _ in measured.get(band, [])):
            frequency(band, (mid,))
        hertz = next(f for v, f in measured[band] if abs(v - mid) < 1e-6)
        return loop_setup.count_in(hertz, BAND_WINDOW)

    try:
        band = calibration.choose_band(count_at_band)
        centre = next(f for v, f in measured[band] if abs(v - mid) < 1e-6)
        side = high if centre < TARGET_HZ else low
        (side_hz,) = frequency(band, (side,))
        mid_count = loop_setup.count_in(centre, calibration.KVCO_WINDOW)
        side_count = loop_setup.count_in(side_hz, calibration.KVCO_WINDOW)
        difference = side_count - mid_count if side > mid else mid_count - side_count
        code = calibration.pump_code(difference)
    except calibration.CalibrationError as error:
        raise BenchError(f"calibration fails: {error}") from None
    log(f"band {band}, count difference {difference}, pump code {code}")

    guess = mid + (TARGET_HZ - centre) * (side - mid) / (side_hz - centre)
    for _ in range(PROBE_TRIES):
        frequency(band, (guess - PROBE_STEP, guess + PROBE_STEP))
        lock = lock_of(band, measured[band], vforce, site.vdd)
        if abs(lock - guess) <= PROBE_STEP:
            break
        guess = lock
    else:
        raise BenchError(f"band {band}: the lock point {lock:.3f} V lies outside the probes after {PROBE_TRIES} tries")
    return Calibration(band, code, curve_of(measured[band]), difference)


def curve_of(points):
    curve = []
    for vctrl, hertz in sorted(points):
        if curve and vctrl - curve[-1][0] < 2e-3:
            continue
        curve.append((vctrl, hertz))
    return curve


def lock_of(band, points, vforce, vdd):
    params = placeholder(band, curve_of(points), vforce, vdd)
    return model.lock_voltage(params, band)


def placeholder(band, curve, vforce, vdd):
    """Parameters that carry only a band's curve, for its lock point."""
    return LoopParameters(curves={band: curve}, icp={0: calibration.pump_current(0)}, charge_zero={0: 0.0},
                          r1=15e3, c1=44e-12, c2=1e-12, delay=1e-9, vforce=tuple(vforce), supply=vdd)


# detector: feedback-to-down delay and reset pulse

def detector_timing(site):
    deck, data = detector_deck(site)
    wider = deck.replace("v(fb) v(dn)", "v(fb) v(dn) v(ref) v(up)")
    if wider.count("v(ref) v(up)") != 2:
        raise BenchError("the loop bench's detector deck no longer saves v(fb) v(dn) where expected")
    wave = site.run("detector", wider, data=data)
    delay = detector_delay(wave["time"], wave["v(fb)"], wave["v(dn)"], site.vdd)
    reference = measure.crossings(wave["time"], wave["v(ref)"], site.vdd / 2)
    if len(reference) != 1:
        raise BenchError(f"{len(reference)} reference edges where one was driven")
    rises = measure.crossings(wave["time"], wave["v(up)"], site.vdd / 2)
    falls = measure.crossings(wave["time"], wave["v(up)"], site.vdd / 2, rising=False)
    rises = rises[rises > reference[0]]
    if len(rises) == 0:
        raise BenchError("no up pulse follows the reference edge")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise BenchError("the up pulse does not end, so the detector did not reset")
    reset = float(falls[0] - rises[0])
    if not 10e-12 < reset < 2e-9:
        raise BenchError(f"reset pulse of {reset * 1e12:.0f} ps lies outside 10 ps to 2 ns")
    log(f"detector delay {delay * 1e12:.0f} ps, reset pulse {reset * 1e12:.0f} ps")
    return delay, reset


# pump at the lock point

def noise_lines(output, source, data):
    # the spectrum is the plot before the integrated noise that the analysis leaves current
    return [f"noise {output} {source} dec 20 {NOISE_START:.3e} {NOISE_STOP:.3e}", "setplot previous",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {data} onoise_spectrum"]


def pump_deck(site, code, vctrl):
    vdd = site.vdd
    lines = ["* pump output current and its noise at the lock point"] + site.includes()
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}"]
    lines += bias_lines()
    lines += ["xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines += pump_lines(vdd, code, up=1, down=1)
    lines += ["xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en force_en force_sel1 force_sel0 "
              "vforce_lo vforce_mid vforce_hi ib_cp vctrl vdd vss cp",
              f"vhold hold 0 dc {vctrl:.5f} ac 1",
              f"gsense vctrl hold vctrl hold {SENSE_SIEMENS:g}"]
    # KLU gives wrong .noise results in this ngspice
    lines += [".options sparse", ".control", "set num_threads=1", "set numdgt=12", OPERATING_POINT]
    states = (("both", {}), ("up", {"vdn": 0, "vdnb": vdd}),
              ("down", {"vup": 0, "vupb": vdd, "vdn": vdd, "vdnb": 0}))
    for name, changes in states:
        lines += [f"alter {source} = {value:g}" for source, value in changes.items()]
        lines += ["op", "let sense = v(vctrl) - v(hold)", f'echo "{name} = $&sense"']
    lines += [f"alter {source} = {value:g}" for source, value in
              (("vup", vdd), ("vupb", 0), ("vdn", vdd), ("vdnb", 0))]
    lines += noise_lines("v(vctrl,hold)", "vhold", "pump_noise.txt")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Pump:
    up: float
    down: float
    both: float
    offsets: np.ndarray
    density: np.ndarray

    @property
    def icp(self):
        return 0.5 * (self.up + self.down)


def measure_pump(site, code, vctrl):
    text = site.run("pump", pump_deck(site, code, vctrl))
    sense = echoed(text, ("both", "up", "down"))
    offsets, density = spectrum(site, "pump_noise.txt", SENSE_SIEMENS)
    pump = Pump(sense["up"] * SENSE_SIEMENS, -sense["down"] * SENSE_SIEMENS, sense["both"] * SENSE_SIEMENS,
                offsets, density)
    if not (pump.up > 0 and pump.down > 0):
        raise BenchError(f"pump currents up {pump.up:.3e} A and down {pump.down:.3e} A are not both positive")
    log(f"pump code {code} at {vctrl:.4f} V: up {pump.up * 1e6:.1f} uA, down {pump.down * 1e6:.1f} uA, "
        f"both on {pump.both * 1e6:.2f} uA")
    return pump


def spectrum(site, name, siemens=None):
    """Frequencies and density of an onoise spectrum, in V^2/Hz or, through a conductance, A^2/Hz."""
    if not (site.dir / name).is_file():
        raise BenchError(f"{name}: ngspice wrote no spectrum")
    columns = read_columns(site.dir / name)
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise BenchError(f"{name} holds {sorted(columns)}, not a noise spectrum")
    scale = 1.0 if siemens is None else siemens
    offsets, density = noise.check_density(name, columns["frequency"], (columns["onoise_spectrum"] * scale) ** 2)
    noise.covers(name, offsets, NOISE_START, NOISE_STOP)
    return offsets, density


# edges of the divider chain, the output path and the reference buffer

CHAIN_VECTORS = dict(divider.VECTORS, clk_i="v(clk_i)", ref="v(ref)")


def chain_deck(site, frequency):
    vdd = site.vdd
    step = 1 / (divider.STEPS_PER_CYCLE * frequency)
    saves = " ".join(dict.fromkeys(part for expression in CHAIN_VECTORS.values()
                                   for part in expression.replace("-", " ").split()))
    lets = [f"let {name} = {expression}" for name, expression in CHAIN_VECTORS.items()]
    latches = {"xrefbuf.xtoggle.m1": 1, "xrefbuf.xtoggle.s1": 0}
    for channel in ("i", "ib", "q", "qb"):
        latches.update({f"xdsense_{channel}.q": 0, f"xdsense_{channel}.qb": 1})
        latches.update({f"xdsense_{channel}.{node}": 0.5 for node in ("a1", "avg", "r1", "ref")})
    lines = ["* divider chain, output path and reference buffer edges"] + site.includes()
    lines += [divider.AREAS, TRANSIENT, f"vdd vdd 0 {vdd}", "vss vss 0 0",
              divider.trim_sources(TRIM_CODE, vdd), divider.source_front(frequency, vdd), divider.CHAIN_NETLIST]

    # reference through 50 ohm, with the detector's input as its load
    lines += [f"vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)", "rref ref_src ref_in 50",
              "cw_ref_in ref_in vss 10f", "xrefbuf ref_in ref clk_ctl vdd vss refbuf",
              "cw_ref ref vss 15f", "cw_clk_ctl clk_ctl vss 30f",
              loop_setup.fet("xload_ref_n", "lref", "ref", "vss", "vss", "nfet", 2, 0.15),
              loop_setup.fet("xload_ref_p", "lref", "ref", "vdd", "vdd", "pfet", 4, 0.15)]

    # duty sensors on every output
    lines += [f"xdsense_{channel} clk_{channel} vss dc_hi_{channel} vdd vss dsense" for channel in ("i", "ib", "q", "qb")]
    lines += [divider.bias_nodeset(vdd), f".ic {divider.initial_conditions(vdd)}", loop_setup.ic_line(latches, vdd)]
    lines += [f".save {saves}", ".control", "set num_threads=1", f"tran {step:.4g} {CHAIN_STOP:.4g} 0 {step:.4g}"]
    lines += lets + ["set wr_singlescale", "set wr_vecnames", f"wrdata chain.txt {' '.join(CHAIN_VECTORS)}",
                     ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_slews(time, value, level, start):
    """Mean |dv/dt| at the rising and at the falling crossings of level after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    slews = []
    for rising in (True, False):
        shifted = value - level
        if rising:
            index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
        else:
            index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
        index = index[time[index] >= start]
        if index.size == 0:
            raise BenchError(f"no {'rising' if rising else 'falling'} edges after {start:.3e} s")
        # central difference over the samples either side of the crossing
        low, high = np.maximum(index - 1, 0), np.minimum(index + 2, time.size - 1)
        slews.append(float(np.mean(np.abs((value[high] - value[low]) / (time[high] - time[low])))))
    return tuple(slews)


def chain_edges(site, frequency):
    wave = site.run("chain", chain_deck(site, frequency), data="chain.txt")
    if "transient op" in (site.dir / "chain.log").read_text(errors="replace").lower():
        raise BenchError("chain: the operating point came from the transient fallback")
    try:
        delay = divider.chain_delay_from(wave)
    except measure.MeasureError as error:
        raise BenchError(f"chain delay: {error}") from None
    slews = {}
    nodes = [node for node, _, _ in DRIVERS.values()] + [node for node, _ in CML.values()]
    for node in nodes:
        level = 0.0 if node.endswith("_diff") else site.vdd / 2
        slews[node] = edge_slews(wave["time"], wave[node], level, EDGES_AFTER)
    log(f"chain delay {delay * 1e12:.0f} ps; slews " + ", ".join(
        f"{node} {0.5 * sum(slews[node]) / 1e9:.1f} V/ns" for node in nodes))
    return delay, slews


# edge jitter of the CMOS output drivers

@dataclass
class UnitDevice:
    """A 1 um kit device with its gate fully on and its drain at mid-supply, as in the middle of an edge."""
    current: float
    white: float
    offsets: np.ndarray
    density: np.ndarray


def unit_deck(site):
    vdd = site.vdd
    lines = ["* unit devices in the middle of an edge"] + site.includes()
    lines += [loop_setup.AREAS, f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vmid mid 0 dc {vdd / 2:.5f} ac 1",
              loop_setup.fet("xn", "dn", "vdd", "vss", "vss", "nfet", 1, 0.15),
              loop_setup.fet("xp", "dp", "vss", "vdd", "vdd", "pfet", 1, 0.15),
              f"gn dn mid dn mid {UNIT_SIEMENS:g}", f"gp dp mid dp mid {UNIT_SIEMENS:g}"]
    lines += [".options sparse", ".control", "set num_threads=1", "set numdgt=12", OPERATING_POINT, "op",
              "let sense_n = v(mid) - v(dn)", "let sense_p = v(dp) - v(mid)",
              'echo "nfet = $&sense_n"', 'echo "pfet = $&sense_p"']
    lines += noise_lines("v(dn,mid)", "vmid", "unit_n.txt")
    lines += noise_lines("v(dp,mid)", "vmid", "unit_p.txt")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_devices(site):
    text = site.run("unit", unit_deck(site))
    sense = echoed(text, ("nfet", "pfet"))
    devices = {}
    for kind in ("nfet", "pfet"):
        offsets, density = spectrum(site, f"unit_{kind[0]}.txt", UNIT_SIEMENS)
        current = sense[kind] * UNIT_SIEMENS
        if not current > 0:
            raise BenchError(f"the unit {kind} carries {current:.3e} A, not a positive current")
        white = float(noise.density_at(kind, offsets, density, [WHITE_AT])[0])
        devices[kind] = UnitDevice(current, white, offsets, density)
        log(f"unit {kind}: {current * 1e6:.0f} uA/um, {math.sqrt(white) * 1e12:.2f} pA/rtHz/um white")
    return devices


def slow_part(offsets, density, white):
    """Density in excess of the white level, below the frequency where that level is read."""
    return np.where(np.asarray(offsets) < WHITE_AT, np.maximum(np.asarray(density) - white, 0.0), 0.0)


def driver_jitter(unit, width, slew, vdd):
    """Edge jitter of a driver of the given width: the noise charge over the edge's first half, over its current.

    Returns the white jitter per edge (s) and the slow timing density (s^2/Hz) on the unit's offsets.
    """
    window = 0.5 * vdd / slew
    current = unit.current * width
    sigma = math.sqrt(unit.white * width * window / 2) / current
    slow = (window / current) ** 2 * width * slow_part(unit.offsets, unit.density, unit.white)
    return sigma, slow


def driver_widths(netlist, block, names):
    """Widths of the named devices in the block's subcircuit of the leaf netlist."""
    text = netlist.read_text()
    found = re.search(rf"^\.subckt\s+{block}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError(f"no subcircuit {block} in {netlist}")
    statements = re.sub(r"\n\+", " ", found.group(0)).splitlines()
    widths = []
    for name in names:
        line = next((line for line in statements if line.split() and line.split()[0].lower() == name.lower()), None)
        width = re.search(r"\bw=([0-9.]+)\b", line or "")
        if not width:
            raise BenchError(f"{block}: no device {name} with a numeric width")
        widths.append(float(width.group(1)))
    return widths


# CML stages at balance

def cml_deck(site):
    vdd = site.vdd
    lines = ["* oscillator buffer and quadrature divider at balance"] + site.includes()
    lines += [divider.AREAS, f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vtank tank vss dc {vdd / 2:.5f} ac 1",
              "xbias vdd ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias",
              loop_setup.fet("xcp_load", "ib_cp", "ib_cp", "vss", "vss", "nfet", 2, 1),
              "xbuf tank tank op on ib_buf vdd vss vco_buf",
              "xqdiv op on ip in qp qn ib_div vdd vss qdiv",
              "xc2c_i ip in cmos_i cmos_ib ib_c2c0 vdd vss c2c",
              "xc2c_q qp qn cmos_q cmos_qb ib_c2c1 vdd vss c2c",
              "cw_op op vss 15f", "cw_on on vss 15f", "cw_ip ip vss 10f", "cw_in in vss 10f",
              "cw_qp qp vss 10f", "cw_qn qn vss 10f", divider.bias_nodeset(vdd)]
    lines += [".options sparse", ".control", "set num_threads=1", "set numdgt=12", OPERATING_POINT, "op",
              "let buf_balance = v(op) - v(on)", "let qdiv_balance = v(ip) - v(in)",
              'echo "buf_balance = $&buf_balance"', 'echo "qdiv_balance = $&qdiv_balance"']
    lines += noise_lines(CML["vco_buf"][1], "vtank", "vco_buf_noise.txt")
    lines += noise_lines(CML["qdiv"][1], "vtank", "qdiv_noise.txt")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cml_noise(site):
    text = site.run("cml", cml_deck(site))
    balance = echoed(text, ("buf_balance", "qdiv_balance"))
    for name, value in balance.items():
        if abs(value) > BALANCE_LIMIT:
            raise BenchError(f"{name}: {value * 1e3:.1f} mV off balance at the operating point")
    return {block: spectrum(site, f"{block}_noise.txt") for block in CML}


def cml_jitter(offsets, density, slew):
    """White jitter per edge from the output noise at balance over the slew, and the slow part."""
    white = float(noise.density_at("cml", offsets, density, [WHITE_AT])[0])
    slow = slow_part(offsets, density, white)
    total = noise.integrate(offsets, density, offsets[0], offsets[-1], "cml")
    excess = noise.integrate(offsets, slow, offsets[0], offsets[-1], "cml slow")
    return math.sqrt(max(total - excess, 0.0)) / slew, slow / slew ** 2


# oscillator

def oscillator_results(site, band, vctrl):
    oscillator_noise = borrowed("benches.vco_noise", "oscillator_noise")
    results = []
    for shorted in (False, True):
        try:
            result = oscillator_noise(site, band, vctrl, shorted=shorted)
        except (BenchError, NoiseError, ModelError, measure.MeasureError):
            raise
        # any other failure of the borrowed bench still ends this one with no figure
        except Exception as error:
            raise BenchError(f"oscillator noise ({'twin' if shorted else 'free'}) did not run: {error}") from error
        name = "twin" if shorted else "oscillator"
        offsets, total = noise.check_spectrum(name, result.offsets, result.total_dbc)
        noise.covers(name, offsets, *noise.BAND)
        results.append(result)
    return tuple(results)


def oscillator_figures(free, twin):
    figures = {"pn_1m_dbc": free.at(1e6),
               "pn_10k_vs_twin_db": free.at(1e4) - twin.at(1e4),
               "pn_1m_vs_twin_db": free.at(1e6) - twin.at(1e6)}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return figures


# the whole estimate

def stage_jitter(site, slews, units, cml):
    """Per stage: white jitter per edge and the slow timing density on the model's offsets."""
    stages = {}
    for block, (node, nfet, pfet) in DRIVERS.items():
        widths = driver_widths(site.netlist, block, (nfet, pfet))
        rising, falling = slews[node]
        fall_sigma, fall_slow = driver_jitter(units["nfet"], widths[0], falling, site.vdd)
        rise_sigma, rise_slow = driver_jitter(units["pfet"], widths[1], rising, site.vdd)
        sigma = math.sqrt(0.5 * (fall_sigma ** 2 + rise_sigma ** 2))
        slow = noise.density_at(block, units["nfet"].offsets, 0.5 * (fall_slow + rise_slow), MODEL_OFFSETS)
        stages[block] = (sigma, slow)
    for block, (node, _) in CML.items():
        offsets, density = cml[block]
        sigma, slow = cml_jitter(offsets, density, 0.5 * sum(slews[node]))
        stages[block] = (sigma, noise.density_at(block, offsets, slow, MODEL_OFFSETS))
    for block, (sigma, _) in stages.items():
        if not (math.isfinite(sigma) and sigma > 0):
            raise BenchError(f"{block}: edge jitter {sigma!r}")
        log(f"{block}: {sigma * 1e15:.1f} fs rms per edge")
    return stages


def group_timing(stages, group, edge_rate):
    sigma = math.sqrt(sum(stages[block][0] ** 2 for block in GROUPS[group]))
    slow = sum(stages[block][1] for block in GROUPS[group])
    return noise.edge_timing(MODEL_OFFSETS, sigma, edge_rate, slow), sigma


def commit():
    """Short hash of HEAD, marked when a project file that this run loaded, or a circuit, differs from it."""
    loaded = {Path(module.__file__).resolve() for module in list(sys.modules.values())
              if getattr(module, "__file__", None)}
    paths = sorted(str(path.relative_to(ROOT)) for path in loaded if path.is_relative_to(ROOT)) + ["ip", "coil"]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths], cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-modified" if changed else "")


def run_bench(site):
    r1, c1, c2, vforce = measure_filter(site)
    chosen = band_and_code(site, vforce)
    detector, reset = detector_timing(site)

    params = placeholder(chosen.band, chosen.points, vforce, site.vdd)
    v_lock = model.lock_voltage(params, chosen.band)
    pump = measure_pump(site, chosen.code, v_lock)
    frequency = model.frequency(params, chosen.band, v_lock)
    chain_delay, slews = chain_edges(site, frequency)
    units = unit_devices(site)
    cml = cml_noise(site)

    offset_time = reset * abs(pump.both) / pump.icp
    params = replace(params, icp={chosen.code: pump.icp}, charge_zero={chosen.code: pump.both * reset},
                     r1=r1, c1=c1, c2=c2, delay=chain_delay + detector,
                     origin=f"noise bench, corner {site.name}, schematic").validate()
    on_share = (reset + offset_time) / params.ref_period
    kvco = model.kvco(params, chosen.band, v_lock)
    log(f"lock at {v_lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, Icp {pump.icp * 1e6:.1f} uA, "
        f"static offset {offset_time * 1e12:.2f} ps, pump on {on_share:.2%} of the period")

    free, twin = oscillator_results(site, chosen.band, v_lock)
    for label, result in (("oscillator", free), ("twin", twin)):
        log(f"{label} by source at 10 kHz and 1 MHz: " + ", ".join(
            f"{name} {result.source_at(name, 1e4):.1f} and {result.source_at(name, 1e6):.1f} dBc/Hz"
            for name in result.sources))

    stages = stage_jitter(site, slews, units, cml)
    f0 = params.ratio / params.ref_period
    divider_timing, divider_sigma = group_timing(stages, "divider", 1 / params.ref_period)
    reference_timing, reference_sigma = group_timing(stages, "reference", 1 / params.ref_period)
    output_timing, output_sigma = group_timing(stages, "output", f0 / 2)
    sources = {
        "oscillator": noise.log_interpolate("oscillator", free.offsets, free.total_dbc, MODEL_OFFSETS),
        "pump": noise.windowed_density(pump.offsets, pump.density, reset + offset_time, params.ref_period,
                                       MODEL_OFFSETS),
        "divider": divider_timing,
        "reference": reference_timing,
        "output": output_timing,
    }
    components = noise.closed_loop_noise(params, chosen.band, chosen.code, MODEL_OFFSETS, sources, site.temp)
    total, each = noise.jitter_budget(MODEL_OFFSETS, components, f0 / 2)

    figures = {"jitter_ps": total * 1e12}
    figures.update(oscillator_figures(free, twin))
    for name in noise.SOURCES:
        figures[f"jitter_{name}_ps"] = each[name] * 1e12
        figures[f"share_{name}_pct"] = 100 * each[name] ** 2 / total ** 2
    figures.update({"band": chosen.band, "icp_code": chosen.code, "icp_ua": pump.icp * 1e6,
                    "kvco_mhz_per_v": kvco / 1e6, "bandwidth_mhz": model.bandwidth(params, chosen.band, chosen.code) / 1e6,
                    "pump_on_pct": 100 * on_share, "oscillator_cpu_s": free.cpu_seconds + twin.cpu_seconds})
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")

    write_result(site, params, chosen, v_lock, free, twin, components, figures,
                 {"divider": divider_sigma, "reference": reference_sigma, "output": output_sigma})
    return figures


def write_result(site, params, chosen, v_lock, free, twin, components, figures, sigmas):
    """A small record for the phase noise plot."""
    shift = 20 * math.log10(2)
    record = {
        "corner": site.name,
        "commit": commit(),
        "origin": "schematic; estimates from simulated sensitivities and .noise",
        "band": chosen.band, "icp_code": chosen.code, "vctrl": v_lock,
        "offsets": MODEL_OFFSETS.tolist(),
        "components": {name: value.tolist() for name, value in components.items()},
        "total": noise.total_dbc(components).tolist(),
        "free_offsets": clip(free.offsets, twin.offsets).tolist(),
        "free": (noise.log_interpolate("oscillator", free.offsets, free.total_dbc, clip(free.offsets, twin.offsets))
                 - shift).tolist(),
        "twin": (noise.log_interpolate("twin", twin.offsets, twin.total_dbc, clip(free.offsets, twin.offsets))
                 - shift).tolist(),
        "edge_jitter_s": sigmas,
        "oscillator_sources": {name: source_table(result) for name, result in (("free", free), ("twin", twin))},
        "figures": figures,
    }
    (site.dir / "noise_result.json").write_text(json.dumps(record, indent=1) + "\n")


def source_table(result):
    """Each source's share of the free-running L(f) at 10 kHz and 1 MHz, in dBc/Hz at f0."""
    table = {name: [result.source_at(name, 1e4), result.source_at(name, 1e6)] for name in result.sources}
    table["total"] = [result.at(1e4), result.at(1e6)]
    table["f0_hz"] = result.f0
    table["amplitude_v"] = result.amplitude
    return table


def clip(*spectra):
    low = max(np.min(offsets) for offsets in spectra)
    high = min(np.max(offsets) for offsets in spectra)
    return PLOT_OFFSETS[(PLOT_OFFSETS >= low) & (PLOT_OFFSETS <= high)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits, outside signoff")
    parser.add_argument("--tag", help="suffix of the run folder")
    args = parser.parse_args()
    try:
        site = Site("noise", args.corner, args.tag)
        figures = run_bench(site)
    except (BenchError, ModelError, NoiseError, measure.MeasureError) as error:
        log(f"noise bench failed: {error}")
        return 1
    log(NOTE)
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
