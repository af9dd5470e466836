#!/usr/bin/env python3
"""Oscillator phase noise against the drain resistor, with and without added drain capacitance (estimates)."""
import argparse
import json
import os
import subprocess
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import vco, vco_noise  # noqa: E402
from benches.site import ROOT, BenchError, Site, log, print_figures  # noqa: E402
from model import isf, measure  # noqa: E402

# nFET side as (segments in parallel, length in um) of res_high_po_5p73; the pFET side has twice the segments.
# 0.5 um is the kit's shortest segment, so the values below 100 ohm are parallel segments.
POINTS = ((0, None), (4, 0.5), (2, 0.5), (2, 1.36), (1, 0.5), (1, 1.36), (1, 2.24), (1, 4.0), (1, 5.8))

# MIM square side in um, about 100 fF on each nFET drain and 200 fF on each pFET drain at tt
DRAIN_CAP_SIDE = 7.07
MIM_DENSITY_FF = 2.0

# res_high_po at tt
HEAD_OHMS = 345.8312 / (5.73 + 0.1558)
SHEET_OHMS = 325.0
WIDTH = 5.73
LENGTH_EXTENSION = 0.247

WORKERS = 2
COLUMNS = 11
NOTES = ROOT / "doc" / "notes" / "drain_sweep.md"
PLOT = ROOT / "doc" / "plots" / "drain_sweep.png"
TABLE_START = "<!-- sweep table -->"
TABLE_END = "<!-- end of sweep table -->"
SOURCES = ("benches/drain_sweep.py", "benches/vco_noise.py", "benches/vco.py", "benches/site.py", "model", "ip",
           "coil")


def nominal_ohms(count, length):
    if not count:
        return 0.0
    return (HEAD_OHMS + SHEET_OHMS * (length + LENGTH_EXTENSION) / WIDTH) / count


def drain_cap_ff(side):
    return MIM_DENSITY_FF * side * side if side else 0.0


def point_tag(count, length, side):
    return f"r{count}x{length or 0}" + (f"c{side}" if side else "")


def one_point(corner, band, vctrl, count, length, side):
    """One sweep point in its own run folder, as a table row; a failure is a row too."""
    row = {"ohms": nominal_ohms(count, length), "count": count, "length": length,
           "cap_ff": drain_cap_ff(side), "status": "ok"}
    try:
        site = Site("drain_sweep", corner, tag=point_tag(count, length, side))
        result = vco_noise.oscillator_noise(site, band, vctrl, shorted=not count, tag="point",
                                            segments=count or None, length=length, drain_cap=side)
        row.update(f0_ghz=result.f0 / 1e9, amplitude_v=result.amplitude, pn_10k=result.at(1e4),
                   pn_100k=result.at(1e5), pn_1m=result.at(1e6), cpu_s=result.cpu_seconds,
                   worst_10k=max(result.sources, key=lambda name: result.source_at(name, 1e4)),
                   parts_10k={name: result.source_at(name, 1e4) for name in result.sources},
                   parts_1m={name: result.source_at(name, 1e6) for name in result.sources})
    except (BenchError, isf.IsfError, measure.MeasureError) as error:
        row["status"] = f"failed: {error}"
    except Exception:
        row["status"] = "failed: " + traceback.format_exc().strip().splitlines()[-1]
    return row


def table(rows):
    lines = ["| R, nFET side (Ω) | segments × length (µm) | added C, nFET drain (fF) | f0 (GHz) | "
             "amplitude (V) | L(10 kHz) (dBc/Hz) | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | "
             "largest source at 10 kHz | CPU (s) | status |",
             "|" + "---|" * COLUMNS]
    for row in rows:
        shape = "shorted" if not row["count"] else f"{row['count']} × {row['length']}"
        if row["status"] == "ok":
            figures = (f"{row['f0_ghz']:.4f} | {row['amplitude_v']:.3f} | {row['pn_10k']:.1f} | "
                       f"{row['pn_100k']:.1f} | {row['pn_1m']:.1f} | {row['worst_10k']} | {row['cpu_s']:.0f}")
        else:
            figures = " | ".join(["-"] * 7)
        status = " ".join(row["status"].replace("|", "/").split())
        lines.append(f"| {row['ohms']:.0f} | {shape} | {row['cap_ff']:.0f} | {figures} | {status} |")
    return "\n".join(lines)


