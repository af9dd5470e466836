import math
import types
from pathlib import Path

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
                   growth=0.0, lagging=None):
    """Unkicked and kicked records of v = A cos(w t + theta), theta stepping by gamma(phase) * dq / qmax at each kick.

    drift keeps the phase moving after each kick (rad/s), growth scales the amplitude after each kick,
    and the kick numbered lagging moves the phase with a time constant of ten cycles instead of at once.
    """
    stop = stop or kicks[-1] + 7 * PERIOD
    time = np.arange(0, stop, STEP)
    omega = 2 * math.pi * F0
    theta = np.zeros_like(time)
    scale = np.ones_like(time)
    for number, kick in enumerate(kicks):
        phase = (omega * kick) % (2 * math.pi)
        after = time >= kick
        if number == lagging:
            theta[after] += gamma(phase) * share * (1 - np.exp(-(time[after] - kick) / (10 * PERIOD)))
        else:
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


@pytest.mark.parametrize("lagging", [0, 23])
def test_one_slow_kick_fails_wherever_it_lies(lagging):
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks, gamma=lambda phase: np.ones_like(phase), lagging=lagging)
    with pytest.raises(isf.IsfError, match="not settled"):
        isf.kick_shifts(base, kicked, kicks)


def test_isf_needs_a_charge_and_a_qmax():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks)
    for charge, qmax in ((0.0, 1e-12), (float("nan"), 1e-12), (1e-14, 0.0), (1e-14, -1e-12)):
        with pytest.raises(isf.IsfError, match="charge"):
            isf.isf_samples(base, kicked, kicks, charge, qmax)


def test_a_kick_that_delays_the_oscillation_gives_a_negative_shift():
    kicks = kick_schedule()
    base, kicked = cosine_records(kicks, gamma=lambda phase: -np.ones_like(phase))
    shifts = isf.kick_shifts(base, kicked, kicks)
    assert shifts == pytest.approx(np.full(kicks.size, -CHARGE_SHARE), abs=1e-4)


def test_tank_qmax_of_a_known_tank():
    # 1.5 nH resonates with 1.0554 pF at 4 GHz
    assert isf.tank_qmax(1.0, 4e9, 1.5e-9) == pytest.approx(1.0554e-12, rel=1e-3)
    assert isf.tank_qmax(2.0, 4e9, 1.5e-9) == pytest.approx(2 * isf.tank_qmax(1.0, 4e9, 1.5e-9))


def test_flicker_from_a_gate_offset_of_known_size():
    # 1 MHz/V on 1e-12 V^2/Hz at 10 kHz: S_phi = 1e12 * 1e-12 / 1e8 and L = S_phi / 2
    assert isf.flicker_from_gate(1e6, 1e-12, 1e4) == pytest.approx(0.5e-8)
    assert isf.flicker_from_gate(-1e6, 1e-12, 2e4) == pytest.approx(0.5e-8 / 4)


# the oscillator bench's own pieces

CORE = (Path(__file__).resolve().parent.parent / "ip" / "vco_core.sp").read_text()


@pytest.fixture
def bench():
    from benches import vco_noise
    return vco_noise


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.split() and line.split()[0].startswith("x")}


def test_the_twin_shorts_every_drain_resistor_and_nothing_else(bench):
    twin = bench.core_variant(CORE, "vco_core_twin", shorted=True)
    free, shorted = instances(CORE), instances(twin)
    removed = set(free) - set(shorted)
    assert removed == {"xrp1a", "xrp1b", "xrp1c", "xrp1d", "xrp2a", "xrp2b", "xrp2c", "xrp2d",
                       "xrn1a", "xrn1b", "xrn2a", "xrn2b"}
    assert shorted["xmn1"][1] == "tp" and shorted["xmn2"][1] == "tn"
    assert shorted["xmp1"][1] == "tp" and shorted["xmp2"][1] == "tn"
    for name in set(shorted) - {"xmn1", "xmn2", "xmp1", "xmp2"}:
        assert shorted[name] == free[name]
    assert twin.splitlines()[0].split()[:2] == [".subckt", "vco_core_twin"]
    assert twin.rstrip().splitlines()[-1] == ".ends vco_core_twin"


def test_a_core_without_drain_resistors_fails(bench):
    twin = bench.core_variant(CORE, "vco_core_twin", shorted=True)
    with pytest.raises(bench.BenchError, match="no drain resistors"):
        bench.core_variant(twin, "again", shorted=True)


def test_the_tp_side_switches_of_both_cores(bench):
    for text in (CORE, bench.core_variant(CORE, "twin", shorted=True)):
        side = bench.tp_side(text)
        assert side["nfet"].name == "xmn1" and side["pfet"].name == "xmp1"
    no_pfet = "\n".join(line for line in CORE.splitlines() if not line.startswith("xmp"))
    with pytest.raises(bench.BenchError, match="pFET"):
        bench.tp_side(no_pfet)


