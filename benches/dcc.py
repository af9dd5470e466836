#!/usr/bin/env python3
"""Output path behind the oscillator buffer: the controller's duty trim search in short runs, one sensor
and one code for each of the four CMOS outputs, then the Q delay trim's search on the quadrature sensor,
and the duty cycles and quadrature at the chosen codes."""
import argparse
import math
import re
import struct
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider  # noqa: E402
from benches.loop_setup import ic_lines  # noqa: E402
from benches.site import TRANSIENT, BenchError, Site, log, report  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SOURCE_HZ = 4.0e9
OUTPUT_PERIOD = 2 / SOURCE_HZ
STEPS_PER_CYCLE = 50
STEP = 1 / (STEPS_PER_CYCLE * SOURCE_HZ)
# each searched output, clk_<name> with its sensor and code; the corrector of a channel trims a pair
CHANNELS = ("i", "ib", "q", "qb")
PAIRS = (("i", "ib"), ("q", "qb"))
OUTPUTS = ("clk_i", "clk_ib", "clk_q", "clk_qb")
START_CODE = 16
BITS = 5
# the Q channel's delay trim, searched after the duty trims; a late Q clears the bit
QUAD = "qd"

# Every run after the first starts from the last state of the one before, taken at a whole number of
# source periods so the source phase carries over. Only the first run starts from the chain's initial
# conditions, and its AC-coupled nodes need about 6 ns at tt to bring the duty cycle within 0.01 %.
START_RUN = 10e-9
TRIAL_RUN = 3.5e-9
# a quadrature trial changes only the DC-coupled delay and corrector stages, which settle within a cycle;
# it runs as long as a duty trial, which leaves the four whole cycles after SETTLE in the stored window
QUAD_RUN = 3.5e-9
FINAL_RUN = 6e-9
SETTLE = 1e-9
MEAN_CYCLES = 4
# duty cycles of the window's first and last cycles must agree this closely (percent)
SETTLED_PCT = 0.05

# The decision run takes one decision of each sensor, at the first rising edge of the control clock,
# from a precharged latch. Later decisions would start from the kickback of the one before, which
# settles over most of the 8 ns phases of clk_ctl, and three at the real clock cost 32 ns of chain.
# hi is read 2 ns after the edge. At tt a 46 uV input had switched hi within 0.91 ns, and the latch
# regenerates with about 45 ps a factor of e, so 2 ns leaves over 20 time constants.
SENSE_FIRST = 0.25e-9
SENSE_HIGH = 2.25e-9
SENSE_READ = 2e-9
# The sensors decide alone, each driven by its output as the settling run left it: the last five
# output periods of that run, replayed from time zero at the phase where the run ended. The chain is
# periodic by then, and the sensors' 100 kohm inputs do not load it.
SENSE_WINDOW = SENSE_FIRST + SENSE_HIGH
# Only the end of a chain run is stored, the replay with an output period to spare and the last run's
# measured cycles with two. The points stored and the state at the end are those of a run stored whole.
SETTLE_KEPT = SENSE_WINDOW + OUTPUT_PERIOD
FINAL_KEPT = (2 * MEAN_CYCLES + 2.5) * OUTPUT_PERIOD
# the averager and reference nodes of each sensor carry over; the rest is solved with them
SENSOR_STATE = ("a1", "avg", "xra1.x0.rb", "xra2.x0.rb", "r1", "ref", "t1", "t2", "xrr2.x0.rb",
                "xrt1.x0.rb", "xrt2.x0.rb", "xrb1.x0.rb", "xrb2.x0.rb")

# The kit draws the mismatch of every device from one sequence as the netlist is expanded, so the sensors
# alone would draw other values than in the chain. Their deck puts a MIM capacitor, one draw each, on
# ground ahead of them for every draw of the chain. Every deck ends its devices with a probe capacitor,
# whose value must be the first run's.
DRAW_DEVICE = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
DRAW = "xdraw"
PROBE = "xprobe"
DRAW_SEARCH = (1000, 4000, 16000)

# nominal time constant of each averager section (100 kohm, 300 fF), for the ripple at its first node
AVERAGER_TAU = 30e-9

# dsense's offset: the DC input about mid-supply, bisected until the majority of three decisions flips
OFFSET_SAMPLES = 3
OFFSET_SPAN = 0.02
OFFSET_RESOLUTION = 20e-6
CTL_PERIOD = 16e-9

CONTROL_CLOCK = """
xctl_n clk_ctl clk_ctl_b vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xctl_p clk_ctl clk_ctl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
cw_clk_ctl clk_ctl vss 30f
"""


QUAD_SENSOR = """
* the quadrature sensor on all four outputs
xqsense clk_i clk_q clk_ib clk_qb clk_ctl quad_hi vdd vss qsense
cw_quad_hi quad_hi vss 5f
"""


def sensors(subckt="dsense"):
    return "\n* a duty sensor on every output, with the control clock from a kit inverter\n" + "".join(
        f"xdsense_{name} clk_{name} clk_ctl hi_{name} vdd vss {subckt}\ncw_hi_{name} hi_{name} vss 5f\n"
        for name in CHANNELS) + CONTROL_CLOCK + QUAD_SENSOR


