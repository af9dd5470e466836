import math

import numpy as np
import pytest

from benches import corner, loop_setup, qdiv, txpll_bench
from benches.loop_setup import REF_PERIOD, BenchError
from benches.site import ROOT as ROOT_DIR
from model import measure


def test_code_bits_are_lsb_at_index_zero():
    assert loop_setup.bits(16, 5, "band") == {"band0": 0, "band1": 0, "band2": 0, "band3": 0, "band4": 1}
    assert loop_setup.bits(1, 5, "icp") == {"icp0": 1, "icp1": 0, "icp2": 0, "icp3": 0, "icp4": 0}


@pytest.mark.parametrize("name, temp, vdd", [("tt", 27, 1.8), ("ss", 125, 1.71), ("ff", -40, 1.89),
                                             ("ss_cold", -40, 1.71), ("ff_hot", 125, 1.71)])
def test_corner_header(name, temp, vdd):
    text = corner.header(name)
    assert f".temp {temp}\n" in text
    assert f".param vdd={vdd}\n" in text


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        corner.header("nokit")


def test_initial_condition_levels():
    line = loop_setup.ic_line({"a": 1, "b": 0, "c": -0.5}, 1.8, "xdut.")
    assert line == ".ic v(xdut.a)=1.8 v(xdut.b)=0 v(xdut.c)=1.3"


def pwl_points(text):
    body = text[text.index("(") + 1:text.rindex(")")].replace("\n+", " ").split()
    values = [float(value) for value in body]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_cross_mid_swing_where_asked():
    edges = [3e-9, 11e-9, 19.025e-9]
    time, level = pwl_points(loop_setup.pwl(loop_setup.reference_points(1.8, edges, 30e-9)))
    assert np.all(np.diff(time) > 0)
    assert measure.crossings(time, level, 0.9) == pytest.approx(edges, abs=1e-15)
    falling = measure.crossings(time, level, 0.9, rising=False)
    assert falling - np.array(edges) == pytest.approx(np.full(3, REF_PERIOD / 2), abs=1e-15)
    assert level[-1] == 0.0 and time[-1] == pytest.approx(30e-9)


def test_still_reference_stays_low():
    time, level = pwl_points(loop_setup.pwl(loop_setup.reference_points(1.8, [], 30e-9)))
    assert list(level) == [0.0, 0.0]


def test_reference_edges_too_close_fail():
    with pytest.raises(BenchError):
        loop_setup.reference_points(1.8, [3e-9, 6e-9], 30e-9)
    with pytest.raises(BenchError):
        loop_setup.reference_points(1.8, [10e-12], 30e-9)


def test_lead_in_and_early_edges_fit_together():
    anchor = 30e-9
    lead = [anchor - REF_PERIOD * index for index in (3, 2, 1)]
    edges = lead + txpll_bench.reference_edges(anchor - 25e-12, 60e-9)
    time, level = pwl_points(loop_setup.pwl(loop_setup.reference_points(1.8, edges, 60e-9)))
    assert measure.crossings(time, level, 0.9) == pytest.approx(edges, abs=1e-15)
    assert txpll_bench.reference_edges(1e-9, 25e-9) == pytest.approx([1e-9, 9e-9, 17e-9])


def test_counts_at_the_target():
    assert loop_setup.count_in(4.0e9, 1024) == 2048
    assert loop_setup.count_in(4.0e9, 4096) == 8192
    assert loop_setup.count_in(3.999e9, 1024) == 2047
    assert loop_setup.count_in(2.0e9, 1024) == 1024


def test_local_fit_of_a_known_curve():
    def curve(v):
        return 4.0e9 + 300e6 * (v - 0.8) - 400e6 * (v - 0.8) ** 2

    points = [(0.825, curve(0.825)), (0.775, curve(0.775)), (0.8, curve(0.8))]
    middle, fit = loop_setup.local_fit(points)
    assert middle == pytest.approx(0.8)
    assert fit == pytest.approx((4.0e9, 300e6, -400e6), rel=1e-6)
    assert loop_setup.solve_fit(middle, fit, curve(0.81)) == pytest.approx(0.81, abs=1e-9)
    assert loop_setup.solve_fit(middle, (4.0e9, 300e6, 0.0), 4.003e9) == pytest.approx(0.81)


def test_falling_or_coincident_fit_points_fail():
    with pytest.raises(BenchError):
        loop_setup.local_fit([(0.8, 4.0e9), (0.825, 3.99e9), (0.775, 4.01e9)])
    with pytest.raises(BenchError):
        loop_setup.local_fit([(0.8, 4.0e9), (0.8, 4.0e9), (0.825, 4.01e9)])
    with pytest.raises(BenchError):
        loop_setup.local_fit([(0.8, 4.0e9), (0.825, 4.01e9)])


def filter_impedance(frequency, r1, c1, c2, hold):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / hold)


