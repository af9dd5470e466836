#!/usr/bin/env python3
"""Divider chain from the oscillator buffer to clk_fb, driven and behind the oscillator."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.site import TRANSIENT, BenchError, Site, report  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

RATIO = 32
OUTPUT_PERIODS = 8
# behind the oscillator a miscount of one tank cycle in 128 already moves the ratio by 0.25, and the
# oscillator runs cost a third more a step than the driven ones, so four periods are judged there
VCO_PERIODS = 4
STEPS_PER_CYCLE = 50
TRIM_CODE = 16
DELAY_HZ = 4.0e9
DRIVEN_HZ = {"3g90": 3.90e9, "4g10": 4.10e9}
VCO_SETTINGS = {"vco_lowest": (31, 0.45), "vco_highest": (0, 1.25)}

# The first rising clk_fb edge follows about 20 input cycles and the chain delay, and must not come
# before the chain has settled from its initial state. The delay run comes first and allows for the
# slowest corner. The other runs take its delay and its count of input cycles before the first edge,
# with a few cycles and a little time to spare.
FIRST_EDGE_CYCLES = 20
FIRST_EDGE_EARLIEST = 3e-9
CHAIN_DELAY_MAX = 4e-9
SPARE_CYCLES = 4
STOP_MARGIN = 0.3e-9

# a short run of the oscillator alone sets the step and length of the chain run behind it
TANK_RUN = 8e-9
TANK_STEP_HZ = 5.2e9
TANK_MARGIN = 1.003

# tank-like drive, 0.45 V a side about mid-supply through 50 ohm a side
SOURCE_AMPLITUDE = 0.45
SOURCE_OHMS = 50

# a tank below this differential amplitude has not started
TANK_MIN_AMPLITUDE = 0.2

# signal and edge sense of each stage that causes a rising clk_fb edge, output first
CHAIN = [
    ("clk_fb", True),
    ("static_q1", True),
    ("div500", True),
    ("tspc_q1b", False),
    ("tspc_clk1", True),
    ("cmos_i", True),
    ("i_diff", True),
    ("buf_diff", True),
    ("tank_diff", True),
]

VECTORS = {
    "tank_diff": "v(tp)-v(tn)",
    "buf_diff": "v(vco_p)-v(vco_n)",
    "i_diff": "v(i_p)-v(i_n)",
    "cmos_i": "v(cmos_i)",
    "tspc_clk1": "v(xdiv4_tspc.clk1)",
    "tspc_q1b": "v(xdiv4_tspc.q1b)",
    "div500": "v(div500)",
    "static_q1": "v(xdiv4_static.q1)",
    "clk_fb": "v(clk_fb)",
}

CHAIN_NETLIST = """
* quadrature path, one code on every corrector path
xqdiv vco_p vco_n i_p i_n q_p q_n ib_div vdd vss qdiv
xc2c_i i_p i_n cmos_i cmos_ib ib_c2c0 vdd vss c2c
xc2c_q q_p q_n cmos_q cmos_qb ib_c2c1 vdd vss c2c
xdcc_i cmos_i cmos_ib trim4 trim3 trim2 trim1 trim0 trim4 trim3 trim2 trim1 trim0 clk_i clk_ib vdd vss dcc
xdcc_q cmos_q cmos_qb trim4 trim3 trim2 trim1 trim0 trim4 trim3 trim2 trim1 trim0 clk_q clk_qb vdd vss dcc

* feedback divider, with the dummy on q
xdiv4_tspc cmos_i div500 vdd vss div4_tspc
xdiv4_dummy cmos_q div500_dummy vdd vss div4_tspc
xdiv4_static div500 clk_fb vdd vss div4_static

* bias, the pump's share into a diode
xbias vdd ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias
xcp_load ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}

* serializer clock inputs and the detector input
xload_i li clk_i vdd vss load_inv
xload_ib lib clk_ib vdd vss load_inv
xload_q lq clk_q vdd vss load_inv
xload_qb lqb clk_qb vdd vss load_inv
xload_fb_n lfb clk_fb vss vss sky130_fd_pr__nfet_01v8 w=2 nf=1 l=0.15
+ ad={ad_of(2,1)} as={as_of(2,1)} pd={pd_of(2,1)} ps={ps_of(2,1)}
xload_fb_p lfb clk_fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}

