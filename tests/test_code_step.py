import numpy as np
import pytest

from benches import code_step
from benches.site import BenchError
from model.measure import MeasureError

PS = 1e-12
VDD = 1.8
PERIOD = code_step.PERIOD
DUTY_STEP = 0.4 * PS
Q_STEP = 0.3 * PS
BASE_DELAY = 250 * PS


def square(time, rising, falling, ramp=10 * PS):
    """A clock through the given edges, each a linear ramp centred on its edge, low before the first."""
    edges = sorted([(edge, 1.0) for edge in rising] + [(edge, 0.0) for edge in falling])
    points_t, points_v, level = [time[0]], [0.0], 0.0
    for edge, new in edges:
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return VDD * np.interp(time, points_t, points_v)


def code_at(trim, edge, windows, events):
    """Code of a trim that an edge sees, taken as the target once a change's last group has started."""
    low, high, _ = windows[trim]
    code = code_step.NEUTRAL_CODE if trim == "q" else code_step.LOW_CODE
    if edge > low - PERIOD:
        code = code_step.LOW_CODE
    if edge > high:
        code = code_step.HIGH_CODE
    for event in events:
        if event.trim == trim and event.groups[-1][0] < edge:
            code = event.code_to
    return code


def waves_of(windows, events, stop, excursion=None, runt=None):
    """Converter and corrector outputs with falling edges late by one step at code 16 of each trim.

    excursion is (time, seconds) added to the first falling edge of out after that time, and runt a time
    after which out gets an extra low pulse of 20 ps in the middle of its next high pulse.
    """
    time = np.arange(code_step.SETTLE - PERIOD, stop, 1 * PS)
    count = int(stop / PERIOD) + 2
    rising = np.arange(count) * PERIOD + 0.1 * PERIOD
    falling = rising + PERIOD / 2
    waves = {"time": time,
             "v(cin)": square(time, rising, falling),
             "v(cinb)": square(time, falling, rising + PERIOD)}
    for output, (up, down) in {"out": (rising, falling), "outb": (falling, rising + PERIOD)}.items():
        out_down = []
        for edge in down:
            delay = BASE_DELAY
            delay += DUTY_STEP * (code_at("duty", edge, windows, events) == 16)
            delay += Q_STEP * (code_at("q", edge, windows, events) == 16)
            out_down.append(edge + delay)
        out_down = np.array(out_down)
        out_up = up + BASE_DELAY
        if output == "out" and excursion:
            index = np.nonzero(out_down > excursion[0])[0][0]
            out_down[index] += excursion[1]
        if output == "out" and runt:
            index = np.nonzero(out_up > runt)[0][0]
            middle = (out_up[index] + out_down[out_down > out_up[index]][0]) / 2
            out_down = np.sort(np.append(out_down, middle - 10 * PS))
            out_up = np.sort(np.append(out_up, middle + 10 * PS))
        waves[f"v({output})"] = square(time, out_up, out_down)
    return waves


@pytest.fixture(scope="module")
def plan():
    return code_step.schedule()


def test_bit_ramps_and_skips_an_unchanged_level():
    points = code_step.pwl_points(0, [(2e-9, 1), (1e-9, 0), (3e-9, 1)], VDD)
    assert points == [(0.0, 0.0), (2e-9, 0.0), (2e-9 + code_step.RAMP, VDD)]


def test_overlapping_bit_changes_fail():
    with pytest.raises(BenchError):
        code_step.pwl_points(0, [(1e-9, 1), (1e-9 + code_step.RAMP / 2, 0)], VDD)


def test_changes_alternate_and_sweep_half_a_period(plan):
    windows, events, stop = plan
    for trim in code_step.TRIMS:
        mine = [event for event in events if event.trim == trim]
        assert mine[0].code_from == code_step.HIGH_CODE
        for before, after in zip(mine, mine[1:]):
            assert after.code_from == before.code_to != after.code_to
            assert after.start > before.end + code_step.PERIOD
        together = [event for event in mine if event.case == "together"]
        for direction in (code_step.LOW_CODE, code_step.HIGH_CODE):
            phases = sorted(round(event.start / PS, 3) % round(PERIOD / PS) for event in together
                            if event.code_to == direction)
            assert len(phases) == code_step.PHASES
            assert np.diff(phases) == pytest.approx([PERIOD / 2 / code_step.PHASES / PS] * (code_step.PHASES - 1))
    assert events[-1].end < stop