SENSORS = sensors()

# The settling runs hold clk_ctl low, so the sensors' latches sit precharged and never decide there. Those
# runs keep of each sensor what its output and averages see: the averager, the reference, the preamplifier,
# and the latch's input pair with its tail and internal precharge, which load the preamplifier. A draw
# capacitor takes the place of every other latch device, so that the devices after it draw the same
# mismatch, and hi is held by a resistor. Without the input pair the preamplifier outputs ended a settling
# run 0.4 mV away, and the reference 3 uV.
LATCH_DEVICES = ("Xln1", "Xln2", "Xlp1", "Xlp2", "Xlr1", "Xlr2", "Xi1n", "Xi1p", "Xi2n", "Xi2p",
                 "Xs1n1", "Xs1n2", "Xs1p1", "Xs1p2", "Xs2n1", "Xs2n2", "Xs2p1", "Xs2p2", "Xbn", "Xbp")
LATCH_WIRES = ("Cwo1", "Cwo2")
FRONT = "dsense_front"

# nodes held by sources, and the trim inverters, which follow a changed code
DRIVEN = ("vdd", "vss", "sp", "sn", "clk_ctl_b")
CODE_NODES = (".trim_inv", ".trimb_inv", ".trim_buf", ".trimb_buf", "xqdelay_q.code_inv", "xqdelay_q.code_buf")

# the quadrature sensor's two interval latches, each with its averager's nodes from the first on; each
# latch output is high outside its interval, so quad_hi is high when the average of b is above that of a
QUAD_LATCHES = {"a": "off_a", "b": "off_b"}
QUAD_AVERAGERS = {"a": ("a1_a", "avg_a", "xra1_a.x0.rb", "xra2_a.x0.rb"),
                  "b": ("a1_b", "avg_b", "xra1_b.x0.rb", "xra2_b.x0.rb")}
QUAD_STATE = tuple(node for nodes in QUAD_AVERAGERS.values() for node in nodes)
# its edge latches, dummies included, follow the replayed outputs from their state at the end of the
# settling run, which has the replay's phase; the comparator is solved, as the duty sensors' are
QUAD_HELD = tuple(f"{node}_{latch}" for latch in "abcd" for node in ("rb", "en", "m", "off", "on"))

DATA_VECTORS = [f"v({name})" for name in OUTPUTS] + [f"v(hi_{name})" for name in CHANNELS] \
    + [f"v(xdsense_{name}.{node})" for name in CHANNELS for node in ("avg", "ref")] \
    + [f"v(xqsense.{node})" for node in QUAD_LATCHES.values()] \
    + [f"v(xqsense.{nodes[1]})" for nodes in QUAD_AVERAGERS.values()]
SENSOR_VECTORS = [f"v(hi_{name})" for name in CHANNELS] \
    + [f"v(xdsense_{name}.{node})" for name in CHANNELS for node in ("avg", "ref", "pm", "pp")] \
    + ["v(quad_hi)"] + [f"v(xqsense.{nodes[1]})" for nodes in QUAD_AVERAGERS.values()]


DELAY_TRIMS = """
* delay trims between the converters and the correctors, the i channel's held at its neutral code
xqdelay_i cmos_i cmos_ib vdd vss vss vss vss dly_i dly_ib vdd vss qdelay
xqdelay_q cmos_q cmos_qb qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 dly_q dly_qb vdd vss qdelay
cw_dly_i dly_i vss 5f
cw_dly_ib dly_ib vss 5f
cw_dly_q dly_q vss 5f
cw_dly_qb dly_qb vss 5f
"""


def chain_netlist(sensor_text=SENSORS):
    """The divider chain's quadrature path and loads, with the delay trims and a trim code for each output."""
    text = divider.CHAIN_NETLIST
    for out, outb in PAIRS:
        old = f"cmos_{out} cmos_{out}b trim4 trim3 trim2 trim1 trim0 trim4 trim3 trim2 trim1 trim0 clk_{out}"
        new = f"dly_{out} dly_{out}b " + " ".join(f"trim_{name}{bit}" for name in (out, outb)
                                                 for bit in range(4, -1, -1)) + f" clk_{out}"
        if text.count(old) != 1:
            raise BenchError(f"the chain netlist has no single corrector on channel {out}")
        text = text.replace(old, new)
    return text + DELAY_TRIMS + sensor_text


def bias_last(netlist):
    """The chain without its bias block, and the bias block's card, which goes after the probe.

    The kit's bipolar transistors in the bias block do not take their mismatch from the sequence as the
    MOSFETs and capacitors do: every draw after one of them differs from the sequence of a deck without
    it (a deck of one pnp followed by MIM capacitors, seed 1 at ff). Drawn after the probe, they leave
    the chain's and the sensors' draws as the sensors-alone deck counts them.
    """
    chain, bias = [], []
    for card in cards(netlist):
        (bias if card.split()[:1] == ["xbias"] else chain).append(card)
    if len(bias) != 1:
        raise BenchError(f"the chain netlist has {len(bias)} bias blocks, not one")
    return "\n".join(chain), bias[0]