def test_filter_fit_recovers_its_values():
    frequencies = (300e3, 1e9)
    values = (15e3, 44e-12, 1.2e-12)
    impedances = [filter_impedance(f, *values, 100e6) for f in frequencies]
    assert loop_setup.fit_filter(frequencies, impedances, 100e6) == pytest.approx(values, rel=1e-3)
    doubled = [filter_impedance(f, 30e3, 44e-12, 1.2e-12, 100e6) for f in frequencies]
    assert loop_setup.fit_filter(frequencies, doubled, 100e6)[0] == pytest.approx(30e3, rel=1e-3)


def test_filter_fit_of_a_garbled_impedance_fails():
    with pytest.raises(BenchError):
        loop_setup.fit_filter((300e3, 1e9), [complex(1e4, 1e4), complex(1, 200)], 100e6)


def test_capacitance_from_charge_steps():
    segments = [loop_setup.Segment(0, 10e-9, 0.8, vctrl=0.8, charge=0.0, current=0.0),
                loop_setup.Segment(10e-9, 17e-9, 0.825, vctrl=0.825, charge=12.5e-15, current=0.0),
                loop_setup.Segment(17e-9, 24e-9, 0.775, vctrl=0.775, charge=-12.5e-15, current=-2e-9)]
    capacitance, current = loop_setup.capacitance_and_current(segments)
    assert capacitance == pytest.approx(0.5e-12)
    assert current == pytest.approx(-2e-9)
    segments[1].vctrl = 0.8
    with pytest.raises(BenchError):
        loop_setup.capacitance_and_current(segments)


def pulses(first, second, vdd=1.8, step=1e-12):
    """Down pulse over first and up pulse over second, as (start, stop) pairs."""
    time = np.arange(0, 20e-9, step)
    waveform = {"time": time}
    for node, (start, stop) in (("v(xdut.xanalog.dn)", first), ("v(xdut.xanalog.up)", second)):
        waveform[node] = np.where((time >= start) & (time < stop), vdd, 0.0)
    return waveform


def test_first_pulse_is_positive_when_the_reference_is_late():
    late = pulses((2e-9, 2.55e-9), (2.15e-9, 2.55e-9))
    assert txpll_bench.first_pulse(late, 1.8, 1e-9) == pytest.approx(150e-12, abs=2e-12)
    early = pulses((2.15e-9, 2.55e-9), (2e-9, 2.55e-9))
    assert txpll_bench.first_pulse(early, 1.8, 1e-9) == pytest.approx(-150e-12, abs=2e-12)


def test_first_pulse_of_the_wrong_pairing_fails():
    wrong = pulses((2e-9, 2.4e-9), (2.15e-9, 10e-9))
    pulse = txpll_bench.first_pulse(wrong, 1.8, 1e-9)
    with pytest.raises(BenchError):
        txpll_bench.check_first_pulse(pulse, 150e-12)
    txpll_bench.check_first_pulse(150e-12 + 10e-12, 150e-12)


def test_missing_pulse_fails():
    waveform = pulses((2e-9, 2.4e-9), (30e-9, 31e-9))
    with pytest.raises(BenchError):
        txpll_bench.first_pulse(waveform, 1.8, 1e-9)


def test_settling_windows_of_a_decaying_error():
    reference = REF_PERIOD * np.arange(200)
    errors = 10e-12 + 140e-12 * np.exp(-reference / 150e-9)
    means, drift, worst, settle = txpll_bench.settling(reference, errors)
    assert means[-1] == pytest.approx(10e-12, abs=0.01e-12)
    assert drift < 0.05e-12
    assert worst == pytest.approx(errors[-20])
    assert settle == pytest.approx(reference[np.nonzero(errors - means[-1] <= 5e-12)[0][0]])


class NoSite:
    vdd = 1.8

    def includes(self, *paths):
        return []


def synthetic_open_loop(levels, capacitance, frequency_of):
    """Tank, vctrl and probe current of an oscillator stepped through levels, sampled every picosecond."""
    _, _, segments = loop_setup.open_loop_deck(NoSite(), "test", 16, levels, 1.8, levels[0])
    time = np.arange(0.0, segments[-1].stop + 0.5e-12, 1e-12)
    vctrl = np.full_like(time, levels[0])
    for segment in segments[1:]:
        vctrl[time >= segment.start] = segment.level
    frequency = np.vectorize(frequency_of)(vctrl)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1]) * 1e-12))
    charge = capacitance * (vctrl - levels[0])
    current = np.gradient(charge, time)
    swing = 0.5 * np.sin(2 * np.pi * phase)
    waveform = {"time": time, "v(tp)": 0.9 + swing, "v(tn)": 0.9 - swing, "v(vctrl)": vctrl,
                "i(vprobe)": current}
    return waveform, segments


