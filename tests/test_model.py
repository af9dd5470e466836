import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.loop import LoopParameters, ModelError

# architecture, Loop: Icp Kvco = 200 uA x 150 MHz/V, N 32, R1 15 kohm, C1 44 pF, C2 1.0 pF
NOMINAL_CODE = 14
CASES = Path(__file__).resolve().parent / "cases"


def continuous_loop(icp_kvco, ratio=32, r1=15e3, c1=44e-12, c2=1.0e-12):
    """Bandwidth, peaking and phase margin of the continuous type-II loop, by brute force."""
    f = np.logspace(4, 8, 400001)
    s = 2j * np.pi * f
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    gain = icp_kvco * impedance / (ratio * s)
    magnitude = np.abs(gain / (1 + gain))
    bandwidth = f[np.nonzero(magnitude >= 0.5 ** 0.5)[0][-1]]
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    return bandwidth, 20 * np.log10(magnitude.max()), 180 + np.angle(gain[crossing], deg=True)


def short_period(params, scale=100):
    """The same loop with a reference period shorter by scale, and no delay."""
    period = params.ref_period / scale
    target = params.ratio / period
    curve = [(0.45, target - 0.4 * 150e6), (1.25, target + 0.4 * 150e6)]
    return dataclasses.replace(params, ref_period=period, delay=0.0, curves={16: curve})


def test_closed_form_gives_the_architecture_figures():
    bandwidth, peaking, margin = continuous_loop(200e-6 * 150e6)
    assert bandwidth == pytest.approx(2.95e6, rel=0.01)
    assert peaking == pytest.approx(0.7, abs=0.05)
    assert margin == pytest.approx(72, abs=1)


def test_short_period_matches_the_continuous_loop():
    params = short_period(LoopParameters.nominal())
    bandwidth, peaking, margin = continuous_loop(200e-6 * 150e6)
    assert loop.pump_current(params, NOMINAL_CODE) == pytest.approx(200e-6)
    assert loop.bandwidth(params, 16, NOMINAL_CODE) == pytest.approx(bandwidth, rel=0.005)
    assert loop.peaking_db(params, 16, NOMINAL_CODE) == pytest.approx(peaking, abs=0.02)
    assert loop.phase_margin_deg(params, 16, NOMINAL_CODE) == pytest.approx(margin, abs=0.3)


def test_sampling_and_delay_widen_the_loop_a_little():
    params = LoopParameters.nominal()
    sampled = loop.bandwidth(params, 16, NOMINAL_CODE)
    undelayed = loop.bandwidth(dataclasses.replace(params, delay=0.0), 16, NOMINAL_CODE)
    assert 2.95e6 < undelayed < sampled < 3.2e6
    assert loop.peaking_db(params, 16, NOMINAL_CODE) > loop.peaking_db(short_period(params), 16, NOMINAL_CODE)
    low, high = np.abs(loop.closed_loop_response(params, 16, NOMINAL_CODE, [1e3, 30e6]))
    assert low == pytest.approx(1.0, abs=1e-4)
    assert high < 0.2


@pytest.mark.parametrize("scale", [0.75, 1.22, 2.0])
def test_bandwidth_follows_icp_times_kvco(scale):
    params = short_period(LoopParameters.nominal())
    params.icp = {code: scale * value for code, value in params.icp.items()}
    expected, peaking, _ = continuous_loop(scale * 200e-6 * 150e6)
    assert loop.bandwidth(params, 16, NOMINAL_CODE) == pytest.approx(expected, rel=0.005)
    assert loop.peaking_db(params, 16, NOMINAL_CODE) == pytest.approx(peaking, abs=0.02)


def test_bandwidth_rises_with_the_local_slope():
    params = LoopParameters.nominal()
    steep = dataclasses.replace(params, curves={16: [(0.45, 4.0e9 - 0.4 * 300e6), (1.25, 4.0e9 + 0.4 * 300e6)]})
    assert loop.kvco(steep, 16, 0.85) == pytest.approx(300e6)
    ratio = loop.bandwidth(steep, 16, NOMINAL_CODE) / loop.bandwidth(params, 16, NOMINAL_CODE)
    expected = continuous_loop(200e-6 * 300e6)[0] / continuous_loop(200e-6 * 150e6)[0]
    assert ratio == pytest.approx(expected, rel=0.03)


def test_slope_is_taken_at_the_lock_point():
    params = LoopParameters.nominal()
    # a bend at 0.85 V: 300 MHz/V below, 100 MHz/V above, lock above the bend
    bent = [(0.45, 3.88e9), (0.65, 3.94e9), (0.85, 4.0e9 - 10e6), (1.05, 4.01e9), (1.25, 4.03e9)]
    params = dataclasses.replace(params, curves={16: bent})
    v = loop.lock_voltage(params, 16)
    assert 0.85 < v < 1.05
    assert loop.frequency(params, 16, v) == pytest.approx(4.0e9, rel=1e-9)
    assert loop.kvco(params, 16, v) == pytest.approx(100e6, rel=0.15)