def write_table(rows, corner, band, vctrl, commit):
    """Replace the table in the notes, keeping the text around it."""
    text = NOTES.read_text() if NOTES.is_file() else ""
    if TABLE_START not in text or TABLE_END not in text:
        raise BenchError(f"{NOTES.name} has no sweep table markers")
    head, rest = text.split(TABLE_START, 1)
    _, tail = rest.split(TABLE_END, 1)
    caption = (f"Sweep at {corner}, band {band}, vctrl {vctrl:.3f} V, from commit {commit} "
               f"(`python3 benches/drain_sweep.py --corner {corner}`).")
    NOTES.write_text(f"{head}{TABLE_START}\n{caption}\n\n{table(rows)}\n{TABLE_END}{tail}")


def variant_site(bench, corner, count, length):
    """A run folder whose leaf netlist holds the core with the nFET drain resistor given, under its own name."""
    site = Site(bench, corner, tag=point_tag(count, length, None))
    text = site.netlist.read_text()
    core = vco_noise.subcircuit(text, "vco_core")
    site.netlist.write_text(text.replace(core, vco_noise.core_variant(core, "vco_core", segments=count,
                                                                       length=length).rstrip("\n")))
    if "xrd_" not in site.netlist.read_text():
        raise BenchError("the checked core has no resized drain resistors")
    return site


def core_check(corner, count, length):
    """The oscillator bench's tuning, amplitude and power figures with the nFET drain resistor given."""
    site = variant_site("drain_check", corner, count, length)
    low, mid, high = vco.force_voltages(site.vdd)
    curves = vco.tuning_curves(site, vco.BANDS, vco.control_points(site.vdd))
    freqs = [point[1] for curve in curves.values() for point in curve]
    amplitudes = [point[2] for curve in curves.values() for point in (curve[0], curve[-1])]
    slopes = [slope for curve in curves.values() for slope in vco.local_kvco(curve, low, high)]
    band, vctrl = vco.lock_point(curves, mid)
    nominal, static, power = vco.static_pushing(site, band, vctrl)
    return {"ohms": nominal_ohms(count, length), "f_low_ghz": min(freqs) / 1e9, "f_high_ghz": max(freqs) / 1e9,
            "overlap_steps": vco.overlap_steps(curves, mid), "reach_steps": vco.reach_steps(curves, mid),
            "amplitude_min_v": min(amplitudes), "band31_low_amplitude_v": curves[31][0][2],
            "kvco_min_mhz_per_v": min(slopes) / 1e6, "kvco_max_mhz_per_v": max(slopes) / 1e6,
            "lock_band": band, "lock_vctrl_v": vctrl, "pushing_static_mhz_per_v": static / 1e6,
            "power_mw": power * 1e3, "cpu_s": site.cpu_total()}


def point_noise(corner, band, vctrl, count, length, kicks):
    """Phase noise of one drain resistor at band and vctrl, with the kick count given."""
    site = Site("drain_noise", corner, tag=f"{point_tag(count, length, None)}k{kicks}")
    result = vco_noise.oscillator_noise(site, band, vctrl, shorted=not count, tag="point", segments=count or None,
                                        length=length, kicks=kicks)
    figures = {"ohms": nominal_ohms(count, length), "band": band, "vctrl_v": vctrl, "kicks": kicks,
               "f0_ghz": result.f0 / 1e9, "amplitude_v": result.amplitude, "pn_10k_dbc": result.at(1e4),
               "pn_100k_dbc": result.at(1e5), "pn_1m_dbc": result.at(1e6)}
    for name in result.sources:
        figures[f"pn_10k_{name}_dbc"] = result.source_at(name, 1e4)
        figures[f"pn_1m_{name}_dbc"] = result.source_at(name, 1e6)
    figures["cpu_s"] = result.cpu_seconds
    return figures


