import numpy as np
import pytest

from benches import dcc
from model.measure import MeasureError

PERIOD = 500e-12
VDD = 1.8


def square(duty_pct, cycles=8, period=PERIOD, delay=0.0, points=200):
    """A clock with straight edges of 10 ps, sampled finely, and its known duty cycle."""
    edge = 10e-12
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(time - delay, period)
    high = duty_pct / 100 * period
    value = np.clip(np.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0, 1)
    value = np.where(phase > period - edge / 2, np.clip((phase - period) / edge + 0.5, 0, 1), value)
    return time, VDD * value


@pytest.mark.parametrize("duty", [40.0, 49.3, 50.0, 50.8, 60.0])
def test_duty_of_a_known_clock(duty):
    time, value = square(duty)
    assert dcc.duty_cycle(time, value, VDD / 2, start=0.0) == pytest.approx(duty, abs=0.01)


def test_duty_over_the_last_cycles():
    time, value = square(49.0, cycles=10, delay=100e-12)
    assert dcc.duty_cycle(time, value, VDD / 2, start=0.0, cycles=4) == pytest.approx(49.0, abs=0.01)


def test_duty_from_edges():
    rising = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([0.48, 1.5, 2.52])
    assert dcc.cycle_duties(rising, falling) == pytest.approx([48.0, 50.0, 52.0])


def test_a_missing_falling_edge_raises():
    rising = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([0.48, 2.52])
    with pytest.raises(MeasureError):
        dcc.cycle_duties(rising, falling)


def test_an_extra_falling_edge_raises():
    rising = np.array([0.0, 1.0, 2.0])
    falling = np.array([0.3, 0.5, 1.5])
    with pytest.raises(MeasureError):
        dcc.cycle_duties(rising, falling)


def test_a_clock_without_edges_raises():
    time = np.linspace(0, 4e-9, 1000)
    with pytest.raises(MeasureError):
        dcc.duty_cycle(time, np.full_like(time, VDD), VDD / 2, start=0.0)


def test_a_drifting_duty_is_not_settled():
    time, early = square(49.0, cycles=8)
    _, late = square(49.5, cycles=8)
    value = np.where(time < 4 * PERIOD, early, late)
    with pytest.raises(MeasureError):
        dcc.settled_duty(time, value, VDD / 2, 0.0, "clk")


@pytest.mark.parametrize("out, outb, worse", [
    (49.8, 50.9, 50.9),
    (48.7, 50.2, 48.7),
    (51.0, 49.0, 51.0),
    (50.0, 50.0, 50.0),
])
def test_the_worse_of_out_and_outb(out, outb, worse):
    assert dcc.worse_of(out, outb) == worse


def test_both_outputs_moving_the_same_way_report_the_further():
    # out and outb both above 50 %: the complement case that a single sensor on out misses
    assert dcc.worse_of(50.3, 51.4) == 51.4


def test_mean_over_whole_cycles():
    time, value = square(40.0)
    rising = dcc.whole_cycles(dcc.measure.crossings(time, value, VDD / 2, rising=True), 0.0, 4)
    assert dcc.mean_over_cycles(time, value, rising) == pytest.approx(0.4 * VDD, rel=1e-3)


def test_quadrature_of_ideal_outputs():
    edges = {name: np.arange(12) * PERIOD + shift * PERIOD / 4
             for name, shift in (("clk_i", 0), ("clk_q", 1), ("clk_ib", 2), ("clk_qb", 3))}
    assert dcc.quadrature_error(edges, PERIOD, 0.0) == pytest.approx(0.0, abs=1e-18)


def test_quadrature_finds_a_late_q():
    edges = {name: np.arange(12) * PERIOD + shift * PERIOD / 4
             for name, shift in (("clk_i", 0), ("clk_q", 1), ("clk_ib", 2), ("clk_qb", 3))}
    edges["clk_q"] = edges["clk_q"] + 2e-12
    assert dcc.quadrature_error(edges, PERIOD, 0.0) == pytest.approx(2e-12, rel=1e-6)


def quarter_edges():
    return {name: np.arange(12) * PERIOD + shift * PERIOD / 4
            for name, shift in (("clk_i", 0), ("clk_q", 1), ("clk_ib", 2), ("clk_qb", 3))}


@pytest.mark.parametrize("output", ["clk_i", "clk_q", "clk_ib", "clk_qb"])
def test_quadrature_with_a_missing_edge_raises(output):
    edges = quarter_edges()
    edges[output] = np.delete(edges[output], 5)
    with pytest.raises(MeasureError):
        dcc.quadrature_error(edges, PERIOD, 0.0)