def cards(text):
    """Lines of a netlist with their continuation lines joined to them."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        else:
            joined.append(line)
    return joined


def sensor_front(netlist):
    """The dsense subcircuit of a netlist without its latch side, and the names of the nodes it keeps."""
    lines = cards(netlist)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt dsense ")]
    if len(heads) != 1:
        raise BenchError(f"the netlist has {len(heads)} dsense subcircuits, not one")
    first = heads[0]
    last = next((index for index in range(first, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if last is None:
        raise BenchError("the dsense subcircuit has no end")
    header = lines[first].split()
    body, found, kept = [], [], set(header[2:])
    for card in lines[first + 1:last]:
        fields = card.split()
        name = fields[0] if fields else ""
        if name in LATCH_DEVICES:
            if not any(kit in card for kit in ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__pfet_01v8 ")):
                raise BenchError(f"dsense {name} is not a kit transistor with one mismatch draw")
            found.append(name)
            body.append(f"{name}_draw 0 0 {DRAW_DEVICE}")
        elif name in LATCH_WIRES:
            found.append(name)
        else:
            body.append(card)
            if name[:1].lower() == "x":
                kept.add(name.lower())
                kept.update(field.lower() for field in fields[1:]
                            if "=" not in field and "sky130_fd_pr__" not in field and field != "+")
            elif name[:1].lower() in "rc":
                kept.update(field.lower() for field in fields[1:3])
    missing = set(LATCH_DEVICES + LATCH_WIRES) - set(found)
    if missing or len(found) != len(LATCH_DEVICES + LATCH_WIRES):
        raise BenchError(f"dsense does not hold the latch devices as the settling runs expect: {sorted(missing)}")
    text = "\n".join([f".subckt {FRONT} " + " ".join(header[2:]), *body, "rhold hi vss 1g", f".ends {FRONT}", ""])
    return text, kept


def front_node(node, kept):
    """Whether a node of the chain deck is in the settling runs' sensors, or outside the sensors."""
    if not node.startswith("xdsense_"):
        return True
    return node.split(".", 1)[1].split(".")[0] in kept


def trim_sources(codes, vdd, quad_code=START_CODE):
    lines = [f"vtrim_{channel}{bit} trim_{channel}{bit} 0 {vdd * ((codes[channel] >> bit) & 1):.4g}"
             for channel in CHANNELS for bit in range(BITS)]
    lines += [f"vqtrim{bit} qtrim{bit} 0 {vdd * ((quad_code >> bit) & 1):.4g}" for bit in range(BITS)]
    return "\n".join(lines)


def chain_circuit(site, title, codes, state, clock, front=None, quad_code=START_CODE):
    """Deck lines of the output path with its four sensors and the probe, from a state given by node.

    With the text of the sensors' front subcircuit the sensors stop at their preamplifiers.
    """
    sensor_text = SENSORS if front is None else sensors(FRONT) + front
    chain, bias = bias_last(chain_netlist(sensor_text))
    return [
        title,
        *site.includes(),
        divider.AREAS,
        TRANSIENT,
        f"vdd vdd 0 {site.vdd}",
        "vss vss 0 0",
        trim_sources(codes, site.vdd, quad_code),
        divider.source_front(SOURCE_HZ, site.vdd),
        chain,
        draw_capacitors(1, PROBE),
        bias,
        f"vctl clk_ctl_b 0 {clock}",
        divider.bias_nodeset(site.vdd),
        ic_lines(state),
    ]


def chain_deck(site, title, codes, stop, state, clock, data, raw=None, front=None, kept=None, quad_code=START_CODE):
    """One transient of the output path, stored over its last kept seconds or all of it."""
    start = 0 if kept is None else max(stop - kept, 0)
    lines = chain_circuit(site, title, codes, state, clock, front, quad_code) + [
        ".control",
        f"tran {STEP:.4g} {stop:.4g} {start:.4g} {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(DATA_VECTORS)}",
    ]
    if raw:
        lines.append(f"write {raw}")
    lines += ["set numdgt=16", f"print @c.{PROBE}1.c1[capacitance]"]
    return "\n".join(lines + [".endc", ".end", ""])


