import numpy as np
import pytest

from benches import pump
from benches.site import BenchError

PS = 1e-12


def line(icp, offset_charge, errors):
    return offset_charge + icp * np.asarray(errors)


def test_cycle_charge_of_a_constant_current():
    time = np.linspace(0.0, 40e-9, 4001)
    current = np.full_like(time, 100e-6)
    charges = pump.cycle_charges(time, current, [0.0, 8e-9, 16e-9])
    assert charges == pytest.approx([0.8e-12] * 3, rel=1e-9)


def test_cycle_charge_of_a_pulse_lands_in_its_own_cycle():
    time = np.linspace(0.0, 24e-9, 24001)
    current = np.where((time >= 9e-9) & (time < 9.2e-9), 200e-6, 0.0)
    charges = pump.cycle_charges(time, current, [0.0, 8e-9, 16e-9])
    assert charges == pytest.approx([0.0, 40e-15, 0.0], abs=0.5e-15)


def test_ripple_of_whole_periods_adds_no_charge():
    time = np.linspace(0.0, 16e-9, 64001)
    current = 60e-6 + 1e-3 * np.sin(2 * np.pi * 8e9 * time)
    charges = pump.cycle_charges(time, current, [0.0, 8e-9])
    assert charges == pytest.approx([0.48e-12, 0.48e-12], rel=1e-4)


def test_charge_window_outside_the_waveform_fails():
    time = np.linspace(0.0, 8e-9, 101)
    with pytest.raises(BenchError):
        pump.cycle_charges(time, np.zeros_like(time), [1e-9])


def test_slope_and_zero_of_a_line():
    errors = np.arange(-100, 101, 10) * PS
    icp, zero = pump.slope_and_zero(errors, line(120e-6, 1.5e-15, errors))
    assert icp == pytest.approx(120e-6, rel=1e-9)
    assert zero == pytest.approx(1.5e-15, rel=1e-9)


def test_slope_and_zero_do_not_depend_on_the_order():
    errors = np.arange(-40, 41, 20) * PS
    charges = line(60e-6, -0.6e-15, errors)
    forward = pump.slope_and_zero(errors, charges)
    backward = pump.slope_and_zero(errors[::-1], charges[::-1])
    assert forward == pytest.approx(backward)


def test_incremental_gain_finds_the_dip_in_both_orders():
    errors = np.arange(-30, 31, 10) * PS
    charges = line(100e-6, 0.0, errors)
    charges[4:] -= 0.5e-15
    gains = pump.incremental_gains(errors, charges)
    assert gains.min() == pytest.approx(50e-6, rel=1e-9)
    assert pump.incremental_gains(errors[::-1], charges[::-1]) == pytest.approx(gains)


def test_falling_charge_gives_a_negative_gain():
    errors = np.array([-10, 0, 10]) * PS
    gains = pump.incremental_gains(errors, -line(100e-6, 0.0, errors))
    assert gains == pytest.approx([-100e-6, -100e-6])


def test_summary_takes_the_worst_code_in_either_order():
    errors = np.arange(-100, 101, 10) * PS
    weak = line(60e-6, 0.6e-15, errors)
    weak[12:] -= 0.3e-15
    strong = line(370e-6, -3.7e-15, errors)
    for order in ((0, 31), (31, 0)):
        data = {0: (errors, weak, 60e-6), 31: (errors, strong, 370e-6)}
        figures = pump.summary({code: data[code] for code in order})
        assert figures["gain_min_share"] == pytest.approx(0.5, rel=0.02)
        assert figures["static_offset_ps"] == pytest.approx(10.0, rel=0.05)
        assert figures["icp_code31_ua"] == pytest.approx(370.0, rel=1e-6)


def test_offset_is_charge_over_current_not_current_over_charge():
    errors = np.arange(-20, 21, 10) * PS
    figures = pump.summary({16: (errors, line(220e-6, 2.2e-15, errors), 220e-6)})
    assert figures["static_offset_ps"] == pytest.approx(10.0, rel=1e-6)
    assert figures["gain_min_share"] == pytest.approx(1.0, rel=1e-6)


def test_sweep_points_skip_the_first_cycle_of_each_step():
    errors = pump.error_schedule([-10 * PS, 0.0, 10 * PS], cycles_per_error=3, settle=2, lead=0)
    charges = np.array([9, 9, 9, -1, -1, 9, 0, 0, 9, 1, 1]) * 1e-15
    point_errors, point_charges = pump.sweep_points(errors, charges, 3, cycles_per_error=3, settle=2, lead=0)
    assert point_errors == pytest.approx([-10 * PS, 0.0, 10 * PS])
    assert point_charges == pytest.approx([-1e-15, 0.0, 1e-15])


@pytest.mark.parametrize("errors, charges", [
    (np.array([0.0, 10 * PS]), np.array([0.0])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 0.0, 10 * PS]), np.array([0.0, 1e-15, 2e-15])),
    (np.array([0.0, np.nan, 10 * PS]), np.array([0.0, 1e-15, 2e-15])),
])
def test_garbled_points_fail(errors, charges):
    with pytest.raises(BenchError):
        pump.incremental_gains(errors, charges)


def test_errors_that_miss_zero_fail():
    errors = np.array([10, 20, 30]) * PS
    with pytest.raises(BenchError):
        pump.slope_and_zero(errors, line(100e-6, 0.0, errors))


def test_summary_without_a_static_current_fails():
    errors = np.arange(-20, 21, 10) * PS
    with pytest.raises(BenchError):
        pump.summary({0: (errors, line(60e-6, 0.0, errors), 0.0)})
    with pytest.raises(BenchError):
        pump.summary({})


def test_lead_steps_come_first_and_are_not_measured():
    errors = pump.error_schedule([0.0, 10 * PS, 20 * PS], cycles_per_error=1, settle=3, lead=2)
    assert np.array(errors) / PS == pytest.approx([-20, -20, -20, -20, -10, 0, 10, 20])
    charges = np.array([5, 5, 5, 5, 5, 0, 1, 2]) * 1e-15
    point_errors, point_charges = pump.sweep_points(errors, charges, 3, cycles_per_error=1, settle=3, lead=2)
    assert point_errors / PS == pytest.approx([0, 10, 20])
    assert point_charges == pytest.approx([0, 1e-15, 2e-15])


def test_wrong_count_of_cycles_fails():
    with pytest.raises(BenchError):
        pump.sweep_points(np.zeros(10), np.zeros(10), 3, cycles_per_error=3, settle=2, lead=0)


def test_pin_errors_are_feedback_less_reference():
    time = np.linspace(0.0, 24e-9, 240001)
    vdd = 1.8
    reference = vdd * (((time - 1.97e-9) % 8e-9) < 4e-9) * (time > 1.97e-9)
    feedback = vdd * (((time - 2e-9) % 8e-9) < 4e-9) * (time > 2e-9)
    errors = pump.pin_errors(time, reference, feedback, vdd, 2)
    assert errors == pytest.approx([30 * PS, 30 * PS], abs=0.2 * PS)


def test_pin_errors_without_reference_edges_fail():
    time = np.linspace(0.0, 24e-9, 24001)
    feedback = 1.8 * (((time - 2e-9) % 8e-9) < 4e-9) * (time > 2e-9)
    with pytest.raises(BenchError):
        pump.pin_errors(time, np.zeros_like(time), feedback, 1.8, 2)


def test_code_outside_five_bits_fails():
    assert pump.bits(16) == [0, 0, 0, 0, 1]
    with pytest.raises(BenchError):
        pump.bits(32)
