import math

import numpy as np
import pytest

from model import isf

F0 = 4e9
PERIOD = 1 / F0
STEP = PERIOD / 200
AMPLITUDE = 1.2
CHARGE_SHARE = 0.01
BOLTZMANN = 1.380649e-23


def kick_schedule(count=24, spacing=6):
    times = 8 * PERIOD + np.arange(count) * (spacing + 1 / count) * PERIOD
    return np.round(times / STEP) * STEP


def cosine_records(kicks, gamma=lambda phase: -np.sin(phase), share=CHARGE_SHARE, stop=None, drift=0.0,
                   growth=0.0):
    """Unkicked and kicked records of v = A cos(w t + theta), theta stepping by gamma(phase) * dq / qmax at each kick.

    drift keeps the phase moving after each kick (rad/s), growth scales the amplitude after each kick.
    """
    stop = stop or kicks[-1] + 7 * PERIOD
    time = np.arange(0, stop, STEP)
    omega = 2 * math.pi * F0
    theta = np.zeros_like(time)
    scale = np.ones_like(time)
    for kick in kicks:
        phase = (omega * kick) % (2 * math.pi)
        after = time >= kick
        theta[after] += gamma(phase) * share
        theta[after] += drift * (time[after] - kick)
        scale[after] *= 1 + growth
    return (time, AMPLITUDE * np.cos(omega * time)), (time, AMPLITUDE * scale * np.cos(omega * time + theta))


def test_cosine_oscillator_gives_minus_sine():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks)
    qmax = 1.3e-12
    phases, gamma = isf.isf_samples(base, kicked, kicks, CHARGE_SHARE * qmax, qmax)
    assert np.max(np.abs(gamma + np.sin(phases))) < 0.005
    function = isf.Isf(phases, gamma)
    assert function.rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(function.dc) < 0.005


def test_kick_phases_cover_the_cycle_in_the_cosine_convention():
    kicks = kick_schedule()
    base, _ = cosine_records(kicks)
    phases = isf.phase_at(base, kicks)
    expected = (2 * math.pi * F0 * kicks) % (2 * math.pi)
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - expected))))) < 0.01
    assert np.ptp(np.sort(phases)) > 1.8 * math.pi


def test_a_shifted_isf_gives_the_sign_and_size_of_the_charge():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks, gamma=lambda phase: 0.5 * np.sin(phase))
    qmax = 1.0e-12
    phases, gamma = isf.isf_samples(base, kicked, kicks, CHARGE_SHARE * qmax, qmax)
    assert np.max(np.abs(gamma - 0.5 * np.sin(phases))) < 0.005
    # the same record read with twice the charge gives half the function
    _, halved = isf.isf_samples(base, kicked, kicks, 2 * CHARGE_SHARE * qmax, qmax)
    assert np.allclose(halved, gamma / 2)


def test_differential_isf_from_one_node_and_its_mirror():
    grid = isf.phase_grid(48)
    single = isf.Isf(grid, -0.5 * np.sin(grid) + 0.05)
    differential = single.minus(single.shifted(math.pi))
    assert differential.rms == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(differential.dc) < 1e-9
    assert differential(np.array([math.pi / 2]))[0] == pytest.approx(-1.0)


def test_white_noise_constant_matches_a_noisy_rlc_tank():
    # tank noise 4kT/R alone: L = kT / (R C^2 A^2 dw^2) from the noise voltage across the tank
    temperature, resistance, capacitance = 300.0, 400.0, 1.0e-12
    offsets = np.array([1e5, 1e6, 1e7])
    grid = isf.phase_grid(64)
    qmax = capacitance * AMPLITUDE
    term = isf.white_term(-np.sin(grid), np.full(grid.size, 4 * BOLTZMANN * temperature / resistance))
    estimate = isf.ssb_phase_noise(offsets, term, qmax)
    expected = BOLTZMANN * temperature / (resistance * capacitance ** 2 * AMPLITUDE ** 2 * (2 * math.pi * offsets) ** 2)
    assert estimate == pytest.approx(expected, rel=1e-9)