def replay_sources(waves, stop, window=SENSE_WINDOW):
    """A source on every output that repeats the last window of a run from time zero.

    The sources are B sources with a pwl of time, because a PWL voltage source sets a breakpoint at every
    point and took four times the time points.
    """
    time = np.asarray(waves["time"], dtype=float)
    start = stop - window
    if time[0] > start or time[-1] < stop - STEP:
        raise MeasureError(f"the run covers {time[0]:.4e} to {time[-1]:.4e} s, not the last {window:.4e} s")
    inside = time > start + 1e-16
    lines = []
    for channel in CHANNELS:
        value = np.asarray(waves[f"v(clk_{channel})"], dtype=float)
        points = [(0.0, float(np.interp(start, time, value)))]
        points += zip(time[inside] - start, value[inside])
        pairs = [f"{at:.9e},{level:.8e}" for at, level in points]
        rows = [",".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
        lines.append(f"breplay_{channel} clk_{channel} 0 v=pwl(time\n+ ," + "\n+ ,".join(rows) + ")")
    return "\n".join(lines)


def sensor_deck(site, title, sources, draws, stop, state, guesses, clock, data):
    """The four sensors and their control clock, with the outputs given as sources.

    The sensors follow one draw capacitor for each mismatch draw of the chain, and the probe follows them.
    """
    return "\n".join([
        title,
        *site.includes(),
        divider.AREAS,
        TRANSIENT,
        f"vdd vdd 0 {site.vdd}",
        "vss vss 0 0",
        sources,
        draw_capacitors(draws),
        SENSORS,
        draw_capacitors(1, PROBE),
        f"vctl clk_ctl_b 0 {clock}",
        ic_lines(state),
        ic_lines(guesses, ".nodeset"),
        ".control",
        f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(SENSOR_VECTORS)}",
        "set numdgt=16",
        f"print @c.{PROBE}1.c1[capacitance]",
        ".endc",
        ".end",
        "",
    ])


# mismatch draws

def draw_capacitors(count, prefix=DRAW):
    return "\n".join(f"{prefix}{index} 0 0 {DRAW_DEVICE}" for index in range(1, count + 1))


def printed_draws(text, prefix):
    """Capacitance of each draw capacitor printed in an ngspice log, in the order of their numbers."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"@c\.{prefix}(\d+)\.c1\[capacitance\] = (\S+)$", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(1, len(found) + 1)) or not found:
        raise BenchError(f"the log gives no complete list of the {prefix} capacitors")
    return [found[index] for index in sorted(found)]


def parse_only(lines, prefix, count):
    return "\n".join(lines + [".control", "set numdgt=16"]
                     + [f"print @c.{prefix}{index}.c1[capacitance]" for index in range(1, count + 1)]
                     + ["quit", ".endc", ".end", ""])


def sensor_draws(site, probe):
    """Number of mismatch draws of the chain ahead of the sensors, from the probe's value after them.

    A deck of the sensors alone puts draw capacitors after them; the one that takes the probe's value
    gives the count.
    """
    for count in DRAW_SEARCH:
        lines = ["duty sensors, mismatch draws", *site.includes(), divider.AREAS, f"vdd vdd 0 {site.vdd}",
                 "vss vss 0 0", SENSORS, draw_capacitors(count)]
        values = printed_draws(site.run(f"draws_{count}", parse_only(lines, DRAW, count)), DRAW)
        if all(value == probe for value in values):
            return 0
        matches = [index for index, value in enumerate(values) if value == probe]
        if len(matches) == 1:
            return matches[0]
        if matches:
            raise BenchError(f"the chain's draw after the sensors matches {len(matches)} draws")
    raise BenchError(f"the chain's draw after the sensors is not among the first {DRAW_SEARCH[-1]}")


def initial_state(site):
    """The chain's latches in agreement, and the averages at mid-supply."""
    state = {}
    for item in divider.initial_conditions(site.vdd).split():
        name, value = item.split("=")
        state[name[2:-1]] = float(value)
    for channel in CHANNELS:
        for node in ("a1", "avg"):
            state[f"xdsense_{channel}.{node}"] = site.vdd / 2
    for first, average, *_ in QUAD_AVERAGERS.values():
        state[f"xqsense.{first}"] = state[f"xqsense.{average}"] = 0.75 * site.vdd
    return state


# raw state

def last_point(path, index=-1):
    """Time and node voltages at one point of an ngspice binary raw file, the last unless an index is given."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading:
            fields = line.split()
            if len(fields) >= 3:
                names.append((fields[1], fields[2]))
    if count is None or points is None or len(names) != count or points < 1:
        raise MeasureError(f"{path}: header does not describe the data")
    if not -points <= index < points:
        raise MeasureError(f"{path}: no point {index} among {points}")
    row = count * 8
    start = marker + len(b"Binary:\n") + (index % points) * row
    if len(blob) < start + row:
        raise MeasureError(f"{path}: data shorter than the header says")
    values = struct.unpack(f"<{count}d", blob[start:start + row])
    state = {}
    for (name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name or not name.startswith("v("):
            continue
        node = name[2:-1]
        if node in DRIVEN or node.startswith(("trim_", "qtrim")) or any(part in node for part in CODE_NODES):
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {node} is not finite")
        state[node] = value
    return values[0], state


# measures

def whole_cycles(rising, start, cycles=None):
    """Rising edges bounding whole cycles from start, the last cycles if a count is given."""
    rising = np.asarray(rising, dtype=float)
    rising = rising[rising >= start]
    needed = 2 if cycles is None else cycles + 1
    if len(rising) < needed:
        raise MeasureError(f"{len(rising)} rising edges after {start:.4e} s, {needed} needed")
    return rising if cycles is None else rising[-needed:]


def cycle_duties(rising, falling):
    """Duty cycle in percent of each cycle between successive rising edges; each needs one falling edge."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if len(rising) < 2:
        raise MeasureError("a duty cycle needs two rising edges")
    if np.any(np.diff(rising) <= 0):
        raise MeasureError("rising edges do not advance")
    duties = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {first:.4e} s")
        duties.append(100 * (inside[0] - first) / (second - first))
    return np.array(duties)