def test_a_positive_gate_offset_raises_the_gate_of_one_switch(bench):
    side = bench.tp_side(CORE)
    text = bench.gate_offset_core(CORE, "vco_core_gate", side["nfet"], 0.02)
    found = instances(text)
    assert found["xmn1"][2] == "gate_offset" and found["xmn2"][2] == "tp"
    source = next(line.split() for line in text.splitlines() if line.startswith("vgate_offset"))
    # v(gate_offset) - v(tn) = +20 mV
    assert source[1:3] == ["gate_offset", "tn"] and float(source[-1]) == pytest.approx(0.02)
    missing = bench.Device("xmn9", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", "")
    with pytest.raises(bench.BenchError, match="xmn9"):
        bench.gate_offset_core(CORE, "vco_core_gate", missing, 0.02)


def test_each_kick_carries_its_charge_at_its_time(bench):
    times = bench.kick_times(8 * PERIOD, PERIOD, STEP)
    line = bench.kick_source("tp", times, 10e-15, STEP)
    numbers = [float(value) for value in line.split("pwl(")[1].replace("\n+", " ").rstrip(")").split()]
    moments, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert moments.size == 4 * times.size
    for index, moment in enumerate(times):
        segment = slice(4 * index, 4 * index + 4)
        assert np.trapezoid(currents[segment], moments[segment]) == pytest.approx(10e-15, rel=1e-4)
        assert moments[4 * index] == pytest.approx(moment)


def test_the_kicks_cover_the_cycle_once(bench):
    times = bench.kick_times(8 * PERIOD, PERIOD, STEP)
    assert times.size == bench.KICKS >= isf.MIN_KICKS
    fractions = np.sort((times / PERIOD) % 1)
    assert np.max(np.diff(fractions)) < 1.5 / bench.KICKS
    assert fractions[-1] - fractions[0] > 1 - 1.5 / bench.KICKS


def test_settled_frequency_reads_after_the_settling_cycles(bench):
    time = np.arange(0, 60 * PERIOD, STEP)
    # 4 GHz for the first ten cycles, then 1 MHz higher
    late = 10 * PERIOD
    phase = 2 * math.pi * (F0 * time + 1e6 * np.clip(time - late, 0, None))
    hertz = bench.settled_frequency((time, np.cos(phase)), PERIOD)
    assert hertz == pytest.approx(F0 + 1e6, abs=2e3)


def test_gate_check_flicker_of_known_size(bench):
    frequency = np.logspace(3, 10, 71)
    density = 1e-16 + 1e-8 / frequency
    check = bench.GateCheck({}, {"nfet": 1e6}, {"nfet": (frequency, density)}, 4e9)
    # two switches of 1e-12 V^2/Hz at 10 kHz through 1 MHz/V
    assert check.flicker_at("nfet", 1e4) == pytest.approx(10 * math.log10(1e-8), abs=0.01)
    assert check.flicker_at("nfet", 1e5) == pytest.approx(10 * math.log10(1e-11), abs=0.01)


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1e3\n", "a b\n1 2\n3 x\n", "a b\n1 2\n3 nan\n"])
def test_a_garbled_noise_table_fails(bench, tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_columns(path)
    with pytest.raises(bench.BenchError, match="no data"):
        bench.read_columns(tmp_path / "absent.txt")


def test_a_garbled_raw_file_fails(bench, tmp_path):
    path = tmp_path / "startup.raw"
    path.write_text("Title: start-up\nNo. Variables: 2\nValues:\n")
    with pytest.raises(bench.BenchError, match="raw"):
        bench.read_raw(path)


def test_a_current_offset_goes_from_the_source_into_the_drain(bench):
    side = bench.tp_side(CORE)
    text = bench.current_offset_core(CORE, "vco_core_current", side["nfet"], 5e-5)
    source = next(line.split() for line in text.splitlines() if line.startswith("icurrent_offset"))
    # ngspice drives a positive current from the first node through the source to the second
    assert source[1:3] == ["vssl", "dn1"] and float(source[-1]) == pytest.approx(5e-5)
    assert text.rstrip().splitlines()[-1] == ".ends vco_core_current"
    missing = bench.Device("xmn9", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", "")
    with pytest.raises(bench.BenchError, match="xmn9"):
        bench.current_offset_core(CORE, "vco_core_current", missing, 5e-5)


def test_the_isf_predicts_the_frequency_step_of_a_dc_current(bench):
    side = bench.tp_side(CORE)
    grid = isf.phase_grid(48)
    drain = isf.Isf(grid, 0.3 * np.sin(grid) - 0.05)
    source = isf.Isf(grid, np.full(grid.size, 0.01))
    result = types.SimpleNamespace(isfs={"dn1": drain, "vssl": source}, qmax=1e-12)
    check = bench.GateCheck(side, {}, {}, 4e9)
    # dw = I * (dc of drain less source) / qmax
    assert check.predicted(result, "nfet") == pytest.approx(-0.06 / (2 * math.pi * 1e-12))


def test_gate_sensitivity_from_settled_records_keeps_its_sign(bench):
    time = np.arange(0, 60 * PERIOD, STEP)
    offsets = np.array(bench.GATE_OFFSETS)
    for slope in (50e6, -50e6):
        frequencies = [bench.settled_frequency((time, np.cos(2 * math.pi * (F0 + slope * offset) * time)), PERIOD)
                       for offset in offsets]
        assert isf.gate_sensitivity(offsets, frequencies) == pytest.approx(slope, rel=1e-3)