def test_skewed_changes_move_bit_four_apart(plan):
    _, events, _ = plan
    for event in events:
        if event.case == "together":
            assert event.groups == [(event.start, (0, 1, 2, 3, 4))]
        else:
            (first_time, first), (second_time, second) = event.groups
            assert second_time - first_time == pytest.approx(code_step.SKEW)
            assert (4 in first) == (event.case == "msb_first")
            assert sorted(first + second) == [0, 1, 2, 3, 4]


def test_sources_hold_each_trim_at_its_codes(plan):
    windows, events, _ = plan
    text = code_step.trim_sources(windows, events, VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert set(lines) == {f"v{name}{bit}" for name in ("trim", "trimb", "q") for bit in range(5)}
    trim4 = [float(field) for field in lines["vtrim4"].split("pwl(")[1].rstrip(")").split()]
    assert trim4[1] == 0.0
    assert trim4[-1] == VDD


def test_pulse_widths_of_a_clock():
    time = np.arange(0, 5e-9, 1 * PS)
    rising = np.arange(10) * PERIOD + 100 * PS
    value = square(time, rising, rising + 200 * PS)
    widths, starts = code_step.pulse_widths(time, value, VDD / 2)
    assert widths == pytest.approx([200 * PS, 300 * PS] * 9 + [200 * PS], abs=0.01 * PS)
    assert starts[0] == pytest.approx(100 * PS, abs=0.01 * PS)


def test_a_lost_edge_shows_as_a_jump_of_a_period():
    reference = np.arange(10) * PERIOD
    output = reference + 200 * PS
    delays, _ = code_step.falling_delays(reference, output)
    assert delays == pytest.approx([200 * PS] * 10)
    delays, _ = code_step.falling_delays(reference, np.delete(output, 4))
    assert delays[4] == pytest.approx(200 * PS + PERIOD)


def test_an_edge_that_does_not_move_later_fails(plan):
    windows, _, _ = plan
    times = np.arange(code_step.SETTLE, windows["duty"][2], PERIOD)
    with pytest.raises(MeasureError):
        code_step.steady_step(np.full(len(times), 200 * PS), times, windows["duty"])


def test_clean_changes_move_the_edge_one_step(plan):
    windows, events, stop = plan
    figures = code_step.figures_of(waves_of(windows, events, stop), VDD, windows, events)
    assert figures["duty_step_out_ps"] == pytest.approx(DUTY_STEP / PS, abs=1e-3)
    assert figures["q_step_outb_ps"] == pytest.approx(Q_STEP / PS, abs=1e-3)
    assert figures["edge_step_steps"] == pytest.approx(1.0, abs=0.01)
    assert figures["q_edge_step_steps"] == pytest.approx(1.0, abs=0.01)
    assert figures["pulse_min_pct"] == pytest.approx(100 * (PERIOD / 2 - Q_STEP - DUTY_STEP) / PERIOD, abs=0.01)


def test_an_excursion_counts_in_steps_of_its_trim(plan):
    windows, events, stop = plan
    change = next(event for event in events if event.trim == "q" and event.case == "msb_last")
    waves = waves_of(windows, events, stop, excursion=(change.start + 100 * PS, 6 * PS))
    figures = code_step.figures_of(waves, VDD, windows, events)
    assert figures["q_edge_step_steps_msb_last"] == pytest.approx(6 * PS / Q_STEP, rel=0.01)
    assert figures["q_edge_step_steps_together"] == pytest.approx(1.0, abs=0.01)
    assert figures["edge_step_steps"] == pytest.approx(1.0, abs=0.01)


def test_a_runt_pulse_sets_the_narrowest_pulse(plan):
    windows, events, stop = plan
    change = next(event for event in events if event.trim == "duty" and event.case == "together")
    figures = code_step.figures_of(waves_of(windows, events, stop, runt=change.start), VDD, windows, events)
    assert figures["duty_pulse_min_pct_together"] == pytest.approx(100 * 20 * PS / PERIOD, abs=0.5)
    assert figures["pulse_min_pct"] == figures["duty_pulse_min_pct_together"]
    assert figures["edge_step_steps"] > 100