@pytest.mark.parametrize("first, second", [("clk_q", "clk_qb"), ("clk_i", "clk_ib"), ("clk_q", "clk_ib"),
                                           ("clk_i", "clk_q")])
def test_quadrature_with_two_outputs_swapped_raises(first, second):
    edges = quarter_edges()
    edges[first], edges[second] = edges[second], edges[first]
    with pytest.raises(MeasureError):
        dcc.quadrature_error(edges, PERIOD, 0.0)


def rtl_search(duty_of):
    """rtl/pll_ctrl_duty_trim.sv's steps with an ideal sensor: a bit is cleared when the duty is high."""
    code = 16
    for bit in range(4, -1, -1):
        kept = code & ~(1 << bit) if duty_of(code) > 50 else code
        code = kept | (1 << (bit - 1)) if bit else kept
    return code


def monotonic_curve(centre, gain=0.15, bend=0.02):
    """Duty cycle against code, rising and steeper toward the ends like the corrector's."""
    return lambda code: 50 + gain * (code - centre) + bend * (code - centre) ** 3 / 16


@pytest.mark.parametrize("centre", [0.3, 3.7, 9.2, 15.5, 16.0, 16.4, 22.8, 30.1])
def test_search_ends_at_the_code_below_the_crossing(centre):
    duty_of = monotonic_curve(centre)
    codes, trials = dcc.successive_approximation(
        lambda codes: {channel: duty_of(code) > 50 for channel, code in codes.items()})
    chosen = codes["i"]
    assert chosen == codes["q"]
    assert chosen == rtl_search(duty_of)
    assert len(trials) == 5
    assert trials[0][0]["i"] == 16
    # the last code not above 50 %, so the next code up is above it
    assert duty_of(chosen) <= 50 or chosen == 0
    assert chosen == 31 or duty_of(chosen + 1) > 50
    nearest = min(range(32), key=lambda code: abs(duty_of(code) - 50))
    assert abs(chosen - nearest) <= 1


def test_search_runs_every_output_at_once():
    curves = {"i": monotonic_curve(7.6), "ib": monotonic_curve(18.3), "q": monotonic_curve(25.2),
              "qb": monotonic_curve(12.9)}
    codes, trials = dcc.successive_approximation(
        lambda codes: {channel: curves[channel](code) > 50 for channel, code in codes.items()})
    assert codes == {channel: rtl_search(curve) for channel, curve in curves.items()}
    assert codes == {"i": 7, "ib": 18, "q": 25, "qb": 12}


def test_search_at_the_ends_of_the_range():
    always_high = lambda codes: {channel: True for channel in codes}  # noqa: E731
    always_low = lambda codes: {channel: False for channel in codes}  # noqa: E731
    assert dcc.successive_approximation(always_high)[0] == {"i": 0, "ib": 0, "q": 0, "qb": 0}
    assert dcc.successive_approximation(always_low)[0] == {"i": 31, "ib": 31, "q": 31, "qb": 31}


def test_seed_lists():
    assert dcc.seeds_of("1-8") == list(range(1, 9))
    assert dcc.seeds_of("1,3,5-6") == [1, 3, 5, 6]


def test_each_output_has_its_own_trim_and_sensor():
    text = dcc.chain_netlist()
    assert "trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 clk_i clk_ib" in text
    assert "trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 clk_q clk_qb" in text
    for name in ("i", "ib", "q", "qb"):
        assert text.count(f"xdsense_{name} clk_{name} clk_ctl hi_{name} ") == 1
    assert text.count("xqsense clk_i clk_q clk_ib clk_qb clk_ctl quad_hi ") == 1


def test_the_q_channel_alone_has_a_searched_delay_trim():
    text = dcc.chain_netlist()
    assert "xqdelay_i cmos_i cmos_ib vdd vss vss vss vss dly_i dly_ib " in text
    assert "xqdelay_q cmos_q cmos_qb qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 dly_q dly_qb " in text
    assert "xdcc_i dly_i dly_ib " in text and "xdcc_q dly_q dly_qb " in text