def test_flicker_upconverts_through_the_dc_term_only():
    grid = isf.phase_grid(64)
    density = np.ones((grid.size, 3)) * 1e-20
    assert np.allclose(isf.flicker_term(-np.sin(grid), density), 0.0, atol=1e-30)
    assert isf.flicker_term(np.full(grid.size, 0.1), density) == pytest.approx(np.full(3, 1e-22))
    # a noise that flows only while sin > 0 meets only that half of -sin
    gated = np.where(np.sin(grid) > 0, 1.0, 0.0)[:, None] * density
    expected = (np.mean(-np.sin(grid) * np.where(np.sin(grid) > 0, 1.0, 0.0)) * 1e-10) ** 2
    assert isf.flicker_term(-np.sin(grid), gated) == pytest.approx(np.full(3, expected))


def test_log_interpolation_between_offsets():
    offsets = np.array([1e3, 1e4, 1e5])
    values = np.array([-60.0, -90.0, -120.0])
    assert isf.log_interp(math.sqrt(1e3 * 1e4), offsets, values) == pytest.approx(-75.0)
    with pytest.raises(isf.IsfError):
        isf.log_interp(1e6, offsets, values)


def test_gate_sensitivity_sign():
    offsets = np.array([-0.01, 0.0, 0.01])
    frequencies = 4.0e9 - 30e6 * offsets
    assert isf.gate_sensitivity(offsets, frequencies) == pytest.approx(-30e6)
    assert isf.gate_sensitivity(offsets, frequencies[::-1]) == pytest.approx(30e6)
    assert isf.gate_sensitivity(offsets[::-1], frequencies[::-1]) == pytest.approx(-30e6)


@pytest.mark.parametrize("offsets, frequencies", [
    ([0.01], [4e9]),
    ([0.01, 0.01], [4e9, 4.1e9]),
    ([0.0, 0.01], [4e9, float("nan")]),
    ([0.0, 0.01], [4e9, -4e9]),
    ([0.0, 0.01, 0.02], [4e9, 4e9]),
])
def test_gate_sensitivity_refuses_bad_inputs(offsets, frequencies):
    with pytest.raises(isf.IsfError):
        isf.gate_sensitivity(offsets, frequencies)


def test_records_on_different_grids_fail():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks)
    shifted = (kicked[0] + STEP / 2, kicked[1])
    with pytest.raises(isf.IsfError, match="time grid"):
        isf.kick_shifts(base, shifted, kicks)
    shorter = (kicked[0][:-10], kicked[1][:-10])
    with pytest.raises(isf.IsfError, match="time grid"):
        isf.kick_shifts(base, shorter, kicks)


def test_a_kick_that_does_not_settle_fails():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks, drift=2e6)
    with pytest.raises(isf.IsfError, match="not settled"):
        isf.kick_shifts(base, kicked, kicks)


def test_an_amplitude_that_does_not_recover_fails():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks, growth=0.005)
    with pytest.raises(isf.IsfError, match="amplitude"):
        isf.kick_shifts(base, kicked, kicks)


def test_too_few_kicks_fail():
    kicks = kick_schedule(count=10)
    base, kicked = cosine_records(kicks)
    with pytest.raises(isf.IsfError, match="at least"):
        isf.kick_shifts(base, kicked, kicks)


def test_a_missing_cycle_fails():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks)
    value = kicked[1].copy()
    gap = (kicked[0] > kicks[5] + 2.2 * PERIOD) & (kicked[0] < kicks[5] + 3.3 * PERIOD)
    value[gap] = AMPLITUDE
    with pytest.raises(isf.IsfError, match="missing"):
        isf.kick_shifts(base, (kicked[0], value), kicks)


def test_a_flat_record_fails():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks)
    with pytest.raises(isf.IsfError, match="flat"):
        isf.kick_shifts(base, (kicked[0], np.zeros_like(kicked[1])), kicks)
    with pytest.raises(isf.IsfError, match="flat"):
        isf.kick_shifts((base[0], np.full_like(base[1], 0.9)), kicked, kicks)


def test_kicks_too_close_together_fail():
    kicks = kick_schedule(spacing=2)
    base, kicked = cosine_records(kicks)
    with pytest.raises(isf.IsfError, match="closer"):
        isf.kick_shifts(base, kicked, kicks)
