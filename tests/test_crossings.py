import pytest

from benches import crossings


def test_verdict_line_of_one_passes():
    assert crossings.verdict({"divides": 1.0, "ratio": 2.0}, 0) == (True, None)


def test_verdict_line_of_zero_fails():
    worked, reason = crossings.verdict({"divides": 0.0}, 0)
    assert not worked and "divides" in reason


def test_bench_without_a_verdict_fails():
    worked, reason = crossings.verdict({"ratio": 2.0}, 0)
    assert not worked and reason == "no verdict printed"


def test_crashed_bench_fails_whatever_it_printed():
    worked, reason = crossings.verdict({"divides": 1.0}, 1)
    assert not worked and reason == "exit 1"


@pytest.mark.parametrize("count, worked", [(0.0, True), (1.0, False), (3.0, False)])
def test_failure_count_passes_only_at_zero(count, worked):
    assert crossings.verdict({"startup_failures": count}, 0)[0] is worked


def test_figures_are_read_from_name_equals_number_lines():
    text = "divides = 1\nratio_3500 = 1.9996\nvmax = 1.5 at= 4e-09\nnoise = nan\nswing = oops\n  starts = 0  \n"
    figures = crossings.figures_of(text)
    assert figures["divides"] == 1 and figures["ratio_3500"] == pytest.approx(1.9996)
    assert figures["starts"] == 0
    assert "vmax" not in figures and "swing" not in figures


def test_crossings_cover_every_process_supply_and_temperature():
    names = [crossings.crossing_name(crossing) for crossing in crossings.crossings()]
    assert len(names) == len(set(names)) == 42
    assert "ff_1.71v_125c_rclow" in names and "ss_1.71v_-40c_rchigh" in names
    assert "fs_1.89v_-40c" in names and "tt_1.71v_125c" in names


def test_bench_that_never_ran_fails():
    worked, reason = crossings.verdict({}, None)
    assert not worked and reason == "not run"
