#!/usr/bin/env python3
"""Oscillator phase noise from the impulse sensitivity function and .noise, and the same for its shorted twin.

ngspice's devices are silent in transient, so these figures are estimates: the
sensitivity comes from charge kicks in noiseless transients and the sources'
densities from .noise at the bias of each phase of the cycle.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import vco  # noqa: E402
from benches.site import ROOT, TRANSIENT, BenchError, Site, log, print_figures  # noqa: E402
from model import isf, measure  # noqa: E402

OFFSETS = np.logspace(3, 9, 61)

# band and vctrl at 4.0 GHz from the oscillator bench's results at each corner
LOCK_POINTS = {"tt": (14, 0.850), "ss": (9, 0.873), "ff": (21, 0.890), "ss_cold": (9, 0.847), "ff_hot": (22, 0.796)}
NOTE = ("estimate: ngspice's devices are silent in transient, so the ISF comes from charge kicks in "
        "noiseless runs and the densities from .noise at the bias points of the cycle")

START_UP = 30e-9
START_UP_STEP = 5e-12
START_UP_SAVED = 5e-9
START_SETTLED = 0.005
STEPS_PER_CYCLE = 200
LEAD_CYCLES = 8
KICKS = 24
KICK_SPACING_CYCLES = 8
SETTLE_CYCLES = 2
NOISE_PHASES = 16

# kick charge at each node, small enough to stay linear there
KICK_CHARGE = {"tp": 10e-15, "vddl": 50e-15, "vssl": 50e-15}
INTERNAL_KICK_CHARGE = 2e-15

# dc offsets in series with one switch's gate, and the cycles read after each settles
GATE_OFFSETS = (-0.02, 0.0, 0.02)
# dc currents from one switch's source into its drain
CURRENT_OFFSETS = (-50e-6, 0.0, 50e-6)
GATE_SETTLE_CYCLES = 20
GATE_CYCLES = 40

TANK_NODES = ("tp", "tn")
RAILS = ("vdd", "vss")
MIRROR = {"tp": "tn", "tn": "tp"}


# core text and its variants

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    line: str

    @property
    def kind(self):
        if "fet" in self.model:
            return "pfet" if "pfet" in self.model else "nfet"
        if "res_" in self.model:
            return "resistor"
        if "cap_" in self.model:
            return "capacitor"
        return "other"


def devices(core):
    found = []
    for line in core.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if not models:
            continue
        nodes = tokens[1:models[0]]
        model = tokens[models[0]]
        if "res_" in model:
            nodes = nodes[:2]
        elif "fet" in model:
            nodes = nodes[:4]
        found.append(Device(tokens[0], nodes, model, line))
    return found


def drain_resistors(core):
    """Resistors between a tank port and a FET drain, with the drain's FET kind."""
    fets = {device.nodes[0]: device.kind for device in devices(core) if device.kind in ("nfet", "pfet")}
    found = []
    for device in devices(core):
        if device.kind != "resistor":
            continue
        ends = set(device.nodes)
        tank = ends & set(TANK_NODES)
        drain = [node for node in ends if node in fets]
        if tank and drain:
            found.append((device, tank.pop(), drain[0], fets[drain[0]]))
    if not found:
        raise BenchError("the core has no drain resistors")
    return found


def rename_nodes(line, mapping):
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    last = models[0] if models else len(tokens)
    tokens[1:last] = [mapping.get(token, token) for token in tokens[1:last]]
    return " ".join(tokens)


def core_variant(core, name, shorted=False, segments=None, length=None, drain_cap=None):
    """The core under another name with its drain resistors shorted, resized or loaded.

    segments and length give the nFET side's drain resistor as that many
    res_high_po_5p73 of that length in parallel; the pFET side gets twice as many.
    drain_cap is a square MIM side (um) from each nFET drain to its source rail,
    with twice the area on each pFET drain.
    """
    resistors = drain_resistors(core)
    drop = {device.name for device, *_ in resistors}
    mapping = {drain: tank for _, tank, drain, _ in resistors} if shorted else {}
    added = []
    if segments and not shorted:
        sides = sorted({(tank, drain, kind) for _, tank, drain, kind in resistors})
        for tank, drain, kind in sides:
            for index in range(segments * (2 if kind == "pfet" else 1)):
                added.append(f"xrd_{drain}_{index} {tank} {drain} vss sky130_fd_pr__res_high_po_5p73 l={length}")
    if drain_cap:
        for fet in devices(core):
            if fet.kind in ("nfet", "pfet"):
                drain = mapping.get(fet.nodes[0], fet.nodes[0])
                side = drain_cap * (math.sqrt(2) if fet.kind == "pfet" else 1)
                added.append(f"xcd_{fet.name} {drain} {fet.nodes[2]} sky130_fd_pr__cap_mim_m3_1 "
                             f"w={side:.3f} l={side:.3f}")

    def edit(line, tokens):
        if tokens and tokens[0] in drop and (shorted or segments):
            return []
        if mapping and tokens and tokens[0].lower().startswith("x"):
            return [rename_nodes(line, mapping)]
        return [line]

    return renamed(core, name, edit, added)


