import pytest

from benches import flow
from benches.site import BenchError


def route_log(*runs):
    """A detailed router's log with one run of iterations for each list of counts."""
    lines = ["[INFO DRT-0194] Start detail routing."]
    for counts in runs:
        for number, count in enumerate(counts):
            lines += [f"    Completing 100% with {count} violations.",
                      f"[INFO DRT-0199]   Number of violations = {count}.",
                      f"[INFO DRT-0195] Start {number + 1}th optimization iteration."]
        lines += ["Total wire length = 72757 um.", "[INFO DRT-0198] Complete detail routing."]
    return "\n".join(lines) + "\n"


def test_slacks_of_a_known_session():
    text = "[INFO RCX-0443] 3459 nets finished\nsetup_slack_ns -1.9473\nhold_slack_ns 0.3637\n"
    assert flow.read_slacks(text) == {"setup": pytest.approx(-1.9473), "hold": pytest.approx(0.3637)}


def test_slacks_in_the_other_order():
    text = "hold_slack_ns -0.0125\nsetup_slack_ns 2.5\n"
    assert flow.read_slacks(text) == {"setup": pytest.approx(2.5), "hold": pytest.approx(-0.0125)}


@pytest.mark.parametrize("text", [
    "setup_slack_ns 1.0\n",
    "hold_slack_ns 1.0\n",
    "",
    "setup_slack_ns 1.0\nsetup_slack_ns 0.5\nhold_slack_ns 1.0\n",
])
def test_slacks_missing_or_repeated(text):
    with pytest.raises(BenchError):
        flow.read_slacks(text)


@pytest.mark.parametrize("value", ["abc", "", "1.0 ns", "inf", "nan", "1e+30", "-1e+30"])
def test_slacks_garbled_or_unconstrained(value):
    with pytest.raises(BenchError):
        flow.read_slacks(f"setup_slack_ns {value}\nhold_slack_ns 0.2\n")


def test_violations_of_the_last_iteration():
    assert flow.read_route_violations(route_log([1507, 672, 700, 92, 0])) == 0
    assert flow.read_route_violations(route_log([0, 3, 7])) == 7
    assert flow.read_route_violations(route_log([7, 3, 12, 5])) == 5


def test_violations_after_a_second_routing():
    assert flow.read_route_violations(route_log([40, 0], [9, 2])) == 2
    assert flow.read_route_violations(route_log([40, 2], [9, 0])) == 0


def test_second_routing_without_a_count_fails():
    text = route_log([40, 0]) + "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(BenchError):
        flow.read_route_violations(text)


def test_unfinished_routing_fails():
    text = route_log([40, 3]).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(BenchError):
        flow.read_route_violations(text)


def test_routing_without_a_count_fails():
    with pytest.raises(BenchError):
        flow.read_route_violations("[INFO DRT-0194] Start detail routing.\n[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("line", [
    "[INFO DRT-0199]   Number of violations = many.",
    "[INFO DRT-0199]   Number of violations = -3.",
    "[INFO DRT-0199]   Number of violations =",
])
def test_garbled_count_fails(line):
    text = route_log([40, 0]).replace("Number of violations = 0.", line.split("] ", 1)[1].strip())
    with pytest.raises(BenchError):
        flow.read_route_violations(text)


def test_check_setup_warnings():
    assert flow.read_unconstrained("\n\n") == []
    text = "Warning: There are 2 unconstrained endpoints.\n  cal_fail\n  ready\n"
    assert len(flow.read_unconstrained(text)) == 3


def test_missing_layout_fails(tmp_path):
    with pytest.raises(BenchError, match="6_final.odb"):
        flow.time_corner(tmp_path, "slow")