def test_lock_voltage_outside_the_range_fails():
    params = LoopParameters.nominal()
    with pytest.raises(ModelError, match="does not reach"):
        loop.lock_voltage(params, 0)
    with pytest.raises(ModelError, match="does not reach"):
        loop.lock_voltage(params, 16, 4.2e9)


def test_falling_curve_has_no_lock_point():
    params = dataclasses.replace(LoopParameters.nominal(), curves={16: [(0.45, 4.06e9), (1.25, 3.94e9)]})
    with pytest.raises(ModelError):
        loop.bandwidth(params, 16, NOMINAL_CODE)


def test_missing_band_is_interpolated_between_measured_ones():
    params = LoopParameters.nominal()

    # a bank whose capacitance rises by equal steps: 1/f^2 linear in the band
    def bank(band, v):
        return (4.0e9 + 150e6 * (v - 0.85)) * (1 + 0.014 * (band - 16)) ** -0.5

    params.curves = {band: [(v, bank(band, v)) for v in (0.45, 0.85, 1.25)] for band in (12, 20)}
    assert loop.frequency(params, 16, 0.85) == pytest.approx(4.0e9, rel=1e-6)
    assert loop.frequency(params, 19, 0.85) == pytest.approx(bank(19, 0.85), rel=1e-6)
    with pytest.raises(ModelError, match="outside the measured bands"):
        loop.frequency(params, 21, 0.85)
    with pytest.raises(ModelError, match="outside the measured bands"):
        loop.frequency(params, 11, 0.85)


def test_pump_current_is_interpolated_between_codes():
    params = LoopParameters.nominal()
    params.icp = {0: 60e-6, 8: 140e-6, 31: 370e-6}
    assert loop.pump_current(params, 4) == pytest.approx(100e-6)
    assert loop.pump_current(params, 31) == pytest.approx(370e-6)
    params.icp = {4: 100e-6, 31: 370e-6}
    with pytest.raises(ModelError, match="outside the codes"):
        loop.pump_current(params, 2)


def linear_step_response(params, band, code, cycles):
    numerator, denominator = loop._open_loop_polynomials(params, band, code)
    characteristic = np.polyadd(denominator, numerator)
    order = len(characteristic)
    b = np.concatenate([np.zeros(order - len(denominator)), denominator])
    out = np.zeros(cycles)
    for n in range(cycles):
        acc = sum(b[j] for j in range(order) if n - j >= 0)
        acc -= sum(characteristic[j] * out[n - j] for j in range(1, order) if n - j >= 0)
        out[n] = acc / characteristic[0]
    return out


@pytest.mark.parametrize("start", [100e-12, -100e-12])
def test_phase_step_decays_as_the_transfer_function_says(start):
    params = LoopParameters.nominal()
    run = loop.simulate(params, 16, NOMINAL_CODE, 400, start, 0.85)
    expected = start * linear_step_response(params, 16, NOMINAL_CODE, 400)
    assert run["error_s"][0] == pytest.approx(start, abs=1e-15)
    assert np.max(np.abs(run["error_s"] - expected)) < 0.01 * abs(start)
    assert np.abs(run["error_s"][-20:]).max() < 0.005 * abs(start)


def test_phase_step_keeps_its_sign_then_undershoots():
    params = LoopParameters.nominal()
    late = loop.simulate(params, 16, NOMINAL_CODE, 200, 100e-12, 0.85)
    errors = late["error_s"]
    assert np.all(np.diff(errors[:15]) < 0)
    assert np.all(errors[:10] > 0)
    assert errors.min() < -2e-12

    # a late reference pulls vctrl down first
    assert late["vctrl"][0] < 0.85 - 5e-3
    early = loop.simulate(params, 16, NOMINAL_CODE, 200, -100e-12, 0.85)
    assert early["vctrl"][0] > 0.85 + 5e-3


def test_standing_charge_sets_the_static_offset():
    params = LoopParameters.nominal()
    params.charge_zero = {code: 2e-15 for code in loop.CODES}
    run = loop.simulate(params, 16, NOMINAL_CODE, 1000, 0.0, 0.85)
    assert run["error_s"][-1] == pytest.approx(2e-15 / 200e-6, rel=0.01)


def test_frequency_offset_is_pulled_in():
    params = LoopParameters.nominal()
    run = loop.simulate(params, 16, NOMINAL_CODE, 2000, 0.0, 0.80)
    assert np.abs(run["error_s"][-50:]).max() < 0.5e-12
    assert run["vctrl"][-1] == pytest.approx(0.85, abs=1e-4)