* wire loads, as in the analog level
cw_fb clk_fb vss 40f
cw_vco_p vco_p vss 15f
cw_vco_n vco_n vss 15f
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f
cw_cmos_i cmos_i vss 12f
cw_cmos_ib cmos_ib vss 8f
cw_cmos_q cmos_q vss 12f
cw_cmos_qb cmos_qb vss 8f
cw_div500 div500 vss 10f
cw_ib_div ib_div vss 20f
cw_ib_buf ib_buf vss 20f
cw_ib_c2c1 ib_c2c1 vss 20f
cw_ib_c2c0 ib_c2c0 vss 20f
cw_clk_i clk_i vss 25f
cw_clk_ib clk_ib vss 25f
cw_clk_q clk_q vss 25f
cw_clk_qb clk_qb vss 25f

.subckt load_inv out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 nf=1 l=0.15
+ ad={ad_of(4,1)} as={as_of(4,1)} pd={pd_of(4,1)} ps={ps_of(4,1)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.15
+ ad={ad_of(8,2)} as={as_of(8,2)} pd={pd_of(8,2)} ps={ps_of(8,2)}
.ends load_inv
"""

AREAS = """.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
"""


def initial_conditions(vdd):
    """Every latch of the chain in a state that agrees with its neighbours."""
    high, low = vdd, 0.0
    nodes = {"i_p": high, "i_n": high - 0.5, "q_p": high, "q_n": high - 0.5}
    for c2c in ("xc2c_i", "xc2c_q"):
        nodes.update({f"{c2c}.bp": high, f"{c2c}.bn": low})
    for dcc in ("xdcc_i", "xdcc_q"):
        nodes.update({f"{dcc}.az": low, f"{dcc}.bz": high})
    for tspc in ("xdiv4_tspc", "xdiv4_dummy"):
        for stage, out in (("xstage1", "q1b"), ("xstage2", "q2b")):
            nodes.update({f"{tspc}.{stage}.a": low, f"{tspc}.{stage}.b": high, f"{tspc}.{out}": low})
    # clk_fb starts high, so its first rising edge comes after two div500 cycles, once the chain has settled
    nodes.update({"xdiv4_static.xtoggle1.m1": high, "xdiv4_static.xtoggle1.s1": high,
                  "xdiv4_static.xtoggle2.m1": low, "xdiv4_static.xtoggle2.s1": low})
    return " ".join(f"v({node})={value:.4g}" for node, value in nodes.items())


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1):.4g}" for bit in range(5))


def transient(frequency, stop, vectors, data):
    """Control lines of one transient at 50 steps a cycle of frequency, written to data."""
    step = 1 / (STEPS_PER_CYCLE * frequency)
    return [
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        *(f"let {name} = {expression}" for name, expression in vectors.items()),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(vectors)}",
    ]


def control_lines(runs, vectors):
    """Each run's alter lines and transient, in order."""
    lines = []
    for alters, frequency, stop, data in runs:
        lines += [*alters, *transient(frequency, stop, vectors, data)]
    return lines


def deck(site, title, front, runs, extra=""):
    """Transients of the chain in one ngspice session, with the front end (source or oscillator) given.

    runs lists (alter lines, frequency, stop, data) for each transient. The netlist
    is expanded once, and each transient starts again from its own operating point.
    """
    saves = " ".join(dict.fromkeys(
        part for expression in VECTORS.values() for part in expression.replace("-", " ").split()))
    return "\n".join([
        title,
        *site.includes(*extra.split()),
        AREAS,
        TRANSIENT,
        f"vdd vdd 0 {site.vdd}",
        "vss vss 0 0",
        "vmeas_div vdd vdd_div 0",
        trim_sources(TRIM_CODE, site.vdd),
        front,
        CHAIN_NETLIST.replace("q_n ib_div vdd vss qdiv", "q_n ib_div vdd_div vss qdiv"),
        bias_nodeset(site.vdd),
        f".ic {initial_conditions(site.vdd)}",
        f".save {saves} i(vmeas_div)",
        ".control",
        *control_lines(runs, {**VECTORS, "idiv": "i(vmeas_div)"}),
        ".endc",
        ".end",
        "",
    ])


def bias_nodeset(vdd):
    """Starting guesses for the bias block's mirrors, which the operating point otherwise misses."""
    return ".nodeset v(xbias.vbp)={:.4g} v(xbias.vbpc)={:.4g} v(xbias.vg)=1.1".format(vdd - 0.8, vdd - 1.2)


def source_front(frequency, vdd):
    mid = vdd / 2
    return "\n".join([
        f"vsp sp 0 sin({mid:.4g} {SOURCE_AMPLITUDE} {frequency:.6g} 0 0 0)",
        f"vsn sn 0 sin({mid:.4g} {SOURCE_AMPLITUDE} {frequency:.6g} 0 0 180)",
        f"rsp sp tp {SOURCE_OHMS}",
        f"rsn sn tn {SOURCE_OHMS}",
        "xbuf tp tn vco_p vco_n ib_buf vdd vss vco_buf",
    ])


def source_alters(frequency, vdd):
    """The source of source_front moved to another frequency, with the same numbers as its netlist lines."""
    mid = vdd / 2
    return [f"alter @vsp[sin] = [ {mid:.4g} {SOURCE_AMPLITUDE} {frequency:.6g} 0 0 0 ]",
            f"alter @vsn[sin] = [ {mid:.4g} {SOURCE_AMPLITUDE} {frequency:.6g} 0 0 180 ]"]


def band_levels(band, vdd):
    return {f"vband{bit}": f"{vdd * ((band >> bit) & 1):.4g}" for bit in range(5)}


def vco_front(band, vctrl, vdd):
    bits = "\n".join(f"{source} {source.removeprefix('v')} 0 {level}"
                     for source, level in band_levels(band, vdd).items())
    return "\n".join([
        bits,
        f"vvctrl vctrl 0 {vctrl}",
        "xvco tp tn vctrl band4 band3 band2 band1 band0 vco_p vco_n ib_buf vdd vss vco",
        "xcoil tp tn vss coil",
        # a differential start on the tank, so the oscillator needs no noise to start
        f".ic v(tp)={vdd / 2 + 0.2:.4g} v(tn)={vdd / 2 - 0.2:.4g}",
    ])


def vco_alters(band, vctrl, vdd):
    """The band and control sources of vco_front set to another setting."""
    return [*(f"alter {source} {level}" for source, level in band_levels(band, vdd).items()),
            f"alter vvctrl {vctrl}"]


# measurement arithmetic

def edges(time, value, level, rising):
    found = measure.crossings(time, value, level, rising=rising)
    if len(found) == 0:
        raise MeasureError("no edge found")
    return found


def output_window(feedback, periods=OUTPUT_PERIODS, earliest=FIRST_EDGE_EARLIEST):
    """The first periods + 1 feedback edges, the first no earlier than the chain takes to settle."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.ndim != 1 or not np.all(np.isfinite(feedback)):
        raise MeasureError("feedback edges are not a list of times")
    if np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges do not advance")
    if len(feedback) < periods + 1:
        raise MeasureError(f"{len(feedback)} feedback edges, {periods + 1} needed for {periods} periods")
    if feedback[0] < earliest:
        raise MeasureError(f"the first feedback edge at {feedback[0]:.3e} s comes out of the initial state")
    return feedback[:periods + 1]


def chain_ratio(inputs, feedback, periods=OUTPUT_PERIODS, earliest=FIRST_EDGE_EARLIEST):
    """Input cycles per feedback cycle, counted over the same output periods.

    The input edges are counted between the first and last feedback edge of the
    window, with the fractions at each end interpolated, so a drifting input
    frequency is counted as it was. A feedback period far from the others means a
    lost or extra edge, and a gap in the input edges a missing one: both fail.
    """
    window = output_window(feedback, periods, earliest)
    spacing = np.diff(window)
    if np.max(spacing) > 1.25 * np.min(spacing):
        raise MeasureError("feedback periods differ by more than 25 %: an edge is missing or extra")
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("input edges are too few or do not advance")
    if window[0] < inputs[0] or window[-1] > inputs[-1]:
        raise MeasureError("the input edges do not cover the feedback window")
    inside = inputs[(inputs >= window[0]) & (inputs <= window[-1])]
    if len(inside) >= 3 and np.max(np.diff(inside)) > 1.5 * np.median(np.diff(inside)):
        raise MeasureError("an input edge is missing inside the feedback window")
    count = np.interp([window[0], window[-1]], inputs, np.arange(len(inputs)))
    return (count[1] - count[0]) / periods


def previous_edge(edges_before, time):
    """The last edge strictly before time."""
    edges_before = np.asarray(edges_before, dtype=float)
    earlier = edges_before[edges_before < time]
    if len(earlier) == 0:
        raise MeasureError(f"no edge before {time:.4e} s")
    return float(earlier[-1])


def walk_back(chain_edges, start):
    """Time from the edge that caused start back through each stage to the chain's input.

    chain_edges lists each stage's edges from the output back to the input. Every
    stage's delay must be shorter than its input's edge spacing, so the last edge
    before is the one that caused it.
    """
    if len(chain_edges) < 2:
        raise MeasureError("a chain needs at least an output and an input")
    time = start
    for stage in chain_edges[1:]:
        time = previous_edge(stage, time)
    return start - time


def chain_delay_from(waves, earliest=FIRST_EDGE_EARLIEST):
    """Chain delay to the first clk_fb edge."""
    time = waves["time"]
    found = []
    for name, rising in CHAIN:
        if name not in waves:
            raise MeasureError(f"no waveform {name}")
        level = 0.0 if name.endswith("_diff") else 0.5 * (np.max(waves[name]) + np.min(waves[name]))
        found.append(edges(time, waves[name], level, rising))
    return walk_back(found, output_window(found[0], 0, earliest)[0])


def feedback_edges(waves, vdd):
    return edges(waves["time"], waves["clk_fb"], vdd / 2, True)


def tank_amplitude(waves, start):
    inside = waves["time"] >= start
    swing = waves["tank_diff"][inside]
    return 0.5 * (np.max(swing) - np.min(swing))


# runs

def run(site, name, text, data):
    """One ngspice run; an operating point from ngspice's transient fallback fails it."""
    waves = site.run(name, text, data=data)
    log_text = (site.dir / f"{name}.log").read_text(errors="replace").lower()
    if "transient op started" in log_text:
        raise BenchError(f"{name}: the operating point came from ngspice's transient fallback")
    return waves


def run_session(site, name, text, data):
    """One ngspice run of several transients; returns the waves of each data file, in order."""
    for file in data:
        (site.dir / file).unlink(missing_ok=True)
    waves = [run(site, name, text, data[0])]
    for file in data[1:]:
        path = site.dir / file
        if not path.is_file():
            raise BenchError(f"{name}: ngspice wrote no {file}")
        waves.append(measure.read_wrdata(path))
    return waves


def stop_time(frequency, delay, periods=OUTPUT_PERIODS, cycles=FIRST_EDGE_CYCLES):
    """Room for the first clk_fb edge, cycles input cycles and a delay from the start, and periods more."""
    return (cycles + periods * RATIO) / frequency + delay


def cycles_before(first_edge, delay, frequency):
    """Whole input cycles from the start to the input edge that caused the first clk_fb edge."""
    cycles = (first_edge - delay) * frequency
    if cycles < 0:
        raise MeasureError("the first clk_fb edge comes before its own delay")
    return round(cycles)


def settings_title(settings):
    return ", ".join(f"band {band} vctrl {vctrl} V" for band, vctrl in settings.values())


def first_plain(runs):
    """runs with the alter lines of the first left out, since the netlist already holds its setting."""
    return [([], *runs[0][1:]), *runs[1:]]


def run_driven(site, frequencies, delay, cycles):
    """Both driven runs in one session; returns their waves by tag."""
    runs = first_plain([(source_alters(frequency, site.vdd), frequency,
                         stop_time(frequency, delay + STOP_MARGIN, cycles=cycles + SPARE_CYCLES), f"driven_{tag}.txt")
                        for tag, frequency in frequencies.items()])
    title = "divider chain driven at " + ", ".join(f"{f / 1e9:.2f}" for f in frequencies.values()) + " GHz"
    text = deck(site, title, source_front(runs[0][1], site.vdd), runs)
    return dict(zip(frequencies, run_session(site, "driven", text, [run[-1] for run in runs])))


def tank_deck(site, settings):
    """The oscillator alone at each (band, vctrl) of settings, one transient each."""
    runs = first_plain([(vco_alters(band, vctrl, site.vdd), TANK_STEP_HZ, TANK_RUN, f"{name}_tank.txt")
                        for name, (band, vctrl) in settings.items()])
    band, vctrl = next(iter(settings.values()))
    return "\n".join([
        f"oscillator alone at {settings_title(settings)}",
        *site.includes("ip/vco.sp", "coil/coil.sp"),
        AREAS,
        TRANSIENT,
        f"vdd vdd 0 {site.vdd}",
        "vss vss 0 0",
        vco_front(band, vctrl, site.vdd),
        "xqdiv vco_p vco_n i_p i_n q_p q_n ib_div vdd vss qdiv",
        "xbias vdd ib_cp ib_buf ib_div ib_c2c1 ib_c2c0 vforce_lo vforce_mid vforce_hi vdd vss bias",
        "cw_vco_p vco_p vss 15f",
        "cw_vco_n vco_n vss 15f",
        bias_nodeset(site.vdd),
        f".ic v(i_p)={site.vdd} v(i_n)={site.vdd - 0.5} v(q_p)={site.vdd} v(q_n)={site.vdd - 0.5}",
        ".save v(tp) v(tn)",
        ".control",
        *control_lines(runs, {"tank_diff": "v(tp)-v(tn)"}),
        ".endc",
        ".end",
        "",
    ])


def tank_frequencies(site, settings):
    """Frequency and amplitude of the oscillator alone over the second half of a short run, by setting.

    Fails on an oscillator that has not started.
    """
    waves = run_session(site, "vco_tank", tank_deck(site, settings), [f"{name}_tank.txt" for name in settings])
    found = {}
    for name, tank in zip(settings, waves):
        half = tank["time"][-1] / 2
        amplitude = tank_amplitude(tank, half)
        if amplitude < TANK_MIN_AMPLITUDE:
            raise BenchError(f"{name}: the oscillator did not start ({amplitude:.3f} V differential)")
        crossings = edges(tank["time"], tank["tank_diff"], 0.0, True)
        found[name] = measure.mean_frequency(crossings[crossings >= half]), amplitude
    return found


def run_vco(site, settings, frequencies, delay, cycles):
    """The chain behind the oscillator at every setting in one session, each stepped for its own tank frequency."""
    runs = first_plain([(vco_alters(band, vctrl, site.vdd), frequencies[name],
                         stop_time(frequencies[name] / TANK_MARGIN, delay + STOP_MARGIN, periods=VCO_PERIODS,
                                   cycles=cycles + SPARE_CYCLES), f"{name}.txt")
                        for name, (band, vctrl) in settings.items()])
    band, vctrl = next(iter(settings.values()))
    text = deck(site, f"divider chain behind the oscillator at {settings_title(settings)}",
                vco_front(band, vctrl, site.vdd), runs, extra="ip/vco.sp coil/coil.sp")
    return dict(zip(settings, run_session(site, "vco_chain", text, [run[-1] for run in runs])))


def run_delay(site):
    text = deck(site, "divider chain delay at 4.0 GHz", source_front(DELAY_HZ, site.vdd),
                [([], DELAY_HZ, stop_time(DELAY_HZ, CHAIN_DELAY_MAX, periods=0), "divider_delay.txt")])
    return run(site, "divider_delay", text, "divider_delay.txt")


def chain_delay(site):
    """Delay in seconds from a buffer input crossing to the clk_fb edge it causes, at 4.0 GHz."""
    return chain_delay_from(run_delay(site))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, for runs outside signoff")
    args = parser.parse_args()
    def work():
        site = Site("divider", args.corner)
        figures = {}

        waves = run_delay(site)
        delay = chain_delay_from(waves)
        cycles = cycles_before(output_window(feedback_edges(waves, site.vdd), 0)[0], delay, DELAY_HZ)
        start = waves["time"][-1] / 2
        power = measure.average_power(waves["time"], -waves["idiv"], site.vdd, start, waves["time"][-1])

        for tag, waves in run_driven(site, DRIVEN_HZ, delay, cycles).items():
            inputs = edges(waves["time"], waves["tank_diff"], 0.0, True)
            figures[f"ratio_{tag}"] = chain_ratio(inputs, feedback_edges(waves, site.vdd))

        tanks = tank_frequencies(site, VCO_SETTINGS)
        chains = run_vco(site, VCO_SETTINGS, {name: frequency for name, (frequency, _) in tanks.items()},
                         delay, cycles)
        for name, waves in chains.items():
            frequency, amplitude = tanks[name]
            tank = edges(waves["time"], waves["tank_diff"], 0.0, True)
            figures[f"ratio_{name}"] = chain_ratio(tank, feedback_edges(waves, site.vdd), periods=VCO_PERIODS)
            setting = name.removeprefix("vco_")
            figures[f"tank_ghz_{setting}"] = frequency / 1e9
            figures[f"tank_amp_v_{setting}"] = amplitude

        figures["delay_ps"] = delay * 1e12
        figures["qdiv_power_mw"] = power * 1e3
        figures["cpu_s"] = site.cpu_total()
        return figures

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
