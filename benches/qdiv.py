#!/usr/bin/env python3
"""Quadrature spacing of qdiv, driven at 4.0 GHz through the oscillator buffer and loaded as in the output path."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider  # noqa: E402
from benches.dcc import last_point  # noqa: E402
from benches.loop_setup import ic_lines  # noqa: E402
from benches.site import ROOT, TRANSIENT, BenchError, Site, log, report  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

DRIVE_HZ = 4.0e9
STEPS_PER_CYCLE = 200
# The ac-coupled gates of the buffer and of qdiv's tails and the bias block's outputs still move after
# 20 ns. At tt a 12 ns run gave 0.14 ps more quadrature error than a 36 ns run, and a 24 ns run 0.01 ps.
# The first 22 ns therefore run at 50 steps a cycle on the deck without the correctors and their loads,
# which cost three quarters of the full deck and reach qdiv only through the converters, and the full
# deck then takes over the state at the full step.
PRESETTLE = 22e-9
PRESETTLE_STEPS_PER_CYCLE = 50
SETTLE = 1.5e-9
OUTPUT_CYCLES = 4
DRIFT_LIMIT = 0.1e-12
STOP_MARGIN_CYCLES = 1.5

# the divides verdict of the qdiv block bench
RATIO = 2
RATIO_TOLERANCE = 0.01
MIN_SWING = 0.2

# highest dividing frequency: a coarse climb from the drive frequency, then halving the last step;
# ratio and swing need neither the fine step nor the long settling of the quadrature figure
SWEEP_STEPS_PER_CYCLE = 50
SWEEP_SETTLE = 4e-9
SWEEP_STEP_HZ = 0.5e9
SWEEP_TOP_HZ = 12.0e9
SWEEP_HALVINGS = 3

# the leaves this bench needs, taken from ip/ where the netlist does not hold them
LEAVES = ["qdiv", "vco_buf", "c2c", "dcc", "div4_tspc", "bias"]

# the chain beyond the dummy and the TSPC divider does not load qdiv
DROPPED = {"xdiv4_static", "xload_fb_n", "xload_fb_p", "cw_fb"}

# the first run stops at the converters' outputs
PRESETTLE_DROPPED = DROPPED | {"xdcc_i", "xdcc_q", "xdiv4_tspc", "xdiv4_dummy", "xload_i", "xload_ib", "xload_q",
                               "xload_qb", "cw_div500", "cw_clk_i", "cw_clk_ib", "cw_clk_q", "cw_clk_qb"}

QDIV_PORTS = {"cp": "vco_p", "cn": "vco_n", "ip": "i_p", "in": "i_n", "qp": "q_p", "qn": "q_n",
              "ib_div": "ib_div", "vdd": "vdd", "vss": "vss"}

VECTORS = {"tank_diff": "v(tp)-v(tn)", "clock_diff": "v(vco_p)-v(vco_n)", "i_diff": "v(i_p)-v(i_n)", "q_diff": "v(q_p)-v(q_n)",
           "i_p": "v(i_p)", "q_p": "v(q_p)"}


def statements(text):
    """SPICE statements of a netlist text, each with its continuation lines."""
    found = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and found:
            found[-1] += "\n" + line
        else:
            found.append(line)
    return found


def subcircuits(text):
    """Ports of every subcircuit defined in a netlist, by lower-case name."""
    found = {}
    for statement in statements(text):
        words = re.sub(r"\n\s*\+", " ", statement).split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word and ":" not in word]
    return found


def qdiv_instance(ports):
    if sorted(ports) != sorted(QDIV_PORTS):
        raise BenchError(f"qdiv in the netlist has ports {' '.join(ports)}, expected {' '.join(QDIV_PORTS)}")
    return "xqdiv " + " ".join(QDIV_PORTS[port] for port in ports) + " qdiv"


def chain(ports, dropped=DROPPED):
    """The output path of the divider bench up to the TSPC dividers, qdiv wired by its port names."""
    kept = []
    for statement in statements(divider.CHAIN_NETLIST):
        name = statement.split()[0].lower() if statement.strip() else ""
        if name == "xqdiv":
            kept.append(qdiv_instance(ports))
        elif name not in dropped:
            kept.append(statement)
    return "\n".join(kept)


def initial_conditions(vdd):
    conditions = divider.initial_conditions(vdd).split()
    return " ".join(item for item in conditions if not item.startswith("v(xdiv4_static."))


class Bench:
    """Deck and measures of one corner and sample, on one netlist."""

    def __init__(self, site):
        self.site = site
        text = site.netlist.read_text(errors="replace")
        held = subcircuits(text)
        if "qdiv" not in held:
            raise BenchError(f"{site.netlist} holds no qdiv")
        self.ports = held["qdiv"]
        self.extra = [f"ip/{leaf}.sp" for leaf in LEAVES if leaf not in held]
        for path in self.extra:
            if not (ROOT / path).is_file():
                raise BenchError(f"{path} is missing")

    def deck(self, frequency, stop, data, steps=STEPS_PER_CYCLE, dropped=DROPPED, state=None, raw=None):
        """One transient from the initial conditions, or from a state given by node.

        With raw, every node is saved over the last step only and written there.
        """
        site = self.site
        step = 1 / (steps * frequency)
        lets = "\n".join(f"let {name} = {expression}" for name, expression in VECTORS.items())
        if state is None:
            # the symmetric loop would stay at its balance point, so each latch pair starts apart
            start = f".ic {initial_conditions(site.vdd)}"
        else:
            start = ic_lines(state)
        return "\n".join([
            f"qdiv quadrature, driven at {frequency / 1e9:.3f} GHz through the oscillator buffer",
            *site.includes(*self.extra),
            divider.AREAS,
            TRANSIENT,
            f"vdd vdd 0 {site.vdd}",
            "vss vss 0 0",
            divider.trim_sources(divider.TRIM_CODE, site.vdd),
            divider.source_front(frequency, site.vdd),
            chain(self.ports, dropped),
            divider.bias_nodeset(site.vdd),
            start,
            "" if raw else ".save v(tp) v(tn) v(vco_p) v(vco_n) v(i_p) v(i_n) v(q_p) v(q_n)",
            ".control",
            "set num_threads=1",
            f"tran {step:.6g} {stop:.6g} {stop - step if raw else 0:.6g} {step:.6g}",
            lets,
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(VECTORS)}",
            f"write {raw}" if raw else "",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, frequency, settle=SETTLE, steps=STEPS_PER_CYCLE, state=None):
        stop = settle + (OUTPUT_CYCLES + STOP_MARGIN_CYCLES) * RATIO / frequency
        return divider.run(self.site, name, self.deck(frequency, stop, f"{name}.txt", steps, state=state),
                           f"{name}.txt")

    def presettle(self, frequency, length=PRESETTLE):
        """Node voltages after a run of the smaller deck at the coarse step, a whole number of input periods long."""
        cycles = round(length * frequency)
        stop = cycles / frequency
        deck = self.deck(frequency, stop, "presettle.txt", PRESETTLE_STEPS_PER_CYCLE, PRESETTLE_DROPPED,
                         raw="presettle.raw")
        path = self.site.dir / "presettle.raw"
        path.unlink(missing_ok=True)
        divider.run(self.site, "presettle", deck, "presettle.txt")
        if not path.is_file():
            raise BenchError("the presettling run wrote no raw file")
        end, state = last_point(path)
        path.unlink()
        if abs(end - stop) > 0.5 / (PRESETTLE_STEPS_PER_CYCLE * frequency):
            raise BenchError(f"the presettling run ended at {end:.4e} s, not {stop:.4e} s")
        return state

    def measured(self, frequency=DRIVE_HZ):
        return self.simulate("qdiv_4g0", frequency, state=self.presettle(frequency))


def settled_crossings(waves, settle):
    return tuple(measure.edges_between(edges, settle) for edges in
                 measure.quadrature_crossings(waves["time"], waves["i_diff"], waves["q_diff"]))


def division(waves, crossings, frequency, settle):
    """Ratio and swing a side of I and Q; fails as the qdiv block bench's divides verdict does."""
    table = measure.quadrature_cycles(*crossings, OUTPUT_CYCLES)
    time = waves["time"]
    inputs = measure.edges_between(measure.crossings(time, waves["tank_diff"], 0.0), table[0, 0], table[-1, -1])
    ratio = measure.mean_frequency(inputs) / measure.mean_frequency(table[:, 0])
    late = time >= settle
    swing_i = float(np.ptp(waves["i_p"][late]))
    swing_q = float(np.ptp(waves["q_p"][late]))
    if abs(ratio - RATIO) > RATIO_TOLERANCE:
        raise MeasureError(f"qdiv divides by {ratio:.4f} at {frequency / 1e9:.3f} GHz")
    if min(swing_i, swing_q) < MIN_SWING:
        raise MeasureError(f"qdiv swings {swing_i:.3f} V (I) and {swing_q:.3f} V (Q) a side at "
                           f"{frequency / 1e9:.3f} GHz, below {MIN_SWING} V")
    return {"ratio": ratio, "swing_i_v": swing_i, "swing_q_v": swing_q}