def gate_check(corner, band, vctrl, count, length):
    """The noise bench's gate-offset cross-check of the switches' flicker with the nFET drain resistor given."""
    site = variant_site("drain_gate", corner, count, length)
    result = vco_noise.oscillator_noise(site, band, vctrl)
    check = vco_noise.gate_check(site, band, vctrl)
    figures = {"ohms": nominal_ohms(count, length), "band": band, "vctrl_v": vctrl, "f0_ghz": check.f0 / 1e9}
    for kind in check.sensitivity:
        figures[f"gate_{kind}_mhz_per_v"] = check.sensitivity[kind] / 1e6
        figures[f"gate_pn_10k_{kind}_dbc"] = check.flicker_at(kind, 1e4)
        figures[f"isf_pn_10k_{kind}_dbc"] = result.source_at(kind, 1e4)
        figures[f"current_{kind}_khz_per_ua"] = check.current_sensitivity[kind] / 1e9
        figures[f"isf_{kind}_khz_per_ua"] = check.predicted(result, kind) / 1e9
    figures["cpu_s"] = result.cpu_seconds + check.cpu_seconds
    return figures


def report(work):
    try:
        figures = work()
    except (BenchError, isf.IsfError, measure.MeasureError) as error:
        log(f"drain check failed: {error}")
        return 1
    print_figures(figures)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--check", nargs=2, metavar=("SEGMENTS", "LENGTH"),
                        help="run the oscillator bench's figures on one drain resistor instead of the sweep")
    parser.add_argument("--noise", nargs=2, metavar=("SEGMENTS", "LENGTH"),
                        help="run the phase noise of one drain resistor instead of the sweep")
    parser.add_argument("--gate", nargs=2, metavar=("SEGMENTS", "LENGTH"),
                        help="run the gate-offset check of one drain resistor instead of the sweep")
    parser.add_argument("--kicks", type=int, default=vco_noise.KICKS)
    args = parser.parse_args()
    if args.check:
        return report(lambda: core_check(args.corner, int(args.check[0]), float(args.check[1])))
    lock = vco_noise.LOCK_POINTS.get(args.corner)
    band = args.band if args.band is not None else (lock[0] if lock else None)
    vctrl = args.vctrl if args.vctrl is not None else (lock[1] if lock else None)
    if band is None or vctrl is None:
        log(f"no lock point known at {args.corner}: give --band and --vctrl")
        return 1
    if args.gate:
        return report(lambda: gate_check(args.corner, band, vctrl, int(args.gate[0]), float(args.gate[1])))
    if args.noise:
        log(vco_noise.NOTE)
        return report(lambda: point_noise(args.corner, band, vctrl, int(args.noise[0]), float(args.noise[1]),
                                          args.kicks))
    log(vco_noise.NOTE)

    jobs = [(args.corner, band, vctrl, count, length, side)
            for side in (None, DRAIN_CAP_SIDE) for count, length in POINTS]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(one_point, *zip(*jobs)))
    record = ROOT / "build" / "run" / f"drain_sweep-{args.corner}.json"
    record.write_text(json.dumps(rows, indent=1))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                             text=True).stdout.split("\n")
    changed = sorted({line[3:] for line in changed if line.strip()})
    if changed:
        commit += " with local changes to " + ", ".join(changed)
    print(table(rows))
    try:
        write_table(rows, args.corner, band, vctrl, commit)
    except BenchError as error:
        log(str(error))
        return 1
    plotter = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "drain_sweep.py"), str(NOTES), str(PLOT)],
                             env=dict(os.environ))
    failed = [row for row in rows if row["status"] != "ok"]
    if failed or plotter.returncode:
        log(f"{len(failed)} of {len(rows)} points failed" + (", and the plot" if plotter.returncode else ""))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