def renamed(core, name, edit, added=()):
    """The subcircuit under another name, each body line replaced by edit(line, tokens), added lines at its end."""
    lines = []
    for line in core.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            tokens[1] = name
            lines.append(" ".join(tokens))
        elif tokens and tokens[0].lower().startswith(".ends"):
            lines += list(added) + [f".ends {name}"]
        else:
            lines += edit(line, tokens)
    return "\n".join(lines) + "\n"


def variant_cells(site, tag, **changes):
    """Write the core variant and a copy of the oscillator that uses it; returns the file, vco name and core."""
    core = subcircuit(site.netlist.read_text(), "vco_core")
    core_name = f"vco_core_{tag}"
    text = core_variant(core, core_name, **changes)
    path, vco_name = write_cells(site, tag, text, core_name)
    return path, vco_name, text


def write_cells(site, tag, text, core_name):
    """A copy of the oscillator around the core text under core_name, in the run folder."""
    vco_name = f"vco_{tag}"
    wrapper = subcircuit((ROOT / "ip" / "vco.sp").read_text(), "vco")
    wrapper = re.sub(r"^(\.subckt\s+)vco\b", rf"\g<1>{vco_name}", wrapper, flags=re.M)
    wrapper = re.sub(r"^(\.ends\s+)vco\b", rf"\g<1>{vco_name}", wrapper, flags=re.M)
    wrapper = re.sub(r"^(xcore\s.*\s)vco_core\s*$", rf"\g<1>{core_name}", wrapper, flags=re.M)
    if core_name not in wrapper:
        raise BenchError("the oscillator has no xcore instance of vco_core")
    path = site.dir / f"cells_{tag}.spice"
    path.write_text(text + wrapper + "\n")
    return path, vco_name


# decks

def coil_inductance():
    coil = subcircuit((ROOT / "coil" / "coil.sp").read_text(), "coil")
    match = re.search(r"^l\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-zA-Z]*)", coil, re.M)
    if not match:
        raise BenchError("no inductor in the coil")
    scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6}[match.group(2).lower()]
    return float(match.group(1)) * scale


def settled_coil(current):
    """The coil with its inductor current given, for a transient that starts from a saved state."""
    coil = subcircuit((ROOT / "coil" / "coil.sp").read_text(), "coil")
    coil = re.sub(r"^(l\S*\s+\S+\s+\S+\s+\S+)", rf"\g<1> ic={current:.9g}", coil, count=1, flags=re.M)
    return re.sub(r"\bcoil\b", "coil_settled", coil)


def oscillator_deck(site, title, band, vctrl, cells, vco_name, coil="coil", extra=()):
    lines = vco.deck_head(site, title, extra=((str(cells),) if cells else ()))
    lines += [".param " + " ".join(f"b{index}={level}" for index, level in enumerate(vco.band_bits(band)))]
    body = vco.oscillator_lines("{vdd}", [f"vforce force 0 {vctrl:.5f}",
                                          f"rforce force vctrl {vco.VCTRL_SOURCE_OHMS}"])
    for line in body:
        if line.startswith("ikick"):
            continue
        line = re.sub(r"\bvco$", vco_name, line) if line.startswith("xvco") else line
        line = re.sub(r"\bcoil$", coil, line) if line.startswith("xcoil") else line
        lines.append(line)
    return lines + list(extra)


