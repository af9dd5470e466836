#!/usr/bin/env python3
"""Offset of the quadrature sensor over the kit's mismatch, as a skew of clk_q, at each corner and seed."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import corner  # noqa: E402
from benches.site import TRANSIENT, BenchError, log, report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 500e-12
# 20 to 80 % edges of the outputs into the serializer load, as linear ramps of 0 to 100 %
RISE = 43e-12 / 0.6
FALL = 33e-12 / 0.6
START = 100e-12
FRONT_RUN = 3e-9
FRONT_CYCLES = 4
FRONT_SKEW = 2e-12
CTL_PERIOD = 16e-9
VOTES = 3
SPAN = 2e-12
RESOLUTION = 0.01e-12
DECIDE_AT = 3e-9

AREAS = """.func ad_of(w, nf) {0.29*floor((nf+1)/2)*w/nf}
.func as_of(w, nf) {0.29*floor(nf/2+1)*w/nf}
.func pd_of(w, nf) {2*floor((nf+1)/2)*(w/nf+0.29)}
.func ps_of(w, nf) {2*floor(nf/2+1)*(w/nf+0.29)}
"""

CONTROL_CLOCK = """
xctl_n clk clk_ctl_b vss vss sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.15
+ ad={ad_of(1,1)} as={as_of(1,1)} pd={pd_of(1,1)} ps={ps_of(1,1)}
xctl_p clk clk_ctl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 nf=1 l=0.15
+ ad={ad_of(2.4,1)} as={as_of(2.4,1)} pd={pd_of(2.4,1)} ps={ps_of(2.4,1)}
cw_clk clk vss 30f
"""


class Site:
    """Header, run folder and ngspice runs of one corner and seed.

    The decks include ip/qsense.sp alone, because the sensor is not among the leaves of benches/site.py.
    """

    def __init__(self, bench, corner_name, seed=None, folder=None):
        sample = {} if seed is None else {"seed": seed, "mismatch": True}
        self.name = corner_name
        self.vdd = float(corner.corner_table(corner_name)["vdd"])
        tag = None if seed is None else f"seed{seed}"
        self.dir = Path(folder) if folder else ROOT / "build" / "run" / "-".join(filter(None, (bench, corner_name, tag)))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = self.dir / "header.spice"
        self.header.write_text(corner.header(corner_name, **sample))
        kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
        (self.dir / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\n")
        self.cpu = 0.0

    def includes(self, *paths):
        return [f".include {self.header}"] + [f".include {ROOT / path}" for path in paths]

    def run(self, name, deck):
        """Run one deck in the run folder and return its log; an ngspice error line or exit fails the run."""
        path = self.dir / f"{name}.sp"
        path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.dir / f"{name}.log", "w") as out:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT,
                                    env={**os.environ, "SPICE_USERINIT_DIR": str(self.dir)}).returncode
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu += spent
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        for line in text.splitlines():
            lower = line.lower().strip()
            if lower.startswith("error") or "simulation(s) aborted" in lower or "doanalyses" in lower:
                raise BenchError(f"{name}: ngspice says: {line.strip()}")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}")
        log(f"{self.name} {name}: {spent:.1f} s CPU")
        return text


def seeds_of(text):
    """Seeds from a list such as 1-8 or 1,3,5."""
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        seeds += list(range(int(first), int(last or first) + 1))
    return seeds


def clock_sources(vdd, skew="skew"):
    """The four outputs as ideal ramps, rising a quarter period apart, clk_q moved by the skew parameter.

    Ideal sources keep the mismatch of a driver out of the sensor's offset.
    """
    lines = []
    for name, quarter in (("i", 0), ("q", 1), ("ib", 2), ("qb", 3)):
        delay = f"{{{START + quarter * PERIOD / 4:.6g}+{skew}}}" if name == "q" else f"{START + quarter * PERIOD / 4:.6g}"
        high = PERIOD / 2 - RISE / 2 - FALL / 2
        lines.append(f"v_{name} clk_{name} 0 pulse(0 {vdd:.4g} {delay} {RISE:.4g} {FALL:.4g} {high:.4g} {PERIOD:.4g})")
    return "\n".join(lines)


def split_netlist():
    """qsense with its averagers fed from two ports instead of the latches, the same devices in the same order,
    so the kit draws the same mismatch as in the whole sensor."""
    text = (ROOT / "ip" / "qsense.sp").read_text()
    text = text.replace(".subckt qsense clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss",
                        ".subckt qsense_split clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss in_a in_b")
    text = text.replace(".ends qsense", ".ends qsense_split")
    for side in "ab":
        text, count = re.subn(rf"^(Xra1_{side}) off_{side} ", rf"\1 in_{side} ", text, flags=re.M)
        if count != 1:
            raise BenchError(f"the averager of side {side} was not found in ip/qsense.sp")
    return text


def averager_ic(side, value):
    nodes = (f"a1_{side}", f"avg_{side}", f"xra1_{side}.x0.rb", f"xra2_{side}.x0.rb")
    return ".ic " + " ".join(f"v(xdut.{node})={value}" for node in nodes)


def front_deck(site, skews):
    """The whole sensor with its comparator precharged: means of both latch outputs over whole periods."""
    stop = FRONT_RUN
    start = stop - FRONT_CYCLES * PERIOD
    lines = ["qsense front, latch output means", *site.includes("ip/qsense.sp"), AREAS, TRANSIENT,
             ".param skew=0",
             "xdut clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss qsense",
             f"vdd vdd 0 {site.vdd}", "vss vss 0 0", "vclk clk 0 0",
             clock_sources(site.vdd), ".control"]
    for index, skew in enumerate(skews):
        lines += [f"alterparam skew={skew:.6g}", "reset", f"tran 2p {stop:.4g}",
                  "let mean_a = -1", "let mean_b = -1",
                  f"meas tran mean_a avg v(xdut.off_a) from={start:.6g} to={stop:.6g}",
                  f"meas tran mean_b avg v(xdut.off_b) from={start:.6g} to={stop:.6g}",
                  f"echo \"front {index} $&mean_a $&mean_b\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def front_means(site, skews):
    text = site.run("front", front_deck(site, skews))
    means = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("front ") and len(fields) == 4:
            means[int(fields[1])] = (float(fields[2]), float(fields[3]))
    if len(means) != len(skews) or any(value < 0 for pair in means.values() for value in pair):
        raise BenchError("the front deck printed no means")
    return [means[index] for index in range(len(skews))]


def offset_deck(site, common, offset, slope):
    """The comparator on averages set from the front's means, bisecting the skew of clk_q in one deck.

    A trial skew s gives avg_b - avg_a = offset + slope*s, the steady state of the averagers behind the latches.
    Steps -2 and -1 try both ends of the span, the others halve it, and each trial decides by the majority
    of three clock edges, as the controller takes it.
    """
    vdd = site.vdd
    half = CTL_PERIOD / 2
    steps = math.ceil(math.log2(2 * SPAN / RESOLUTION))
    stop = half + (VOTES - 1) * CTL_PERIOD + 0.9 * half
    votes = []
    for sample in range(VOTES):
        at = half + sample * CTL_PERIOD + 0.8 * half
        votes += [
            "  let hit = -1",
            f"  meas tran hit find v(quad_hi) at={at:.4g}",
            "  if hit < 0",
            "    echo \"error: quad_hi not measured\"",
            "  end",
            f"  if hit > {0.2 * vdd:.4g} and hit < {0.8 * vdd:.4g}",
            "    echo \"error: quad_hi undecided\"",
            "  end",
            f"  if hit > {vdd / 2:.4g}",
            "    let votes = votes + 1",
            "  end",
        ]
    return "\n".join([
        "qsense offset, comparator on the front's steady state",
        *site.includes(), split_netlist(), AREAS, TRANSIENT,
        f".param in_a={common:.6g}",
        f".param in_b={common:.6g}",
        "xdut clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss in_a in_b qsense_split",
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        "vi clk_i 0 0", "vq clk_q 0 0", "vib clk_ib 0 0", "vqb clk_qb 0 0",
        "va in_a 0 {in_a}", "vb in_b 0 {in_b}",
        f"vctl clk_ctl_b 0 pulse({vdd:.4g} 0 {half:.4g} 100p 100p {half - 100e-12:.4g} {CTL_PERIOD:.4g})",
        CONTROL_CLOCK,
        "cw_hi quad_hi vss 5f",
        averager_ic("a", "{in_a}"), averager_ic("b", "{in_b}"),
        ".control",
        f"let low = {-SPAN}",
        f"let high = {SPAN}",
        f"foreach step -2 -1 {' '.join(str(k) for k in range(steps))}",
        "  let trial = (low + high)/2",
        "  if $step = -2",
        "    let trial = low",
        "  end",
        "  if $step = -1",
        "    let trial = high",
        "  end",
        f"  let diff = {offset:.6g} + {slope:.6g}*trial",
        f"  let va = {common:.6g} - diff/2",
        f"  let vb = {common:.6g} + diff/2",
        "  alterparam in_a = $&va",
        "  alterparam in_b = $&vb",
        "  reset",
        f"  tran 10p {stop:.4g}",
        "  let votes = 0",
        *votes,
        "  echo \"trial $step $&trial $&votes\"",
        "  if $step = -2 and votes > 1",
        "    echo \"error: quad_hi at the early end\"",
        "  end",
        "  if $step = -1 and votes < 2",
        "    echo \"error: quad_hi low at the late end\"",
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


def sensor_offset(site):
    """Skew of clk_q in seconds at which the decision flips, and the comparator's part of it."""
    (early_a, early_b), (late_a, late_b) = front_means(site, (-FRONT_SKEW, FRONT_SKEW))
    early, late = early_b - early_a, late_b - late_a
    slope = (late - early) / (2 * FRONT_SKEW)
    offset = (late + early) / 2
    if slope <= 0:
        raise BenchError(f"the front's averages do not follow the skew ({slope:.4g} V/s)")
    common = (early_a + early_b + late_a + late_b) / 4
    text = site.run("offset", offset_deck(site, common, offset, slope))
    trip = None
    for line in text.splitlines():
        if line.startswith("trip = "):
            trip = float(line.split("=")[1])
    if trip is None:
        raise BenchError("the offset deck printed no trip point")
    # the front alone would flip at -offset/slope, the rest is the comparator's
    front = -offset / slope
    return trip, trip - front, front, slope