def test_trim_sources_set_every_code():
    text = dcc.trim_sources({"i": 1, "ib": 2, "q": 16, "qb": 31}, VDD, 5)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()}
    assert len(levels) == 25
    assert [levels[f"qtrim{bit}"] for bit in range(5)] == [VDD, 0, VDD, 0, 0]
    assert levels["trim_i0"] == VDD and levels["trim_i1"] == 0
    assert levels["trim_ib1"] == VDD and levels["trim_ib0"] == 0
    assert levels["trim_q4"] == VDD and levels["trim_q3"] == 0
    assert all(levels[f"trim_qb{bit}"] == VDD for bit in range(5))


def test_ripple_of_the_first_averager_node():
    # a 50 % clock ending on a rising edge leaves the node at the bottom of its triangle, vdd T / 8 below
    time, value = square(50.0, cycles=4, delay=-5e-12, points=2000)
    rising = dcc.whole_cycles(dcc.measure.crossings(time, value, VDD / 2, rising=True), 0.0)
    time, value = time[time <= rising[-1]], value[time <= rising[-1]]
    ripple = dcc.first_node_ripple(time, value, VDD / 2, rising, tau=30e-9)
    assert ripple == pytest.approx(-VDD * PERIOD / 8 / 30e-9, rel=0.03)


def test_timed_search_log(tmp_path):
    from benches import dcc_search
    log = tmp_path / "search_steps.txt"
    log.write_text("8070 x x x x 16 16 16 16 0 0 0 0\n"
                   "1080071 1 0 0 1 24 8 8 24 0 0 0 0\n"
                   "5176071 0 1 1 0 25 19 23 12 1 1 1 1\n")
    rows = dcc_search.read_steps(log)
    assert dcc_search.logged(rows, "code_i", 2e-6) == 24
    assert dcc_search.logged(rows, "code_qb", 2e-6) == 24
    assert dcc_search.logged(rows, "code_q", 5.4e-6) == 23
    assert dcc_search.logged(rows, "code_ib", 5.4e-6) == 19
    assert dcc_search.logged(rows, "done_i", 5.4e-6) == 1
    with pytest.raises(MeasureError):
        dcc_search.logged(rows, "hi_i", 1e-6)
    with pytest.raises(MeasureError):
        dcc_search.logged(rows, "code_i", 1e-9)


def write_raw(path, names, rows, points=None):
    """A binary raw file of real vectors, time first, as ngspice writes it."""
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    blob += b"".join(np.asarray(row, dtype="<f8").tobytes() for row in rows)
    path.write_bytes(blob)


def test_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    names = ["time", "v(vdd)", "v(i_p)", "v(xqdiv.cpg)", "v(m.xn.msky130_fd_pr__nfet_01v8#body)", "v(trim_i4)"]
    write_raw(path, names, [[0.0, 1.8, 0.4, 0.7, 0.0, 1.8], [2e-9, 1.8, 1.25, 0.77, 0.01, 1.8]])
    end, state = dcc.last_point(path)
    assert end == 2e-9
    assert state == {"i_p": 1.25, "xqdiv.cpg": 0.77}
    assert dcc.last_point(path, 0) == (0.0, {"i_p": 0.4, "xqdiv.cpg": 0.7})
    with pytest.raises(MeasureError, match="no point"):
        dcc.last_point(path, 2)


def test_short_or_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(i_p)"], [[0.0, 0.4]], points=2)
    with pytest.raises(MeasureError, match="shorter"):
        dcc.last_point(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="binary"):
        dcc.last_point(path)


def test_replay_starts_at_the_window_and_keeps_the_run_points():
    time = np.array([0.0, 1e-9, 2e-9, 2.4e-9, 3e-9, 3.5e-9])
    waves = {"time": time}
    for index, name in enumerate(dcc.CHANNELS):
        waves[f"v(clk_{name})"] = time * 1e9 + index
    text = dcc.replay_sources(waves, 3.5e-9, window=1.5e-9)
    lines = text.split("\nb")
    assert len(lines) == 4
    assert text.startswith("breplay_i clk_i 0 v=pwl(time")
    numbers = [float(value) for value in lines[0].split("pwl(time", 1)[1].replace("+", "").replace(")", "")
               .replace("\n", "").split(",") if value.strip()]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert pairs[0] == pytest.approx((0.0, 2.0))
    assert [at for at, _ in pairs] == pytest.approx([0.0, 0.4e-9, 1.0e-9, 1.5e-9], abs=1e-18)
    assert [level for _, level in pairs] == pytest.approx([2.0, 2.4, 3.0, 3.5])