def read_raw(path):
    """Every vector of an ascii raw file, one array a name."""
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables")).split()[-1])
        start = text.index("Variables:") + 1
        names = [text[start + index].split()[1] for index in range(count)]
        numbers = " ".join(text[text.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name}: not an ascii raw file") from None
    points = len(numbers) // (count + 1)
    if points < 2:
        raise BenchError(f"{path.name}: fewer than two points")
    table = np.array(numbers[:points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, column] for column, name in enumerate(names)}


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, whatever its scale."""
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice wrote no data")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = np.array([[float(value) for value in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise BenchError(f"{path.name}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name}: not a table of finite numbers under its header")
    return {name: rows[:, column] for column, name in enumerate(header)}


def node_vector(node):
    if node in ("vss", "0"):
        return None
    if node in ("tp", "tn", "vdd"):
        return f"v({node})"
    return f"v(xvco.xcore.{node})"


def deck_node(node):
    return node if node in ("tp", "tn", "vdd") else f"xvco.xcore.{node}"


def start_up(site, tag, band, vctrl, cells, vco_name):
    """Start the oscillator with a kick, check that it has settled, and keep its last state and its period."""
    lines = oscillator_deck(site, "oscillator start-up", band, vctrl, cells, vco_name,
                            extra=[f"ikick 0 tp {vco.KICK}"])
    lines += [TRANSIENT, ".control", "set num_threads=1", "set filetype=ascii", "save all",
              f"tran {START_UP_STEP:.3e} {START_UP:.4e} {START_UP - START_UP_SAVED:.4e} {START_UP_STEP:.3e}",
              f"write startup_{tag}.raw", "quit", ".endc", ".end"]
    raw = site.dir / f"startup_{tag}.raw"
    if raw.exists():
        raw.unlink()
    vco.run(site, f"startup_{tag}", "\n".join(lines) + "\n")
    if not raw.is_file():
        raise BenchError(f"start-up {tag}: ngspice wrote no state")
    vectors = read_raw(raw)
    for needed in ("time", "v(tp)", "v(tn)", "i(l.xcoil.l1)"):
        if needed not in vectors:
            raise BenchError(f"start-up {tag}: no {needed} in the saved state")
    record = (vectors["time"], vectors["v(tp)"] - vectors["v(tn)"])
    middle = 0.5 * (record[0][0] + record[0][-1])
    early = isf.amplitude_between(record, record[0][0], middle)
    late = isf.amplitude_between(record, middle, record[0][-1])
    if abs(late - early) > START_SETTLED * late:
        raise BenchError(f"start-up {tag}: amplitude {early:.4f} V then {late:.4f} V, not settled")
    # trap runs a tank slow by (w h)^2 / 12, so the period on the fine grid is a little shorter
    period = isf.period_of(record)
    omega = 2 * math.pi / period
    period *= 1 - (omega * START_UP_STEP) ** 2 / 12 + (omega * period / STEPS_PER_CYCLE) ** 2 / 12
    return {name: values[-1] for name, values in vectors.items()}, period


def kick_times(first, period, step, count=KICKS, spacing=KICK_SPACING_CYCLES):
    """Kicks spaced a little over whole cycles, so that count of them cover the cycle's phase once."""
    times = first + np.arange(count) * (spacing + 1.0 / count) * period
    return np.round(times / step) * step


def kick_source(node, times, charge, step):
    """A trapezoid of charge at each time: one step up, two steps flat and one step down."""
    current = charge / (3 * step)
    points = []
    for moment in times:
        points += [(moment, 0.0), (moment + step, current), (moment + 3 * step, current), (moment + 4 * step, 0.0)]
    pairs = [f"{moment:.6e} {value:.6e}" for moment, value in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"ikick 0 {deck_node(node)} pwl(" + "\n+ ".join(rows) + ")"


def fine_run(site, name, band, vctrl, cells, vco_name, state, step, stop, kick_line, saved):
    ics = [f".ic {key}={value:.9g}" for key, value in state.items()
           if key.startswith("v(") and "#" not in key and key not in ("v(vdd)",)]
    coil_path = site.dir / "coil_settled.sp"
    coil_path.write_text(settled_coil(state["i(l.xcoil.l1)"]) + "\n")
    lines = oscillator_deck(site, f"oscillator kicks, {name}", band, vctrl, cells, vco_name,
                            coil="coil_settled", extra=[f".include {coil_path}", kick_line] + ics)
    columns = " ".join(saved)
    lines += [TRANSIENT, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {columns}", f"tran {step:.6e} {stop:.6e} 0 {step:.6e} uic", "linearize",
              f"wrdata {name}.txt {columns}", "quit", ".endc", ".end"]
    return site.run(name, "\n".join(lines) + "\n", data=f"{name}.txt")


def tp_side(core):
    """The nFET and pFET of the core whose drains drive tp, directly or through a drain resistor."""
    side = {}
    for fet in devices(core):
        if fet.kind not in ("nfet", "pfet"):
            continue
        drain = fet.nodes[0]
        if drain == "tp" or any(set(d.nodes) == {drain, "tp"} for d in devices(core) if d.kind == "resistor"):
            side[fet.kind] = fet
    if set(side) != {"nfet", "pfet"}:
        raise BenchError("cannot find the nFET and pFET that drive tp")
    return side


# noise densities

def wrapper_subckt(core, name, devices_used, ports):
    """A subcircuit holding some of the core's devices, with the core's parameters and functions."""
    keep = [line for line in core.splitlines() if line.split() and line.split()[0].lower() in (".func", ".param")]
    body = [device.line for device in devices_used]
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + keep + body + [f".ends {name}"])


def noise_runs(site, tag, core, sources, voltages, frequencies):
    """Drain-current noise density of each source at each of its bias points, A^2/Hz.

    sources maps a name to (devices, node a, node b); voltages maps a source to a
    list of {node: volts} bias points. Every terminal sits on an ideal source, so
    the noise of one copy flows only through its own source at node a.
    """
    lines = [f"oscillator noise sources, {tag}"] + site.includes()
    runs = []
    for name, (members, node_a, node_b) in sources.items():
        ports = sorted({node for device in members for node in device.nodes} | {"vss"})
        lines.append(wrapper_subckt(core, f"noise_{name}", members, ports))
        for index, bias in enumerate(voltages[name]):
            label = f"{name}_{index}"
            instance_nodes = [f"{label}_{port}" for port in ports]
            lines.append(f"x{label} {' '.join(instance_nodes)} noise_{name}")
            for port, node in zip(ports, instance_nodes):
                value = 0.0 if port == "vss" else bias[port]
                if port == node_b:
                    lines.append(f"vin_{label} {node} 0 dc {value:.6f} ac 1")
                else:
                    lines.append(f"v_{label}_{port} {node} 0 dc {value:.6f}")
            lines.append(f"h_{label} out_{label} 0 v_{label}_{node_a} 1")
            lines.append(f"r_{label} out_{label} 0 1 noisy=0")
            runs.append(label)
    # klu breaks .noise, so the sparse solver stays
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    start, stop = frequencies
    for stale in site.dir.glob(f"noise_{tag}_*.txt"):
        stale.unlink()
    for number, label in enumerate(runs):
        lines += [f"noise v(out_{label}) vin_{label} dec 10 {start:.3e} {stop:.3e}",
                  f"setplot noise{2 * number + 1}", f"wrdata noise_{tag}_{label}.txt onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    site.run(f"noise_{tag}", "\n".join(lines) + "\n")
    densities = {}
    for name in sources:
        rows = []
        for index in range(len(voltages[name])):
            data = read_columns(site.dir / f"noise_{tag}_{name}_{index}.txt")
            rows.append(data["onoise_spectrum"] ** 2)
            frequency = data["frequency"]
        densities[name] = (frequency, np.array(rows))
    return densities


def tank_noise(site, tag, band, vctrl, core_name, common_mode, f0):
    """Noise current of the passive tank (coil, bank, varactors, buffer and its load) across tp and tn at f0.

    The core is replaced by noiseless bias resistors to the tank's common mode.
    """
    quiet = (f".subckt {core_name}_quiet tp tn vdd vss\nvcm cm vss dc {common_mode:.5f}\n"
             f"rcp tp cm 1e9 noisy=0\nrcn tn cm 1e9 noisy=0\n.ends {core_name}_quiet\n")
    wrapper = subcircuit((ROOT / "ip" / "vco.sp").read_text(), "vco")
    wrapper = re.sub(r"^(\.subckt\s+)vco\b", r"\g<1>vco_quiet", wrapper, flags=re.M)
    wrapper = re.sub(r"^(\.ends\s+)vco\b", r"\g<1>vco_quiet", wrapper, flags=re.M)
    wrapper = re.sub(r"^(xcore\s.*\s)vco_core\s*$", rf"\g<1>{core_name}_quiet", wrapper, flags=re.M)
    path = site.dir / f"cells_{tag}_quiet.spice"
    path.write_text(quiet + wrapper + "\n")
    lines = oscillator_deck(site, "passive tank noise", band, vctrl, path, "vco_quiet",
                            extra=["iin tn tp dc 0 ac 1"])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(tp,tn) iin dec 20 {f0 / 2:.4e} {f0 * 2:.4e}", "setplot noise1",
              f"wrdata tank_{tag}.txt inoise_spectrum", "quit", ".endc", ".end"]
    for stale in site.dir.glob(f"tank_{tag}.txt"):
        stale.unlink()
    site.run(f"tank_{tag}", "\n".join(lines) + "\n")
    data = read_columns(site.dir / f"tank_{tag}.txt")
    return float(np.exp(np.interp(math.log(f0), np.log(data["frequency"]), np.log(data["inoise_spectrum"] ** 2))))


# result

@dataclass
class OscillatorNoise:
    f0: float
    amplitude: float
    qmax: float
    offsets: np.ndarray
    total_dbc: np.ndarray
    sources: dict
    isfs: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    notes: list = field(default_factory=list)

    def at(self, offset):
        return isf.log_interp(offset, self.offsets, self.total_dbc)

    def source_at(self, name, offset):
        return isf.log_interp(offset, self.offsets, self.sources[name])


def oscillator_noise(site, band, vctrl, shorted=False, tag=None, segments=None, length=None, drain_cap=None,
                     kicks=KICKS):
    """Phase noise of the oscillator at band and vctrl, or of its twin with shorted drain resistors."""
    before = site.cpu_total()
    tag = tag or ("twin" if shorted else "osc")
    changed = shorted or segments or drain_cap
    if changed:
        cells, vco_name, core = variant_cells(site, tag, shorted=shorted, segments=segments, length=length,
                                              drain_cap=drain_cap)
    else:
        cells, vco_name = None, "vco"
        core = subcircuit(site.netlist.read_text(), "vco_core")

    try:
        state, period = start_up(site, tag, band, vctrl, cells, vco_name)

        # sources on the tp side of the core; their mirrors on tn give the same part
        side = tp_side(core)
        sources = {kind: ([fet], fet.nodes[0], fet.nodes[2]) for kind, fet in side.items()}
        multiplicity = {"nfet": 2, "pfet": 2}
        resistors = [device for device in devices(core) if device.kind == "resistor"]
        groups = {}
        for device in resistors:
            groups.setdefault(tuple(sorted(device.nodes)), []).append(device)
        for kind, fet in side.items():
            pair = tuple(sorted((fet.nodes[0], "tp")))
            if fet.nodes[0] != "tp" and pair in groups:
                sources[f"{kind}_resistor"] = (groups[pair], "tp", fet.nodes[0])
                multiplicity[f"{kind}_resistor"] = 2
        for name, rail in (("supply_feed", side["pfet"].nodes[2]), ("supply_return", side["nfet"].nodes[2])):
            for pair, members in groups.items():
                if rail in pair and set(pair) & set(RAILS):
                    outer = [node for node in pair if node != rail][0]
                    sources[name] = (members, rail, outer)
                    multiplicity[name] = 1

        nodes = sorted({node for _, a, b in sources.values() for node in (a, b)} - set(RAILS) - {"tn"})
        saved = ["v(tp)", "v(tn)"] + [node_vector(node) for node in
                                      sorted({node for members, *_ in sources.values() for device in members
                                              for node in device.nodes} - {"vss", "tp", "tn"})]
        saved = list(dict.fromkeys(saved))

        # unkicked run on the fine grid, from the saved state
        step = period / STEPS_PER_CYCLE
        times = kick_times(LEAD_CYCLES * period, period, step, kicks)
        stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period
        base = fine_run(site, f"base_{tag}", band, vctrl, cells, vco_name, state, step, stop,
                        kick_source("tp", times, 0.0, step), saved)
        record = (base["time"], base["v(tp)"] - base["v(tn)"])
        measured = isf.period_of(record)
        f0 = 1.0 / measured
        amplitude = isf.amplitude_between(record, record[0][-1] - 4 * measured, record[0][-1])
        qmax = isf.tank_qmax(amplitude, f0, coil_inductance())
        log(f"{tag}: f0 {f0 / 1e9:.4f} GHz, amplitude {amplitude:.3f} V, qmax {qmax * 1e12:.3f} pC")

        # one kicked run a node
        node_isf = {}
        for node in nodes:
            charge = KICK_CHARGE.get(node, INTERNAL_KICK_CHARGE)
            kicked = fine_run(site, f"kick_{tag}_{node}", band, vctrl, cells, vco_name, state, step, stop,
                              kick_source(node, times, charge, step), ["v(tp)", "v(tn)"])
            kicked_record = (kicked["time"], kicked["v(tp)"] - kicked["v(tn)"])
            # windows end where a kick starts, and its phase is read at its centre
            shifts = isf.kick_shifts(record, kicked_record, times, settle_cycles=SETTLE_CYCLES)
            phases = isf.phase_at(record, times + 2 * step)
            node_isf[node] = isf.Isf(phases, shifts * qmax / charge)
            log(f"{tag}: node {node}, ISF rms {node_isf[node].rms:.4f}, dc {node_isf[node].dc:+.4f}")

        def gamma_of(node):
            if node in RAILS:
                return None
            if node == "tn":
                return node_isf["tp"].shifted(math.pi)
            return node_isf[node]

        def pair_isf(node_a, node_b):
            first, second = gamma_of(node_a), gamma_of(node_b)
            if second is None:
                return first
            if first is None:
                return isf.Isf(isf.phase_grid(64), -second(isf.phase_grid(64)), second.harmonics)
            return first.minus(second)

        # bias of each source at the noise phases
        grid = isf.phase_grid(NOISE_PHASES)
        window_end = record[0][-1] - 2 * measured
        edges, kinds = isf.zero_crossings(record)
        rising = edges[(kinds > 0) & (edges < window_end)]
        moments = rising[-2] + ((grid - 1.5 * math.pi) % (2 * math.pi)) / (2 * math.pi) * measured
        mean_from, mean_to = rising[-6], rising[-2]
        voltages = {}
        for name, (members, *_rest) in sources.items():
            ports = sorted({node for device in members for node in device.nodes} - {"vss"})
            points = []
            if name.startswith(("nfet", "pfet")) and not name.endswith("resistor"):
                for moment in moments:
                    points.append({port: float(np.interp(moment, base["time"], base[node_vector(port)]))
                                   for port in ports})
            else:
                points.append({port: measure.mean_between(base["time"], base[node_vector(port)], mean_from, mean_to)
                               for port in ports})
            voltages[name] = points
        densities = noise_runs(site, tag, core, sources, voltages, (OFFSETS[0], 2 * f0))

        parts = {}
        for name, (members, node_a, node_b) in sources.items():
            frequency, spectra = densities[name]
            logs = np.log(spectra)
            white = np.exp([np.interp(math.log(f0), np.log(frequency), row) for row in logs])
            total = np.exp(np.array([np.interp(np.log(OFFSETS), np.log(frequency), row) for row in logs]))
            flicker = np.clip(total - white[:, None], 0.0, None)
            gamma = pair_isf(node_a, node_b)
            phases = grid if len(white) == NOISE_PHASES else isf.phase_grid(NOISE_PHASES)
            if len(white) == 1:
                white = np.full(NOISE_PHASES, white[0])
                flicker = np.repeat(flicker, NOISE_PHASES, axis=0)
            values = gamma(phases)
            term = isf.white_term(values, white) + isf.flicker_term(values, flicker)
            parts[name] = multiplicity[name] * isf.ssb_phase_noise(OFFSETS, term, qmax)

        tank_density = tank_noise(site, tag, band, vctrl, f"vco_core_{tag}", float(np.mean(base["v(tp)"])), f0)
        tank_isf = pair_isf("tp", "tn")
        parts["tank"] = isf.ssb_phase_noise(OFFSETS, tank_isf.rms ** 2 * tank_density * np.ones_like(OFFSETS), qmax)
    except (isf.IsfError, measure.MeasureError) as error:
        raise BenchError(f"{tag}: {error}") from None

    total = sum(parts.values())
    result = OscillatorNoise(f0=f0, amplitude=amplitude, qmax=qmax, offsets=OFFSETS.copy(),
                             total_dbc=isf.dbc(total), sources={name: isf.dbc(part) for name, part in parts.items()},
                             isfs=node_isf, cpu_seconds=site.cpu_total() - before, notes=[NOTE])
    log(f"{tag}: L(1 MHz) {result.at(1e6):.1f} dBc/Hz, L(10 kHz) {result.at(1e4):.1f} dBc/Hz, "
        f"{result.cpu_seconds:.0f} s CPU")
    return result


# cross-checks of the ISF's dc term

def current_offset_core(core, name, fet, current):
    """The core under another name with a dc current taken from fet's source and put into its drain."""
    if not any(line.split() and line.split()[0] == fet.name for line in core.splitlines()):
        raise BenchError(f"no device {fet.name} in the core")
    return renamed(core, name, lambda line, tokens: [line],
                   [f"icurrent_offset {fet.nodes[2]} {fet.nodes[0]} dc {current:.6e}"])


def gate_offset_core(core, name, fet, offset):
    """The core under another name with a dc source of offset volts in series with fet's gate."""
    def edit(line, tokens):
        if tokens and tokens[0] == fet.name:
            tokens[2] = "gate_offset"
            return [" ".join(tokens), f"vgate_offset gate_offset {fet.nodes[1]} dc {offset:.6f}"]
        return [line]

    text = renamed(core, name, edit)
    if "\nvgate_offset" not in text:
        raise BenchError(f"no device {fet.name} in the core")
    return text


def settled_frequency(record, period):
    edges, kinds = isf.zero_crossings(record)
    rising = edges[(kinds > 0) & (edges > record[0][0] + GATE_SETTLE_CYCLES * period)]
    return measure.mean_frequency(rising)


def gate_noise(site, tag, core, fet, bias, f0):
    """Gate-referred voltage noise of fet at one bias, V^2/Hz, from .noise with its gate as the input."""
    ports = sorted(set(fet.nodes) | {"vss"})
    gate, drain = fet.nodes[1], fet.nodes[0]
    lines = [f"gate-referred noise, {tag}"] + site.includes()
    lines.append(wrapper_subckt(core, "gate_device", [fet], ports))
    lines.append("xdevice " + " ".join(f"n_{port}" for port in ports) + " gate_device")
    for port in ports:
        value = 0.0 if port == "vss" else bias[port]
        lines.append(f"v_{port} n_{port} 0 dc {value:.6f}" + (" ac 1" if port == gate else ""))
    lines += [f"h_out out 0 v_{drain} 1", "r_out out 0 1 noisy=0"]
    data = f"gate_noise_{tag}.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(out) v_{gate} dec 10 {OFFSETS[0]:.3e} {2 * f0:.3e}", "setplot noise1",
              f"wrdata {data} inoise_spectrum", "quit", ".endc", ".end"]
    stale = site.dir / data
    if stale.exists():
        stale.unlink()
    site.run(f"gate_noise_{tag}", "\n".join(lines) + "\n")
    columns = read_columns(site.dir / data)
    if "frequency" not in columns or "inoise_spectrum" not in columns:
        raise BenchError(f"{data} holds {sorted(columns)}, not an input-referred spectrum")
    return columns["frequency"], columns["inoise_spectrum"] ** 2