def duty_cycle(time, value, level, start, cycles=None):
    """Mean duty cycle in percent over whole cycles from start."""
    rising = whole_cycles(measure.crossings(time, value, level, rising=True), start, cycles)
    falling = measure.crossings(time, value, level, rising=False)
    return float(np.mean(cycle_duties(rising, falling)))


def settled_duty(time, value, level, start, name):
    """Mean duty cycle over the cycles from start; fails when the first and last cycle differ."""
    rising = whole_cycles(measure.crossings(time, value, level, rising=True), start)
    duties = cycle_duties(rising, measure.crossings(time, value, level, rising=False))
    if len(duties) < 2:
        raise MeasureError(f"{name}: {len(duties)} cycles, at least 2 needed")
    if abs(duties[-1] - duties[0]) > SETTLED_PCT:
        raise MeasureError(f"{name}: not settled, duty {duties[0]:.3f} % then {duties[-1]:.3f} %")
    return float(np.mean(duties))


def worse_of(first, second):
    """The duty cycle further from 50 %."""
    return first if abs(first - 50) >= abs(second - 50) else second


def mean_over_cycles(time, value, rising):
    """Mean of value between the first and last of the given edges."""
    return measure.mean_between(time, value, rising[0], rising[-1])


def first_node_ripple(time, value, mean, rising, tau=AVERAGER_TAU):
    """Departure of the averager's first node from its mean at the waveform's end.

    The node integrates the output less its mean over tau. The ripple is that integral
    less its own mean over the last whole cycle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - mean
    first, last = rising[-2], rising[-1]
    inside = time >= first
    grid = time[inside]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (value[inside][1:] + value[inside][:-1]) * np.diff(grid))))
    cycle = grid <= last
    cycle_mean = np.trapezoid(charge[cycle], grid[cycle]) / (grid[cycle][-1] - grid[0])
    return float((charge[-1] - cycle_mean) / tau)


def quadrature_error(edges, period, start):
    """Largest departure from a quarter period of the intervals clk_i, clk_q, clk_ib, clk_qb, clk_i."""
    order = ("clk_i", "clk_q", "clk_ib", "clk_qb")
    for name in order:
        if name not in edges:
            raise MeasureError(f"no edges of {name}")
    anchors = whole_cycles(edges["clk_i"], start)[:-1]
    worst = 0.0
    for anchor in anchors:
        time = anchor
        for name in order[1:] + order[:1]:
            later = np.asarray(edges[name])[np.asarray(edges[name]) > time]
            if len(later) == 0:
                raise MeasureError(f"no rising edge of {name} after {time:.4e} s")
            interval = later[0] - time
            if interval > 0.5 * period:
                raise MeasureError(f"{name} is missing an edge after {time:.4e} s")
            worst = max(worst, abs(interval - period / 4))
            time = later[0]
    return worst


# trim search

def successive_approximation(decide, channels=CHANNELS, start=START_CODE, bits=BITS):
    """The controller's search, every channel at once.

    From the start code, each bit from the top down is tried. decide takes the
    trial codes and says for each channel whether the duty cycle is high, which
    clears the bit, and the next lower bit is then set for the next trial.
    Returns the chosen codes and the trials in order.
    """
    codes = {channel: start for channel in channels}
    trials = []
    for bit in range(bits - 1, -1, -1):
        high = decide(dict(codes))
        trials.append((dict(codes), dict(high)))
        for channel in channels:
            if high[channel]:
                codes[channel] &= ~(1 << bit)
            if bit > 0:
                codes[channel] |= 1 << (bit - 1)
    return codes, trials


# runs

class Chain:
    """Runs of the output path, each from the last state of the one before."""

    def __init__(self, site):
        self.site = site
        self.state = initial_state(site)
        self.count = 0
        self.front, self.kept = sensor_front(site.netlist.read_text(errors="replace"))
        self.latch = self.probe = self.draws = None

    def run(self, name, codes, stop, clock, keep_state, kept, front=True, quad_code=START_CODE):
        """One chain run; with front the duty sensors stop at their preamplifiers."""
        self.count += 1
        name = f"{self.count:02d}_{name}"
        raw = f"{name}.raw" if keep_state else None
        title = f"output path, {name}, codes " + " ".join(f"{channel} {codes[channel]}" for channel in CHANNELS) \
            + f" {QUAD} {quad_code}"
        state = self.state
        if front:
            state = {node: value for node, value in state.items() if front_node(node, self.kept)}
        text = chain_deck(self.site, title, codes, stop, state, clock, f"{name}.txt", raw,
                          self.front if front else None, kept, quad_code)
        waves = self.site.run(name, text, data=f"{name}.txt")
        self.check_operating_point(name)
        self.check_probe(name)
        if raw:
            path = self.site.dir / raw
            end, state = last_point(path)
            path.unlink()
            if abs(end - stop) > STEP:
                raise BenchError(f"{name}: the run ended at {end:.4e} s, not {stop:.4e} s")
            self.state = state
        return waves

    def check_operating_point(self, name):
        log_text = (self.site.dir / f"{name}.log").read_text(errors="replace").lower()
        if "transient op started" in log_text:
            raise BenchError(f"{name}: the operating point came from ngspice's transient fallback")

    def check_probe(self, name):
        """The first run gives the probe's value, and every later run must draw the same."""
        probe = printed_draws((self.site.dir / f"{name}.log").read_text(errors="replace"), PROBE)
        if self.probe is None:
            self.probe = probe[0]
            self.draws = sensor_draws(self.site, self.probe)
        elif probe != [self.probe]:
            raise BenchError(f"{name}: the sensors did not draw the mismatch of the whole chain (probe {probe} "
                             f"against {self.probe:.16g} F)")

    def settle(self, name, codes, stop, front=True, quad_code=START_CODE):
        """Run at the codes and return each averager's mean and first-node ripple at the end.

        The first run, with whole sensors, leaves the state of their latches for every decision run.
        """
        waves = self.run(name, codes, stop, f"{self.site.vdd:.4g}", keep_state=True, kept=SETTLE_KEPT, front=front,
                         quad_code=quad_code)
        if not front:
            self.latch = {node: value for node, value in self.state.items()
                          if node.startswith("hi_") or not front_node(node, self.kept)}
        time = waves["time"]
        level = self.site.vdd / 2
        averages, cycles = {}, {}
        for channel in CHANNELS:
            value = waves[f"v(clk_{channel})"]
            settled_duty(time, value, level, stop - (MEAN_CYCLES + 0.5) * OUTPUT_PERIOD, f"{name} clk_{channel}")
            rising = cycles[channel] = whole_cycles(measure.crossings(time, value, level, rising=True), SETTLE,
                                                    MEAN_CYCLES)
            mean = mean_over_cycles(time, value, rising)
            averages[channel] = (mean, first_node_ripple(time, value, mean, rising))
        # the interval latches repeat with clk_i
        rising = cycles["i"]
        for side, node in QUAD_LATCHES.items():
            value = waves[f"v(xqsense.{node})"]
            mean = mean_over_cycles(time, value, rising)
            averages[f"quad_{side}"] = (mean, first_node_ripple(time, value, mean, rising))
        return waves, averages

    def decide(self, name, codes, waves, stop, averages, quad_code=START_CODE):
        """Every sensor from the steady state of the codes; True where a duty sensor says the duty is high,
        and under the Q trim's name where the quadrature sensor says Q is late.

        The sensors run alone on the last outputs of the settling run that ended at stop.
        """
        if self.latch is None or self.draws is None:
            raise BenchError(f"{name}: no run with whole sensors came first")
        state, guesses = {}, {}
        for node, value in {**self.state, **self.latch}.items():
            if node.startswith("xdsense_"):
                if node.split(".", 1)[1] in SENSOR_STATE:
                    state[node] = value
                else:
                    guesses[node] = value
            elif node.startswith("xqsense."):
                inner = node.split(".", 1)[1]
                if inner in QUAD_STATE or inner in QUAD_HELD:
                    state[node] = value
                else:
                    guesses[node] = value
            elif node == "clk_ctl" or node.startswith("hi_") or node == "quad_hi":
                state[node] = value
        for channel in CHANNELS:
            mean, ripple = averages[channel]
            sensor = f"xdsense_{channel}"
            for node in ("avg", "xra2.x0.rb", "xra1.x0.rb"):
                state[f"{sensor}.{node}"] = mean
            state[f"{sensor}.a1"] = mean + ripple
        for side, (first, *rest) in QUAD_AVERAGERS.items():
            mean, ripple = averages[f"quad_{side}"]
            for node in rest:
                state[f"xqsense.{node}"] = mean
            state[f"xqsense.{first}"] = mean + ripple
        vdd = self.site.vdd
        clock = f"pwl(0 {vdd:.4g} {SENSE_FIRST:.4g} {vdd:.4g} {SENSE_FIRST + 50e-12:.4g} 0)"
        self.count += 1
        name = f"{self.count:02d}_{name}"
        title = f"sensors, {name}, codes " + " ".join(f"{channel} {codes[channel]}" for channel in CHANNELS) \
            + f" {QUAD} {quad_code}"
        text = sensor_deck(self.site, title, replay_sources(waves, stop), self.draws, SENSE_WINDOW, state, guesses,
                           clock, f"{name}.txt")
        sensed = self.site.run(name, text, data=f"{name}.txt")
        self.check_operating_point(name)
        self.check_probe(name)
        decisions = {}
        at = SENSE_FIRST + SENSE_READ
        for channel in CHANNELS:
            value = float(np.interp(at, sensed["time"], sensed[f"v(hi_{channel})"]))
            if 0.2 * vdd < value < 0.8 * vdd:
                raise MeasureError(f"{name}: hi_{channel} at {value:.3f} V is undecided at {at:.3e} s")
            decisions[channel] = value > vdd / 2
            log(f"{name}: code {codes[channel]} on {channel}, mean {averages[channel][0]:.5f} V, "
                f"hi {int(decisions[channel])}")
        value = float(np.interp(at, sensed["time"], sensed["v(quad_hi)"]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise MeasureError(f"{name}: quad_hi at {value:.3f} V is undecided at {at:.3e} s")
        decisions[QUAD] = value > vdd / 2
        log(f"{name}: code {quad_code} on {QUAD}, means {averages['quad_a'][0]:.5f} V and "
            f"{averages['quad_b'][0]:.5f} V, quad_hi {int(decisions[QUAD])}")
        return decisions


def trimmed(site):
    chain = Chain(site)
    first = {channel: START_CODE for channel in CHANNELS}
    pending = {"start": (chain.settle("start", first, START_RUN, front=False), START_RUN)}
    number = [0]

    def decide(codes):
        number[0] += 1
        if number[0] == 1 and codes == first:
            (waves, averages), stop = pending.pop("start")
        else:
            stop = TRIAL_RUN
            waves, averages = chain.settle(f"trial{number[0]}", codes, stop)
        return chain.decide(f"decide{number[0]}", codes, waves, stop, averages)

    codes, trials = successive_approximation(decide)

    # the Q delay trim after the duty trims, at their codes
    untrimmed = []

    def decide_quad(quad_codes):
        number[0] += 1
        quad_code = quad_codes[QUAD]
        waves, averages = chain.settle(f"quad{number[0]}", codes, QUAD_RUN, quad_code=quad_code)
        if not untrimmed:
            untrimmed.append(quadrature_of(waves, site.vdd))
        decisions = chain.decide(f"decide{number[0]}", codes, waves, QUAD_RUN, averages, quad_code)
        return {QUAD: decisions[QUAD]}

    quad_codes, quad_trials = successive_approximation(decide_quad, channels=(QUAD,))
    codes = {**codes, **quad_codes}
    waves = chain.run("final", codes, FINAL_RUN, f"{site.vdd:.4g}", keep_state=False, kept=FINAL_KEPT,
                      quad_code=codes[QUAD])
    return codes, trials + quad_trials, waves, untrimmed[0]


def quadrature_of(waves, vdd, cycles=MEAN_CYCLES):
    """Quadrature error in seconds over the last cycles of a run."""
    time = waves["time"]
    start = time[-1] - (cycles + 0.5) * OUTPUT_PERIOD
    rising = {name: measure.crossings(time, waves[f"v({name})"], vdd / 2, rising=True) for name in OUTPUTS}
    period = 1 / measure.mean_frequency(measure.edges_between(rising["clk_i"], start))
    return quadrature_error(rising, period, start)


def final_figures(site, codes, waves, untrimmed):
    time = waves["time"]
    level = site.vdd / 2
    start = time[-1] - (2 * MEAN_CYCLES + 0.5) * OUTPUT_PERIOD
    duties = {name: settled_duty(time, waves[f"v({name})"], level, start, name) for name in OUTPUTS}
    figures = {
        "duty_i_pct": worse_of(duties["clk_i"], duties["clk_ib"]),
        "duty_q_pct": worse_of(duties["clk_q"], duties["clk_qb"]),
        "quad_out_error_ps": quadrature_of(waves, site.vdd, 2 * MEAN_CYCLES) * 1e12,
    }
    figures["quad_untrimmed_error_ps"] = untrimmed * 1e12
    for channel in CHANNELS + (QUAD,):
        figures[f"code_{channel}"] = codes[channel]
    # a search that ends at an end of its range may not have reached the crossing
    figures["quad_trim_at_end"] = int(codes[QUAD] in (0, 2 ** BITS - 1))
    for name, duty in duties.items():
        figures[f"duty_{name}_pct"] = duty
    return figures


# sensor offset

def offset_deck(site, period):
    """dsense alone with a DC input, bisected about mid-supply in one deck.

    Steps -2 and -1 try both ends of the span, the others halve it. The decision is the
    majority of three clock edges, as the controller takes it.
    """
    vdd = site.vdd
    half = period / 2
    steps = math.ceil(math.log2(2 * OFFSET_SPAN / OFFSET_RESOLUTION))
    stop = half + (OFFSET_SAMPLES - 1) * period + 0.9 * half
    votes = []
    for sample in range(OFFSET_SAMPLES):
        at = half + sample * period + 0.8 * half
        votes += [
            "  let hit = -1",
            f"  meas tran hit find v(hi) at={at:.4g}",
            "  if hit < 0",
            "    echo \"error: hi not measured\"",
            "  end",
            f"  if hit > {0.2 * vdd:.4g} and hit < {0.8 * vdd:.4g}",
            "    echo \"error: hi undecided\"",
            "  end",
            f"  if hit > {vdd / 2:.4g}",
            "    let votes = votes + 1",
            "  end",
        ]
    return "\n".join([
        f"dsense offset, clock period {period * 1e9:.3g} ns",
        *site.includes(),
        divider.AREAS,
        TRANSIENT,
        f".param vin={vdd / 2:.6g}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vin out 0 {vin}",
        f"vctl clk_ctl_b 0 pulse({vdd:.4g} 0 {half:.4g} 100p 100p {half - 100e-12:.4g} {period:.4g})",
        CONTROL_CLOCK,
        "xdut out clk_ctl hi vdd vss dsense",
        "cw_hi hi vss 5f",
        ".ic v(xdut.a1)={vin} v(xdut.avg)={vin} v(xdut.xra1.x0.rb)={vin} v(xdut.xra2.x0.rb)={vin}",
        ".control",
        f"let low = {-OFFSET_SPAN}",
        f"let high = {OFFSET_SPAN}",
        f"foreach step -2 -1 {' '.join(str(k) for k in range(steps))}",
        "  let trial = (low + high)/2",
        "  if $step = -2",
        "    let trial = low",
        "  end",
        "  if $step = -1",
        "    let trial = high",
        "  end",
        f"  let vin = {vdd / 2:.6g} + trial",
        "  alterparam vin = $&vin",
        "  reset",
        f"  tran 10p {stop:.4g}",
        "  let votes = 0",
        *votes,
        "  let diff = -1",
        "  let input = v(xdut.avg) - v(xdut.ref)",
        f"  meas tran diff find input at={0.9 * half:.4g}",
        "  echo \"trial $step $&trial $&votes $&diff\"",
        "  if $step = -2 and votes > 1",
        "    echo \"error: hi at the low end\"",
        "  end",
        "  if $step = -1 and votes < 2",
        "    echo \"error: lo at the high end\"",
        "  end",
        "  if $step >= 0",
        "    if votes > 1",
        "      let high = trial",
        "    else",
        "      let low = trial",
        "    end",
        "  end",
        "end",
        "let trip = (low + high)/2",
        "echo \"trip = $&trip\"",
        ".endc",
        ".end",
        "",
    ])


def sensor_offset(site, period=CTL_PERIOD):
    """Input-referred offset in volts, the DC input less mid-supply where hi changes, and the share of the
    comparator, the averaged input less the reference there. The rest comes from the reference divider."""
    text = site.run(f"offset_{period * 1e9:.0f}ns", offset_deck(site, period))
    trip = comparator = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("trial ") and len(fields) == 5:
            comparator = float(fields[4])
        if line.startswith("trip = "):
            trip = float(line.split("=")[1])
    if trip is None or comparator is None:
        raise BenchError("the offset deck printed no trip point")
    return trip, comparator


def offset_sweep(corners, seeds, period):
    for corner_name in corners:
        values = []
        for seed in seeds:
            site = Site("dsense_offset", corner_name, seed=seed)
            trip, comparator = sensor_offset(site, period)
            values.append((trip, comparator, trip - comparator))
            print(f"offset_mv_{corner_name}_seed{seed} = {trip * 1e3:.4g}", flush=True)
            print(f"comparator_mv_{corner_name}_seed{seed} = {comparator * 1e3:.4g}", flush=True)
        values = np.array(values)
        for column, name in enumerate(("offset", "comparator", "reference")):
            mean = float(np.mean(values[:, column]))
            sigma = float(np.std(values[:, column], ddof=1)) if len(values) > 1 else 0.0
            print(f"{name}_mean_mv_{corner_name} = {mean * 1e3:.4g}")
            print(f"{name}_sigma_mv_{corner_name} = {sigma * 1e3:.4g}")
            print(f"{name}_mean_pct_{corner_name} = {100 * mean / site.vdd:.4g}")
            print(f"{name}_sigma_pct_{corner_name} = {100 * sigma / site.vdd:.4g}")


def seeds_of(text):
    """Seeds from a list such as 1-8 or 1,3,5."""
    seeds = []
    for part in text.split(","):
        if "-" in part:
            first, last = part.split("-")
            seeds += list(range(int(first), int(last) + 1))
        else:
            seeds.append(int(part))
    return seeds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, for runs outside signoff")
    parser.add_argument("--seed", type=int, help="switch on the kit's mismatch with this seed")
    parser.add_argument("--offset", action="store_true", help="find dsense's offset over --seeds at each --corner")
    parser.add_argument("--seeds", default="1-8", help="seeds of the offset mode, such as 1-8")
    parser.add_argument("--ctl-period", type=float, default=CTL_PERIOD, help="sensor clock period of the offset mode")
    args = parser.parse_args()
    def work():
        if args.offset:
            if not args.corner:
                raise BenchError("--offset needs --corner (a comma-separated list is allowed)")
            offset_sweep(args.corner.split(","), seeds_of(args.seeds), args.ctl_period)
            return 0
        site = Site("dcc", args.corner, seed=args.seed)
        codes, trials, waves, untrimmed = trimmed(site)
        figures = final_figures(site, codes, waves, untrimmed)
        figures["cpu_s"] = site.cpu_total()
        return figures

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
