#!/usr/bin/env python3
"""Sign-off bench of the control logic around the model, with its reset test."""
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"
SEED = 1

# the runner hands its own sys.path to the simulator's Python
for _path in (str(TB), str(ROOT)):
    if _path not in sys.path:
        sys.path.insert(0, _path)


class BenchError(Exception):
    pass


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "logic" if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return files


def build_bench(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=sources() + [TB / "pll_ctrl_tb.sv"], hdl_toplevel="pll_ctrl_tb", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    return runner, build


def run_bench(folder, module="test_pll_ctrl", extra_env=None, testcase=None, seed=SEED):
    """Runs the cocotb module; returns {case: passed} from its results file."""
    runner, build = build_bench(folder)
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel="pll_ctrl_tb", build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=seed, extra_env=extra_env or {}, testcase=testcase,
                    log_file=folder / f"{module}.log")
    except SystemExit as error:
        raise BenchError(f"the simulation of {module} did not run: {error}") from None
    return read_results(results)


def read_results(path):
    """{case: passed} from a cocotb results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        outcome[name] = all(case.find(mark) is None for mark in ("failure", "error", "skipped"))
    return outcome


def count_failures(expected, outcome):
    """Expected cases that failed or did not run."""
    return sum(1 for name in expected if outcome.get(name) is not True)


def read_unknowns(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test did not print its count once")
    return int(found[0])


def bench_failures(folder):
    import test_pll_ctrl

    expected = test_pll_ctrl.CASE_NAMES
    outcome = run_bench(folder)
    for name in expected:
        passed = outcome.get(name)
        state = "passed" if passed else ("failed" if passed is False else "did not run")
        print(f"logic bench: {name} {state}", file=sys.stderr)
    return count_failures(expected, outcome)


def reset_unknowns(folder):
    commands = folder / "reset_cmds.f"
    commands.write_text("+timescale+1ps/1ps\n")
    image = folder / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-o", str(image),
                                  "-s", "pll_ctrl_reset_test", *map(str, sources()), str(TB / "reset_test.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode:
        raise BenchError(f"the reset test did not compile:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode:
        raise BenchError(f"the reset test did not finish ({folder / 'reset_test.log'})")
    return read_unknowns(simulation.stdout)


def main():
    folder = work_dir()
    try:
        failures = bench_failures(folder)
        unknowns = reset_unknowns(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