@dataclass
class GateCheck:
    side: dict
    sensitivity: dict
    densities: dict
    f0: float
    current_sensitivity: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0

    def predicted(self, result, kind):
        """df/dI (Hz/A) that the ISF's dc term gives for a current from the source into the drain of one switch."""
        fet = self.side[kind]
        drain = result.isfs[fet.nodes[0]]
        source = result.isfs.get(fet.nodes[2])
        dc = drain.dc - (source.dc if source else 0.0)
        return dc / (2 * math.pi * result.qmax)

    def flicker_at(self, kind, offset):
        """L(f) in dBc/Hz from the flicker at the gates of both switches of one kind."""
        frequency, density = self.densities[kind]
        logs = np.log(density)
        white = math.exp(np.interp(math.log(self.f0), np.log(frequency), logs))
        slow = max(math.exp(np.interp(math.log(offset), np.log(frequency), logs)) - white, 0.0)
        linear = 2 * float(isf.flicker_from_gate(self.sensitivity[kind], slow, offset))
        return 10 * math.log10(linear) if linear > 0 else -math.inf


def gate_check(site, band, vctrl, shorted=False):
    """Frequency against a dc gate offset and against a dc current of each switch, and its gate-referred noise.

    The offsets act on the tp-side device of each kind, and each run starts from
    the same settled state on the same grid as the zero-offset run.
    """
    before = site.cpu_total()
    tag = "gate_twin" if shorted else "gate"
    base_name = f"vco_core_{tag}"
    base = core_variant(subcircuit(site.netlist.read_text(), "vco_core"), base_name, shorted=shorted)
    side = tp_side(base)
    cells, vco_name = write_cells(site, tag, base, base_name)
    try:
        state, period = start_up(site, tag, band, vctrl, cells, vco_name)
        step = period / STEPS_PER_CYCLE
        stop = (GATE_SETTLE_CYCLES + GATE_CYCLES) * period
        saved = ["v(tp)", "v(tn)"] + [node_vector(node) for node in
                                      sorted({node for fet in side.values() for node in fet.nodes} - {"vss", "tp", "tn"})]

        def frequency_at(kind, offset, current=False):
            # ngspice reads a sign in a subcircuit name as an expression, so the names spell it
            sign = "up" if offset > 0 else "down"
            unit = f"{abs(offset) * 1e6:.0f}ua" if current else f"{abs(offset) * 1e3:.0f}mv"
            name = f"{tag}_{kind}_{sign}{unit}" if offset else f"{tag}_zero"
            core_name = f"vco_core_{name}"
            change = current_offset_core if current else gate_offset_core
            text = change(base, core_name, side[kind], offset)
            run_cells, run_vco = write_cells(site, name, text, core_name)
            wave = fine_run(site, name, band, vctrl, run_cells, run_vco, state, step, stop, "ikick 0 tp dc 0", saved)
            return settled_frequency((wave["time"], wave["v(tp)"] - wave["v(tn)"]), period), wave

        zero, wave = frequency_at("nfet", 0.0)
        start = wave["time"][-1] - GATE_CYCLES * period
        sensitivity, densities, current_sensitivity = {}, {}, {}
        for kind, fet in side.items():
            frequencies = [zero if not offset else frequency_at(kind, offset)[0] for offset in GATE_OFFSETS]
            sensitivity[kind] = isf.gate_sensitivity(GATE_OFFSETS, frequencies)
            currents = [zero if not offset else frequency_at(kind, offset, current=True)[0]
                        for offset in CURRENT_OFFSETS]
            current_sensitivity[kind] = isf.gate_sensitivity(CURRENT_OFFSETS, currents)
            bias = {node: measure.mean_between(wave["time"], wave[node_vector(node)], start, wave["time"][-1])
                    for node in fet.nodes if node != "vss"}
            densities[kind] = gate_noise(site, f"{tag}_{kind}", base, fet, bias, zero)
            log(f"{tag}: {kind} gate {sensitivity[kind] / 1e6:+.3f} MHz/V, frequencies "
                + ", ".join(f"{hertz / 1e9:.6f}" for hertz in frequencies) + " GHz")
    except (isf.IsfError, measure.MeasureError) as error:
        raise BenchError(f"{tag}: {error}") from None
    return GateCheck(side, sensitivity, densities, zero, current_sensitivity, site.cpu_total() - before)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked limits, outside signoff")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--no-twin", action="store_true")
    parser.add_argument("--gate", action="store_true", help="add the gate-offset cross-check of the flicker")
    parser.add_argument("--segments", type=int, help="nFET drain resistor as this many segments in parallel")
    parser.add_argument("--length", type=float, help="segment length, um")
    parser.add_argument("--drain-cap", type=float, help="MIM side on each nFET drain, um")
    parser.add_argument("--tag", help="suffix of the run folder")
    args = parser.parse_args()
    if bool(args.segments) != bool(args.length):
        parser.error("--segments and --length go together")
    if args.gate and (args.segments or args.drain_cap):
        parser.error("--gate checks the core as it is drawn, not a variant")
    try:
        site = Site("vco_noise", args.corner, args.tag)
        band, vctrl = LOCK_POINTS.get(site.name, (None, None))
        band = band if args.band is None else args.band
        vctrl = vctrl if args.vctrl is None else args.vctrl
        if band is None or vctrl is None:
            raise BenchError(f"no lock point known at {site.name}: give --band and --vctrl")
        log(NOTE)
        result = oscillator_noise(site, band, vctrl, segments=args.segments, length=args.length,
                                  drain_cap=args.drain_cap)
        figures = {"f0_ghz": result.f0 / 1e9, "pn_10k_dbc": result.at(1e4), "pn_100k_dbc": result.at(1e5),
                   "pn_1m_dbc": result.at(1e6), "pn_10m_dbc": result.at(1e7)}
        for name in result.sources:
            figures[f"pn_1m_{name}_dbc"] = result.source_at(name, 1e6)
            figures[f"pn_10k_{name}_dbc"] = result.source_at(name, 1e4)
        cpu = result.cpu_seconds
        if not args.no_twin:
            twin = oscillator_noise(site, band, vctrl, shorted=True)
            for name in twin.sources:
                figures[f"twin_pn_10k_{name}_dbc"] = twin.source_at(name, 1e4)
            figures.update({"twin_pn_10k_dbc": twin.at(1e4), "twin_pn_1m_dbc": twin.at(1e6),
                            "pn_10k_vs_twin_db": result.at(1e4) - twin.at(1e4),
                            "pn_1m_vs_twin_db": result.at(1e6) - twin.at(1e6)})
            cpu += twin.cpu_seconds
        if args.gate:
            runs = [("", False)] + ([] if args.no_twin else [("twin_", True)])
            for prefix, shorted in runs:
                check = gate_check(site, band, vctrl, shorted=shorted)
                oscillator = twin if shorted else result
                for kind in check.sensitivity:
                    figures[f"{prefix}gate_{kind}_mhz_per_v"] = check.sensitivity[kind] / 1e6
                    figures[f"{prefix}gate_pn_10k_{kind}_dbc"] = check.flicker_at(kind, 1e4)
                    figures[f"{prefix}current_{kind}_khz_per_ua"] = check.current_sensitivity[kind] / 1e9
                    figures[f"{prefix}isf_{kind}_khz_per_ua"] = check.predicted(oscillator, kind) / 1e9
                cpu += check.cpu_seconds
        figures.update({"band": band, "vctrl_v": vctrl, "cpu_s": cpu})
    except (BenchError, measure.MeasureError, isf.IsfError) as error:
        log(f"vco_noise bench failed: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