def clock_high_error(waves, start, stop):
    """Mean time that the buffer's output (qdiv's clock) spends high, less half its mean period.

    The master switches on the rising clock and the slave on the falling one, so this
    error moves Q against I and shows in the crossing intervals as +, -, +, -.
    """
    time = waves["time"]
    rising = measure.edges_between(measure.crossings(time, waves["clock_diff"], 0.0), start, stop)
    falling = measure.crossings(time, waves["clock_diff"], 0.0, rising=False)
    falling = falling[falling > rising[0]][:len(rising)]
    if len(rising) < 3 or len(falling) != len(rising) or np.any(falling >= np.append(rising[1:], np.inf)):
        raise MeasureError("the buffer output's crossings do not alternate")
    return float(np.mean(falling - rising) - 0.5 / measure.mean_frequency(rising))


def figures_of(waves, frequency):
    """Quadrature error of one run, with the divides checks and a check that the intervals have settled."""
    crossings = settled_crossings(waves, SETTLE)
    checks = division(waves, crossings, frequency, SETTLE)
    intervals, period = measure.quadrature_intervals(*crossings, OUTPUT_CYCLES)
    drift = measure.quadrature_drift(*crossings, OUTPUT_CYCLES)
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"the crossing intervals still move by {drift * 1e12:.3f} ps over {OUTPUT_CYCLES} cycles")
    figures = {"quad_error_ps": measure.quadrature_error(*crossings, OUTPUT_CYCLES) * 1e12,
               "drift_ps": drift * 1e12,
               "output_period_ps": period * 1e12,
               **checks}
    table = measure.quadrature_cycles(*crossings, OUTPUT_CYCLES)
    figures["clock_high_error_ps"] = clock_high_error(waves, table[0, 0], table[-1, -1]) * 1e12
    for number, interval in enumerate(intervals, start=1):
        figures[f"interval{number}_less_quarter_ps"] = (interval - period / 4) * 1e12
    return figures