def test_segments_give_frequency_voltage_and_capacitance():
    def frequency_of(v):
        return 4.0e9 + 250e6 * (v - 0.85)

    levels = [0.85, 0.875, 0.825]
    waveform, segments = synthetic_open_loop(levels, 0.5e-12, frequency_of)
    loop_setup.measure_segments(waveform, segments)
    for segment, level in zip(segments, levels):
        assert segment.vctrl == pytest.approx(level, abs=1e-5)
        assert segment.frequency == pytest.approx(frequency_of(level), abs=20e3)
    capacitance, current = loop_setup.capacitance_and_current(segments)
    assert capacitance == pytest.approx(0.5e-12, rel=1e-3)
    assert current == pytest.approx(0.0, abs=1e-9)
    middle, fit = loop_setup.local_fit([(s.vctrl, s.frequency) for s in segments])
    assert fit[1] == pytest.approx(250e6, rel=1e-3)


def test_a_tank_that_has_not_started_fails():
    waveform, segments = synthetic_open_loop([0.85, 0.875], 0.5e-12, lambda v: 4.0e9)
    waveform["v(tp)"] = np.full_like(waveform["time"], 0.9)
    waveform["v(tn)"] = np.full_like(waveform["time"], 0.9)
    with pytest.raises(BenchError):
        loop_setup.measure_segments(waveform, segments)


SOLUTION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xdut.xanalog.xcp.dn_src              0.0723007
xcoil.mid                             0.806437
l.xcoil.l1#branch                            0
vdd#branch                         -0.00859647

 Reference value :  0.00000e+00
vctrl                                      0.5
"""


def test_initial_solution_gives_the_node_voltages_only():
    state = txpll_bench.initial_solution(SOLUTION, "start")
    assert state == {"vdd": 1.8, "xdut.xanalog.xcp.dn_src": 0.0723007, "xcoil.mid": 0.806437}


@pytest.mark.parametrize("text, message", [
    (SOLUTION.replace("Initial Transient Solution", "Initial Solution"), "no initial transient solution"),
    (SOLUTION.replace("0.806437", "0.806437 V"), "unreadable"),
    (SOLUTION.replace("0.0723007", "nan?"), "unreadable"),
    (SOLUTION.replace("0.0723007", "nan"), "unreadable"),
    (SOLUTION.split("Node ")[0], "no node"),
])
def test_initial_solution_missing_or_garbled_fails(text, message):
    with pytest.raises(BenchError, match=message):
        txpll_bench.initial_solution(text, "start")


def test_guesses_are_written_as_nodeset():
    from benches import dcc
    assert dcc.ic_lines({"vctrl": 0.85}, ".nodeset") == ".nodeset v(vctrl)=0.85"


def test_small_deck_ends_at_the_converters():
    whole, _, _ = loop_setup.open_loop_deck(NoSite(), "test", 14, [0.85], 1.8, 0.85)
    small, data, segments = loop_setup.open_loop_deck(NoSite(), "test", 14, [0.85], 1.8, 0.85, small=True)
    assert data == "test.txt" and segments[0].stop == pytest.approx(10e-9)
    for instance in ("xvco ", "xcoil ", "xqdiv ", "xc2c_i ", "xbias ", "ikick ", "rforce "):
        assert instance in whole and instance in small
    for instance in ("xdcc_i ", "xdsense_i ", "xdiv4_tspc ", "xdiv4_static ", "xpfd ", "xload_clk_i "):
        assert instance in whole and instance not in small
    assert "xdiv4" not in small.split(".control")[0].split("\n.ic")[1]
    assert ".nodeset" not in whole
    guessed, _, _ = loop_setup.open_loop_deck(NoSite(), "test", 14, [0.85], 1.8, 0.85, {"vctrl": 0.85})
    assert ".nodeset v(vctrl)=0.85" in guessed


def test_timing_lines_are_read_or_fail():
    text = "\n".join(f"{label} = {index + 1}.5" for index, label in enumerate(loop_setup.TIMING_LINES.values()))
    assert loop_setup.run_timing(text)["expansion"] == 2.5
    assert loop_setup.run_timing("no timing here") == {}
    with pytest.raises(BenchError, match="missing"):
        loop_setup.run_timing(text.split("\n", 1)[1])
    with pytest.raises(BenchError, match="unreadable"):
        loop_setup.run_timing(text.replace("2.5", "two"))


def test_settling_level_has_the_analog_level_ports():
    # the settling run's behavioural level stands in for ip/txpll_analog.sp under ip/txpll.sp, port for port
    settle = qdiv.subcircuits((ROOT_DIR / "benches/behavioural/txpll_analog_settle.sp").read_text())
    analog = qdiv.subcircuits((ROOT_DIR / "ip/txpll_analog.sp").read_text())
    assert settle["txpll_analog"] == analog["txpll_analog"]