def test_replay_needs_the_whole_window():
    time = np.linspace(1e-9, 3.5e-9, 11)
    waves = {"time": time, **{f"v(clk_{name})": time for name in dcc.CHANNELS}}
    with pytest.raises(MeasureError):
        dcc.replay_sources(waves, 3.5e-9, window=3e-9)
    with pytest.raises(MeasureError):
        dcc.replay_sources(waves, 4e-9, window=1e-9)


def test_printed_draws_in_order():
    text = ("@c.xdraw2.c1[capacitance] = 2.061033988710025e-13\n"
            "noise\n"
            "@c.xdraw1.c1[capacitance] = 2.061209081913615e-13\n")
    assert dcc.printed_draws(text, "xdraw") == [2.061209081913615e-13, 2.061033988710025e-13]
    with pytest.raises(dcc.BenchError):
        dcc.printed_draws("@c.xdraw2.c1[capacitance] = 2e-13\n", "xdraw")
    with pytest.raises(dcc.BenchError):
        dcc.printed_draws("", "xprobe")


class FakeSite:
    vdd = VDD

    def includes(self):
        return [".include header.spice", ".include cells.spice"]


def test_sensor_deck_draws_ahead_of_the_sensors():
    text = dcc.sensor_deck(FakeSite(), "title", "breplay_i clk_i 0 v=0", 3, 2.5e-9, {"xdsense_i.avg": 0.9},
                           {"xdsense_i.pm": 1.2}, "0", "out.txt")
    lines = text.splitlines()
    draws = [index for index, line in enumerate(lines) if line.startswith("xdraw")]
    sensors = [index for index, line in enumerate(lines) if line.startswith("xdsense_")]
    probe = [index for index, line in enumerate(lines) if line.startswith("xprobe")]
    assert len(draws) == 3 and len(sensors) == 4 and len(probe) == 1
    assert max(draws) < min(sensors) and max(sensors) < probe[0]
    assert lines[probe[0]] == "xprobe1 0 0 " + dcc.DRAW_DEVICE
    assert "print @c.xprobe1.c1[capacitance]" in lines
    assert ".ic v(xdsense_i.avg)=0.9" in lines and ".nodeset v(xdsense_i.pm)=1.2" in lines


def test_sensor_front_keeps_what_the_outputs_see():
    from pathlib import Path
    netlist = (Path(__file__).resolve().parent.parent / "ip" / "dsense.sp").read_text()
    text, kept = dcc.sensor_front(netlist)
    assert text.startswith(".subckt dsense_front out clk hi vdd vss")
    assert text.count("_draw 0 0 " + dcc.DRAW_DEVICE) == len(dcc.LATCH_DEVICES)
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(("*", "+", "."))]
    assert not set(names) & set(dcc.LATCH_DEVICES + dcc.LATCH_WIRES)
    assert {"Xra1", "Xpa", "Xpb", "Xli1", "Xli2", "Xlt", "Xlr3", "Xlr4"} <= set(names)
    assert {"avg", "ref", "pm", "pp", "lt", "x1", "x2", "xra1"} <= kept
    assert not {"o1", "o2", "q", "qb", "i1", "s1"} & kept
    assert dcc.front_node("xdsense_q.xra1.x0.rb", kept) and dcc.front_node("cmos_i", kept)
    assert not dcc.front_node("xdsense_q.o1", kept)


def test_sensor_front_needs_every_latch_device():
    from pathlib import Path
    netlist = (Path(__file__).resolve().parent.parent / "ip" / "dsense.sp").read_text()
    with pytest.raises(dcc.BenchError):
        dcc.sensor_front(netlist.replace("Xbp hi qb", "Xbuf hi qb"))
    with pytest.raises(dcc.BenchError):
        dcc.sensor_front("* no sensor here\n")


@pytest.mark.parametrize("skew_ps, chosen", [(0.0, 16), (-3.2, 22), (2.6, 10), (7.4, 1), (-7.3, 30),
                                             (9.0, 0), (-9.0, 31)])
def test_quadrature_search_centres_q(skew_ps, chosen):
    # a Q late by the skew at code 16, each code adding 0.5 ps; a late Q clears the bit
    late = lambda codes: {dcc.QUAD: skew_ps + 0.5 * (codes[dcc.QUAD] - 16) > 0}  # noqa: E731
    codes, trials = dcc.successive_approximation(late, channels=(dcc.QUAD,))
    assert codes == {dcc.QUAD: chosen}
    assert [trial[0][dcc.QUAD] for trial in trials][0] == 16
    assert len(trials) == 5