def divides(bench, frequency):
    """Whether qdiv divides with a usable swing at one input frequency; a failed simulation still fails the bench."""
    name = f"sweep_{frequency / 1e6:.0f}"
    try:
        waves = bench.simulate(name, frequency, SWEEP_SETTLE, SWEEP_STEPS_PER_CYCLE)
        division(waves, settled_crossings(waves, SWEEP_SETTLE), frequency, SWEEP_SETTLE)
    except MeasureError as error:
        log(f"{name}: does not divide: {error}")
        return False
    log(f"{name}: divides")
    return True


def sweep(bench):
    """Highest input frequency that divides, and the lowest found not to, from DRIVE_HZ up."""
    if not divides(bench, DRIVE_HZ):
        raise MeasureError(f"qdiv does not divide at {DRIVE_HZ / 1e9:.1f} GHz")
    passing, failing = DRIVE_HZ, None
    while failing is None and passing + SWEEP_STEP_HZ <= SWEEP_TOP_HZ + 1:
        trial = passing + SWEEP_STEP_HZ
        if divides(bench, trial):
            passing = trial
        else:
            failing = trial
    if failing is None:
        log(f"qdiv divides up to the top of the sweep, {SWEEP_TOP_HZ / 1e9:.1f} GHz")
        return passing, None
    for _ in range(SWEEP_HALVINGS):
        trial = 0.5 * (passing + failing)
        if divides(bench, trial):
            passing = trial
        else:
            failing = trial
    return passing, failing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, for runs outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample, outside signoff")
    parser.add_argument("--netlist", help="take qdiv (and any other leaf it holds) from this file, outside signoff")
    parser.add_argument("--sweep", action="store_true", help="find the highest input frequency that divides")
    args = parser.parse_args()
    if (args.seed is not None or args.netlist or args.sweep) and not args.corner:
        parser.error("--seed, --netlist and --sweep need --corner")

    def work():
        tag = "_".join(filter(None, ("sweep" if args.sweep else None,
                                     f"from_{Path(args.netlist).parent.name}" if args.netlist else None)))
        site = Site("qdiv", args.corner, tag=tag or None, seed=args.seed)
        if args.netlist:
            site.netlist = Path(args.netlist).resolve()
            if not site.netlist.is_file():
                raise BenchError(f"{site.netlist} is missing")
        bench = Bench(site)
        if args.sweep:
            passing, failing = sweep(bench)
            figures = {"fmax_ghz": passing / 1e9}
            if failing is not None:
                figures["first_fail_ghz"] = failing / 1e9
        else:
            figures = figures_of(bench.measured(), DRIVE_HZ)
        figures["cpu_s"] = site.cpu_total()
        return figures

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
