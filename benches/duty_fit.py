"""Duty cycle and Q delay of every trim code at both ends of the temperature range, for model/trims.py."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import corner  # noqa: E402
from model.trims import CODES, TrimTable  # noqa: E402

CORNERS = ("tt", "ff")
TEMPERATURES = (-40, 125)
VDD = 1.71
PASSIVES = "low"
DECKS = ("dcc", "qdelay")
RUN = ROOT / "build" / "run" / "duty-fit"
TABLE = ROOT / "tests" / "cases" / "duty_temperature.json"
INPUTS = ["ip", "benches/blocks", "benches/corner.py"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")

# each table row and the deck line it is read from
ROWS = {
    ("dcc", "out"): "code_duty_out_pct_{code}",
    ("dcc", "outb"): "code_duty_outb_pct_{code}",
    ("qdelay", "rise"): "code_delay_rise_ps_{code}",
}


def folder_of(deck, process, temp):
    return RUN / f"{deck}-{process}_{temp}c"


def source_of():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT, capture_output=True,
                             text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise SystemExit(f"git could not name the tree: {commit.stderr.strip() or changed.stderr.strip()}")
    return commit.stdout.strip() + ("+local" if changed.stdout.strip() else "")


def run_deck(deck, process, temp):
    folder = folder_of(deck, process, temp)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("status", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "header.spice").write_text(corner.crossing_header(process, VDD, temp, PASSIVES, PASSIVES))
    kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not kit_init.is_file():
        raise SystemExit(f"kit spinit {kit_init} not found")
    (folder / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\n")
    with open(folder / "run.log", "w") as out:
        try:
            process_handle = subprocess.Popen(["ngspice", "-b", str(ROOT / "benches" / "blocks" / f"{deck}.sp")],
                                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        except FileNotFoundError:
            raise SystemExit("ngspice not found") from None
        _, code, usage = os.wait4(process_handle.pid, 0)
    status = os.waitstatus_to_exitcode(code)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "status").write_text(f"{status} {cpu:.1f}\n")
    print(f"{deck} {process} {temp} C: exit {status}, {cpu:.1f} CPU s", flush=True)
    return status, cpu


def read_deck(deck, process, temp):
    """Each row's 32 figures from a run's log, or SystemExit naming what is wrong."""
    folder = folder_of(deck, process, temp)
    where = f"{deck} at {process}, {temp} C ({folder.relative_to(ROOT)})"
    try:
        fields = (folder / "status").read_text().split()
        status, cpu = int(fields[0]), float(fields[1])
        text = (folder / "run.log").read_text(errors="replace")
    except (OSError, IndexError, ValueError) as error:
        raise SystemExit(f"{where}: no finished run ({error})") from None
    if status != 0:
        raise SystemExit(f"{where}: ngspice exit {status}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SystemExit(f"{where}: {errors[0]}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or not match.group(1).startswith("code_"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SystemExit(f"{where}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SystemExit(f"{where}: {line.strip()!r} is not finite")
        figures[match.group(1)] = value

    rows = {}
    for (row_deck, row), pattern in ROWS.items():
        if row_deck != deck:
            continue
        names = [pattern.format(code=code) for code in range(CODES)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SystemExit(f"{where}: {len(missing)} figures missing, first {missing[0]}")
        rows[row] = [figures[name] for name in names]
    return rows, cpu


def table_of(results, source, cpu):
    duty = {process: {output: [results["dcc", process, temp][output] for temp in TEMPERATURES]
                      for output in ("out", "outb")} for process in CORNERS}
    delay = {process: [results["qdelay", process, temp]["rise"] for temp in TEMPERATURES] for process in CORNERS}
    return {
        "generator": "make duty-fit (benches/duty_fit.py), generated, do not edit",
        "decks": {
            "duty_pct": "benches/blocks/dcc.sp, out with trim counted and trimb at 16, outb with trimb counted "
                        "and trim at 16, each code on its second cycle",
            "qdelay_ps": "benches/blocks/qdelay.sp, rising delay from the converter's output to qdelay's out "
                         "at vdd/2, each code on its second cycle",
        },
        "conditions": {
            "processes": list(CORNERS),
            "vdd": VDD,
            "res": PASSIVES,
            "cap": PASSIVES,
            "netlist": "schematic",
            "source": source,
            "spinit": "kit spinit, set num_threads=1",
        },
        "cpu_s": cpu,
        "temperatures": list(TEMPERATURES),
        "duty_pct": duty,
        "qdelay_ps": delay,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-logs", action="store_true", help="no runs, the table is rebuilt from the logs")
    parser.add_argument("--output", type=Path, default=TABLE)
    args = parser.parse_args()

    source = source_of()
    runs = [(deck, process, temp) for process in CORNERS for temp in TEMPERATURES for deck in DECKS]
    if not args.from_logs:
        for deck, process, temp in runs:
            run_deck(deck, process, temp)
        (RUN / "source").write_text(source + "\n")
    else:
        try:
            source = (RUN / "source").read_text().strip()
        except OSError as error:
            raise SystemExit(f"no source of the runs: {error}") from None

    results, cpu = {}, {}
    for deck, process, temp in runs:
        results[deck, process, temp], cpu[f"{deck}_{process}_{temp}c"] = read_deck(deck, process, temp)
    record = table_of(results, source, cpu)
    TrimTable(record)

    args.output.write_text(json.dumps(record, indent=1) + "\n")
    total = sum(cpu.values())
    print(f"wrote {args.output.relative_to(ROOT) if args.output.is_relative_to(ROOT) else args.output}, "
          f"{len(runs)} runs, {total:.1f} CPU s")


if __name__ == "__main__":
    main()