def decision_deck(site, skew, mean_a, mean_b):
    """The whole sensor with its averagers started at the latch means of the same skew, one decision."""
    read = DECIDE_AT + 1.5e-9
    return "\n".join([
        "qsense decision", *site.includes("ip/qsense.sp"), AREAS, TRANSIENT,
        f".param skew={skew:.6g}",
        "xdut clk_i clk_q clk_ib clk_qb clk quad_hi vdd vss qsense",
        f"vdd vdd 0 {site.vdd}", "vss vss 0 0",
        clock_sources(site.vdd),
        f"vctl clk_ctl_b 0 pulse({site.vdd:.4g} 0 {DECIDE_AT:.4g} 100p 100p {CTL_PERIOD / 2:.4g} {CTL_PERIOD:.4g})",
        CONTROL_CLOCK,
        "cw_hi quad_hi vss 5f",
        averager_ic("a", f"{mean_a:.6g}"), averager_ic("b", f"{mean_b:.6g}"),
        ".control",
        f"tran 2p {read + 0.1e-9:.4g}",
        "let hit = -1",
        f"meas tran hit find v(quad_hi) at={read:.4g}",
        "echo \"quad_hi = $&hit\"",
        ".endc", ".end", ""])


def decision(site, skew):
    """quad_hi for clk_q moved by skew (seconds), with the averagers at their steady state."""
    ((mean_a, mean_b),) = front_means(site, (skew,))
    text = site.run("decision", decision_deck(site, skew, mean_a, mean_b))
    found = re.search(r"^quad_hi = (\S+)", text, flags=re.M)
    if not found:
        raise BenchError("the decision deck printed no quad_hi")
    level = float(found.group(1))
    if level < 0 or 0.2 * site.vdd < level < 0.8 * site.vdd:
        raise BenchError(f"quad_hi undecided or not measured ({level:.4g} V)")
    return int(level > site.vdd / 2), mean_b - mean_a