def test_nominal_parameters_are_valid_and_round_trip(tmp_path):
    params = LoopParameters.nominal()
    params.validate()
    path = tmp_path / "loop.json"
    params.to_json(path)
    again = LoopParameters.from_json(path)
    assert again == params
    assert loop.bandwidth(again, 16, NOMINAL_CODE) == loop.bandwidth(params, 16, NOMINAL_CODE)


@pytest.mark.parametrize("name, value, message", [
    ("r1", None, "r1 is missing"),
    ("c1", math.nan, "c1 = nan is not finite"),
    ("c2", math.inf, "not finite"),
    ("c2", -1e-12, "out of range"),
    ("delay", 8e-9, "out of range"),
    ("delay", "1n", "not a number"),
    ("ratio", 32.0, "integer"),
    ("vforce", (0.85, 0.65, 1.05), "must rise"),
    ("vforce", (0.65, 0.85), "3 numbers"),
    ("icp", {}, "missing or empty"),
    ("icp", {40: 1e-4}, "code 40"),
    ("icp", {3: math.nan}, "not finite"),
    ("charge_zero", None, "missing"),
    ("curves", {16: [(0.45, 3.9e9)]}, "at least two"),
    ("curves", {16: [(0.85, 4.0e9), (0.45, 3.9e9)]}, "ascending"),
    ("curves", {16: [(0.45, math.nan), (1.25, 4.1e9)]}, "not finite"),
    ("curves", {32: [(0.45, 3.9e9), (1.25, 4.1e9)]}, "band 32"),
    ("duty", {"i": (50.0, 0.4)}, "channels"),
    ("duty", {"i": (50.0, 0.4), "q": (50.0, 0.4)}, "channels"),
    ("duty", {"i": (50.0, 0.4), "q": (50.0, 0.4), "ib": (50.0, 0.4), "qb": (50.0, math.nan)}, "not finite"),
])
def test_bad_parameters_fail(name, value, message):
    params = dataclasses.replace(LoopParameters.nominal(), **{name: value})
    with pytest.raises(ModelError, match=message):
        params.validate()
    with pytest.raises(ModelError):
        loop.bandwidth(params, 16, NOMINAL_CODE)


def test_unstable_loop_fails():
    params = LoopParameters.nominal()
    params.icp = {code: 100 * value for code, value in params.icp.items()}
    with pytest.raises(ModelError, match="unstable"):
        loop.peaking_db(params, 16, NOMINAL_CODE)


def test_garbled_or_incomplete_json_fails(tmp_path):
    path = tmp_path / "loop.json"
    LoopParameters.nominal().to_json(path)
    record = json.loads(path.read_text())

    del record["c2"]
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match="missing parameters \\['c2'\\]"):
        LoopParameters.from_json(path)

    record["c2"] = 1e-12
    record["kvco"] = 1.5e8
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match="unknown"):
        LoopParameters.from_json(path)

    path.write_text('{"curves": ')
    with pytest.raises(ModelError):
        LoopParameters.from_json(path)
    with pytest.raises(ModelError):
        LoopParameters.from_json(tmp_path / "absent.json")


def test_parameters_carry_the_four_duty_channels(tmp_path):
    params = LoopParameters(curves={16: [(0.45, 3.9e9), (1.25, 4.1e9)]}, icp={0: 1e-4}, charge_zero={0: 0.0},
                            r1=15e3, c1=44e-12, c2=1e-12, delay=1e-9, vforce=(0.65, 0.85, 1.05))
    path = tmp_path / "loop.json"
    params.to_json(path)
    assert list(json.loads(path.read_text())["duty"]) == ["i", "q", "ib", "qb"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_cold", "ff_hot"])
def test_corner_files_hold_what_the_writer_writes(corner, tmp_path):
    source = CASES / f"loop_params_{corner}.json"
    copy = tmp_path / source.name
    LoopParameters.from_json(source).to_json(copy)
    assert copy.read_text() == source.read_text()


def test_bad_simulation_inputs_fail():
    params = LoopParameters.nominal()
    with pytest.raises(ModelError):
        loop.simulate(params, 16, NOMINAL_CODE, 0, 0.0, 0.85)
    with pytest.raises(ModelError):
        loop.simulate(params, 16, NOMINAL_CODE, 10, math.nan, 0.85)
    with pytest.raises(ModelError):
        loop.simulate(params, 16, 32, 10, 0.0, 0.85)
    with pytest.raises(ModelError):
        loop.simulate(params, 16, NOMINAL_CODE, 10, 0.0, -0.1)
