import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="coldstart_tt" time="1.0"/>
<testcase name="drift_loses_lock" time="1.0"><failure message="lock held"/></testcase>
<testcase name="registers" time="1.0"><error message="crash"/></testcase>
<testcase name="pump_disabled" time="1.0"><skipped/></testcase>
</testsuite></testsuites>
"""


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_results_mark_failures_errors_and_skips(tmp_path):
    outcome = run.read_results(write(tmp_path, RESULTS))
    assert outcome == {"coldstart_tt": True, "drift_loses_lock": False, "registers": False, "pump_disabled": False}


def test_missing_and_failed_cases_both_count():
    outcome = {"a": True, "b": False}
    assert run.count_failures(["a", "b", "c"], outcome) == 2
    assert run.count_failures(["a"], outcome) == 0
    assert run.count_failures(["c", "a"], {}) == 2


def test_garbled_results_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_results(write(tmp_path, "<testsuites><testcase name="))


def test_missing_results_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "none.xml")


def test_reset_count_read_once():
    assert run.read_unknowns("unknown outputs 000000000001 with reset held\nunknown_outputs = 1\n") == 1
    assert run.read_unknowns("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_reset_count_missing_or_garbled_fails(text):
    with pytest.raises(run.BenchError):
        run.read_unknowns(text)