def offset_sweep(corners, seeds):
    figures = {}
    for corner_name in corners:
        values = []
        cpu = 0.0
        for seed in seeds:
            site = Site("qsense_offset", corner_name, seed=seed)
            trip, comparator, front, slope = sensor_offset(site)
            cpu += site.cpu
            values.append((trip, comparator, front))
            print(f"offset_ps_{corner_name}_seed{seed} = {trip * 1e12:.4g}", flush=True)
            print(f"comparator_ps_{corner_name}_seed{seed} = {comparator * 1e12:.4g}", flush=True)
            print(f"front_ps_{corner_name}_seed{seed} = {front * 1e12:.4g}", flush=True)
            print(f"slope_mv_per_ps_{corner_name}_seed{seed} = {slope * 1e-9:.4g}", flush=True)
        values = np.array(values)
        for column, name in enumerate(("offset", "comparator", "front")):
            figures[f"{name}_mean_ps_{corner_name}"] = float(np.mean(values[:, column])) * 1e12
            sigma = float(np.std(values[:, column], ddof=1)) if len(values) > 1 else 0.0
            figures[f"{name}_sigma_ps_{corner_name}"] = sigma * 1e12
        figures[f"offset_worst_ps_{corner_name}"] = float(np.max(np.abs(values[:, 0]))) * 1e12
        figures[f"cpu_s_{corner_name}"] = cpu
        log(f"{corner_name}: {cpu:.0f} s CPU for {len(seeds)} seeds")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot", help="corners of the locked limits, comma-separated")
    parser.add_argument("--seeds", default="1-8", help="mismatch seeds, such as 1-8")
    args = parser.parse_args()
    return report(lambda: offset_sweep(args.corner.split(","), seeds_of(args.seeds)))


if __name__ == "__main__":
    sys.exit(main())
