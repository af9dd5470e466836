#!/usr/bin/env python3
"""Sign-off bench of the control logic's OpenROAD flow, timed one corner a session."""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.site import BenchError, print_figures  # noqa: E402

FLOW = ROOT / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RULES = PDK_ROOT / "sky130A" / "libs.tech" / "openlane"
STAGE = Path("sky130hd") / "pll_ctrl" / "base"

# slow Liberty with the largest RC, fast with the smallest
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

# OpenSTA reports an unconstrained design as a slack of about 1e30
SLACK_LIMIT_NS = 1.0e3


def log(text):
    print(f"flow bench: {text}", file=sys.stderr, flush=True)


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "flow" if base else ROOT / "build" / "flow"
    return folder.resolve()


def read_slacks(text):
    """{'setup': ns, 'hold': ns} from the lines that timing.tcl prints."""
    slacks = {}
    for kind in ("setup", "hold"):
        lines = [line for line in text.splitlines() if line.startswith(f"{kind}_slack_ns")]
        if len(lines) != 1:
            raise BenchError(f"{kind}_slack_ns printed {len(lines)} times, not once")
        match = re.fullmatch(rf"{kind}_slack_ns (\S+)", lines[0].strip())
        if not match:
            raise BenchError(f"unreadable line: {lines[0]!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"unreadable line: {lines[0]!r}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise BenchError(f"{kind} slack {match.group(1)} ns: no constrained path")
        slacks[kind] = value
    return slacks


def read_route_violations(text):
    """Violations left when the detailed router last finished, from its log."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.startswith("[INFO DRT-0198] Complete detail routing.")]
    if not ends:
        raise BenchError("the detailed router's log has no end of routing")
    start = ends[-2] + 1 if len(ends) > 1 else 0
    count = None
    for line in lines[start:ends[-1]]:
        if "DRT-0199" not in line:
            continue
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not match:
            raise BenchError(f"unreadable count of violations: {line.strip()!r}")
        count = int(match.group(1))
    if count is None:
        raise BenchError("the detailed router's log gives no count of violations")
    return count


def read_unconstrained(text):
    """Lines of check_setup -verbose; every one is a warning."""
    return [line for line in text.splitlines() if line.strip()]


def run(command, log_path, env=None, cwd=None):
    with open(log_path, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status:
        tail = "".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise BenchError(f"{command[0]} exited with {status} ({log_path}):\n{tail}")
    return log_path.read_text(errors="replace")


def run_flow(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # sign-off runs other benches beside this one, so the flow takes two cores unless told
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    run(["sh", str(FLOW / "run.sh"), str(folder / "orfs")], folder / "flow.log", env=env)


def time_corner(folder, name):
    liberty, rules = CORNERS[name]
    corner = folder / "timing" / name
    corner.mkdir(parents=True, exist_ok=True)
    results = folder / "orfs" / "results" / STAGE
    paths = {
        "FLOW_ODB": results / "6_final.odb",
        "FLOW_LIB": LIBERTY / liberty,
        "FLOW_RCX": RULES / rules,
        "FLOW_SDC": FLOW / "pll_ctrl.sdc",
    }
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    env = dict(os.environ, **{key: str(path) for key, path in paths.items()}, FLOW_OUT=str(corner))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
               corner / "openroad.log", env=env, cwd=corner)
    slacks = read_slacks(text)
    report = corner / "check_setup.rpt"
    if not report.is_file():
        raise BenchError(f"{report} is missing")
    warnings = read_unconstrained(report.read_text())
    if warnings:
        raise BenchError(f"check_setup at {name}:\n" + "\n".join(warnings[:20]))
    return slacks


def main():
    folder = work_dir()
    wall = time.monotonic()
    try:
        run_flow(folder)
        route_log = folder / "orfs" / "logs" / STAGE / "5_2_route.log"
        if not route_log.is_file():
            raise BenchError(f"{route_log} is missing")
        violations = read_route_violations(route_log.read_text(errors="replace"))
        figures = {}
        for name in CORNERS:
            slacks = time_corner(folder, name)
            figures[f"setup_slack_{name}_ns"] = slacks["setup"]
            figures[f"hold_slack_{name}_ns"] = slacks["hold"]
    except BenchError as error:
        log(str(error))
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{usage.ru_utime + usage.ru_stime:.0f} CPU seconds, {time.monotonic() - wall:.0f} s wall")
    print_figures({**figures, "route_violations": violations})
    return 0


if __name__ == "__main__":
    sys.exit(main())
