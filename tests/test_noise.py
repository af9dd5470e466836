import math
import sys
import types
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.loop import LoopParameters
from model.noise import NoiseError

NOMINAL_BAND = 16
NOMINAL_CODE = 14
GRID = np.logspace(3, 9, 601)
OUTPUT_HZ = 2e9


def flat_sources(offsets, oscillator_dbc=-200.0):
    zeros = np.zeros_like(offsets)
    return {"oscillator": np.full_like(offsets, oscillator_dbc), "pump": zeros, "divider": zeros,
            "reference": zeros, "output": zeros}


# integration against known answers

def test_flat_phase_noise_integrates_to_its_known_jitter():
    level = -120.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (1e8 - 1e4)) / (2 * math.pi * OUTPUT_HZ)
    jitter = noise.jitter_from_dbc(GRID, np.full_like(GRID, level), OUTPUT_HZ)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter == pytest.approx(1.1254e-12, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_known_jitter():
    level, corner = -100.0, 1e6
    l_dbc = level - 20 * np.log10(GRID / corner)
    power = 10 ** (level / 10) * corner ** 2 * (1 / 1e4 - 1 / 1e8)
    expected = math.sqrt(2 * power) / (2 * math.pi * OUTPUT_HZ)
    assert noise.jitter_from_dbc(GRID, l_dbc, OUTPUT_HZ) == pytest.approx(expected, rel=1e-9)


def test_a_coarse_grid_gives_the_same_power_law_integral():
    offsets = np.array([1e4, 1e8])
    l_dbc = np.array([-60.0, -140.0])
    fine = np.logspace(4, 8, 4001)
    assert noise.jitter_from_dbc(offsets, l_dbc, OUTPUT_HZ) == pytest.approx(
        noise.jitter_from_dbc(fine, -60 - 20 * np.log10(fine / 1e4), OUTPUT_HZ), rel=1e-9)


def test_jitter_halves_in_seconds_at_twice_the_carrier():
    l_dbc = np.full_like(GRID, -130.0)
    assert noise.jitter_from_dbc(GRID, l_dbc, 4e9) == pytest.approx(noise.jitter_from_dbc(GRID, l_dbc, 2e9) / 2)


def test_white_edge_jitter_spreads_over_half_the_edge_rate():
    sigma, rate = 100e-15, 2e9
    offsets = np.logspace(3, np.log10(0.999 * rate / 2), 400)
    density = noise.edge_timing(offsets, sigma, rate)
    total = noise.integrate(offsets, density, 1e3, offsets[-1])
    assert math.sqrt(total) == pytest.approx(sigma, rel=2e-3)


def test_a_pump_window_passes_white_noise_by_its_share_and_slow_noise_by_its_square():
    period, window = 8e-9, 0.4e-9
    offsets = np.logspace(3, 12, 901)
    white = noise.windowed_density(offsets, np.full_like(offsets, 1e-22), window, period, [1e4, 1e6])
    assert white == pytest.approx(np.full(2, 1e-22 * window / period), rel=0.01)
    slow = 1e-22 * (1e4 / offsets) ** 3
    shaped = noise.windowed_density(offsets, slow, window, period, [1e4, 1e5])
    assert shaped == pytest.approx(np.array([1e-22, 1e-25]) * (window / period) ** 2, rel=0.01)


def test_a_window_longer_than_the_period_fails():
    offsets = np.logspace(3, 10, 50)
    with pytest.raises(NoiseError, match="window"):
        noise.windowed_density(offsets, np.full_like(offsets, 1e-22), 9e-9, 8e-9, [1e4])


# loop shaping at its limits

def shaped(sources):
    params = LoopParameters.nominal()
    return noise.closed_loop_noise(params, NOMINAL_BAND, NOMINAL_CODE, GRID, sources, 27.0)


def at(offsets, values, frequency):
    return float(np.interp(np.log(frequency), np.log(offsets), values))


def test_oscillator_noise_passes_above_the_bandwidth_and_is_suppressed_below():
    free = -120 - 20 * np.log10(GRID / 1e6)
    components = shaped(flat_sources(GRID) | {"oscillator": free})
    oscillator = components["oscillator"] + 6.0206
    assert at(GRID, oscillator, 50e6) == pytest.approx(at(GRID, free, 50e6), abs=0.2)
    assert at(GRID, oscillator, 1e5) < at(GRID, free, 1e5) - 20
    assert at(GRID, oscillator, 1e4) < at(GRID, free, 1e4) - 40


def test_pump_noise_passes_below_the_bandwidth_and_is_suppressed_above():
    density = np.full_like(GRID, 1e-22)
    components = shaped(flat_sources(GRID) | {"pump": density})
    params = LoopParameters.nominal()
    icp = 60e-6 + 10e-6 * NOMINAL_CODE
    in_band = 10 * math.log10((2 * math.pi * params.ratio) ** 2 * 1e-22 / icp ** 2 / 4 / 2)
    assert at(GRID, components["pump"], 1e4) == pytest.approx(in_band, abs=0.1)
    assert at(GRID, components["pump"], 40e6) < in_band - 20
    assert at(GRID, components["pump"], 80e6) < -1000


def test_divider_noise_is_the_pump_s_input_referred_twin():
    params = LoopParameters.nominal()
    icp = 60e-6 + 10e-6 * NOMINAL_CODE
    timing = np.full_like(GRID, 1e-30)
    pump = shaped(flat_sources(GRID) | {"pump": timing * icp ** 2 / params.ref_period ** 2})["pump"]
    divider = shaped(flat_sources(GRID) | {"divider": timing})["divider"]
    assert np.allclose(pump, divider, atol=1e-6)


def test_r1_noise_peaks_near_the_bandwidth():
    components = shaped(flat_sources(GRID))
    r1 = components["r1"]
    peak = GRID[np.argmax(r1)]
    assert 0.3e6 < peak < 10e6
    assert at(GRID, r1, 1e4) < r1.max() - 20


def test_output_path_adds_unshaped():
    sigma = 50e-15
    timing = noise.edge_timing(GRID, sigma, OUTPUT_HZ)
    components = shaped(flat_sources(GRID) | {"output": timing})
    expected = 10 * math.log10((2 * math.pi * OUTPUT_HZ) ** 2 * 2 * sigma ** 2 / OUTPUT_HZ / 2)
    assert at(GRID, components["output"], 1e4) == pytest.approx(expected, abs=1e-6)
    assert at(GRID, components["output"], 5e6) == pytest.approx(expected, abs=1e-6)


def test_budget_adds_components_in_power():
    components = shaped(flat_sources(GRID, -130.0) | {"output": noise.edge_timing(GRID, 80e-15, OUTPUT_HZ)})
    total, each = noise.jitter_budget(GRID, components, OUTPUT_HZ)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in each.values())), rel=1e-6)


# known-wrong inputs

def test_offsets_that_miss_the_band_fail():
    with pytest.raises(NoiseError, match="do not cover"):
        noise.jitter_from_dbc(np.logspace(5, 9, 50), np.full(50, -120.0), OUTPUT_HZ)
    with pytest.raises(NoiseError, match="do not cover"):
        noise.jitter_from_dbc(np.logspace(3, 7.9, 50), np.full(50, -120.0), OUTPUT_HZ)


def test_a_nan_fails():
    l_dbc = np.full_like(GRID, -120.0)
    l_dbc[300] = np.nan
    with pytest.raises(NoiseError, match="not finite"):
        noise.jitter_from_dbc(GRID, l_dbc, OUTPUT_HZ)
    with pytest.raises(NoiseError, match="not finite"):
        shaped(flat_sources(GRID) | {"oscillator": l_dbc})


def test_a_negative_density_fails():
    density = np.full_like(GRID, 1e-22)
    density[10] = -1e-22
    with pytest.raises(NoiseError, match="negative"):
        shaped(flat_sources(GRID) | {"pump": density})


def test_a_missing_source_fails():
    sources = flat_sources(GRID)
    del sources["divider"]
    with pytest.raises(NoiseError, match="divider"):
        shaped(sources)
    components = shaped(flat_sources(GRID))
    del components["reference"]
    with pytest.raises(NoiseError, match="reference"):
        noise.jitter_budget(GRID, components, OUTPUT_HZ)


def test_falling_offsets_fail():
    with pytest.raises(NoiseError, match="rising"):
        noise.jitter_from_dbc(GRID[::-1], np.full_like(GRID, -120.0), OUTPUT_HZ)


# bench arithmetic, with a stand-in for the oscillator's noise

@dataclass
class StandIn:
    """Free-running oscillator noise of a known shape, in place of benches.vco_noise."""
    f0: float = 4.0e9
    level_1m: float = -118.0
    offsets: np.ndarray = field(default_factory=lambda: np.logspace(3, 9, 121))
    cpu_seconds: float = 0.0

    def __post_init__(self):
        self.total_dbc = self.level_1m - 20 * np.log10(self.offsets / 1e6)
        self.sources = {"tank": self.total_dbc - 3.0103, "core": self.total_dbc - 3.0103}

    def at(self, offset):
        return float(np.interp(np.log(offset), np.log(self.offsets), self.total_dbc))


@pytest.fixture
def bench(monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from benches import noise as bench_module
    return bench_module


def test_oscillator_figures_from_the_stand_in(bench, monkeypatch):
    free, twin = StandIn(), StandIn(level_1m=-117.5)
    twin.total_dbc = twin.total_dbc + 12 * (twin.offsets < 1e5)
    module = types.SimpleNamespace(oscillator_noise=lambda site, band, vctrl, shorted=False: twin if shorted else free)
    monkeypatch.setitem(sys.modules, "benches.vco_noise", module)
    got_free, got_twin = bench.oscillator_results(None, 9, 0.8)
    figures = bench.oscillator_figures(got_free, got_twin)
    assert figures["pn_1m_dbc"] == pytest.approx(-118.0)
    assert figures["pn_1m_vs_twin_db"] == pytest.approx(-0.5)
    assert figures["pn_10k_vs_twin_db"] == pytest.approx(-12.5)


def test_a_missing_oscillator_module_fails_the_bench(bench, monkeypatch):
    monkeypatch.setitem(sys.modules, "benches.vco_noise", None)
    with pytest.raises(bench.BenchError, match="vco_noise"):
        bench.oscillator_results(None, 9, 0.8)


def test_an_oscillator_result_short_of_the_band_fails(bench, monkeypatch):
    short = StandIn(offsets=np.logspace(4.5, 9, 50))
    module = types.SimpleNamespace(oscillator_noise=lambda site, band, vctrl, shorted=False: short)
    monkeypatch.setitem(sys.modules, "benches.vco_noise", module)
    with pytest.raises((bench.BenchError, NoiseError), match="cover"):
        bench.oscillator_results(None, 9, 0.8)


def test_edge_slew_of_a_known_ramp(bench):
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising, falling = bench.edge_slews(time, wave, 0.9, 0.0)
    expected = 0.9 * 2 * np.pi * 1e9
    assert rising == pytest.approx(expected, rel=1e-3)
    assert falling == pytest.approx(expected, rel=1e-3)


def test_an_edge_slew_without_edges_fails(bench):
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(bench.BenchError, match="edges"):
        bench.edge_slews(time, np.full_like(time, 0.3), 0.9, 0.0)


def test_driver_jitter_follows_width_and_window(bench):
    # 4kT gamma gm of a 1 um device with gm 1 mS, 500 uA/um, at 300 K
    white = 4 * 1.380649e-23 * 300 * 1e-3
    unit = bench.UnitDevice(current=500e-6, white=white, offsets=GRID, density=np.full_like(GRID, white))
    one = bench.driver_jitter(unit, 1.0, 1e10, 1.8)
    four = bench.driver_jitter(unit, 4.0, 1e10, 1.8)
    window = 0.9 / 1e10
    assert one[0] == pytest.approx(math.sqrt(white * window / (2 * 500e-6 ** 2)), rel=1e-9)
    assert four[0] == pytest.approx(one[0] / 2, rel=1e-9)


def write_spectrum(folder, name, frequency, density):
    lines = ["frequency onoise_spectrum"] + [f"{f:.6e} {d:.6e}" for f, d in zip(frequency, density)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_a_noise_spectrum_through_a_conductance(bench, tmp_path):
    frequency = np.logspace(3, 11, 81)
    write_spectrum(tmp_path, "pump_noise.txt", frequency, np.full_like(frequency, 2e-9))
    site = types.SimpleNamespace(dir=tmp_path)
    offsets, density = bench.spectrum(site, "pump_noise.txt", 0.1)
    # 2 nV/rtHz across 0.1 S is 0.2 nA/rtHz
    assert density == pytest.approx(np.full_like(frequency, 4e-20))
    _, volts = bench.spectrum(site, "pump_noise.txt")
    assert volts == pytest.approx(np.full_like(frequency, 4e-18))


@pytest.mark.parametrize("case", ["missing", "short", "narrow", "other", "garbled"])
def test_a_bad_noise_spectrum_fails(bench, tmp_path, case):
    frequency = np.logspace(3, 11, 81)
    if case == "short":
        write_spectrum(tmp_path, "noise.txt", frequency[:1], [1e-9])
    elif case == "narrow":
        write_spectrum(tmp_path, "noise.txt", frequency[:60], np.full(60, 1e-9))
    elif case == "other":
        (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e3 1e-9\n1e11 1e-9\n")
    elif case == "garbled":
        (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e3 1e-9\n1e11 -\n")
    with pytest.raises((bench.BenchError, NoiseError)):
        bench.spectrum(types.SimpleNamespace(dir=tmp_path), "noise.txt")


def test_driver_widths_from_the_leaf_netlist(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nxn a b b b sky130_fd_pr__nfet_01v8 w=9 l=0.15\n.ends\n"
                       ".subckt stage in out vdd vss\nxn out in vss vss sky130_fd_pr__nfet_01v8 w=2\n"
                       "+ l=0.15\nxp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15\n.ends stage\n")
    assert bench.driver_widths(netlist, "stage", ("xp", "xn")) == [4.5, 2.0]
    with pytest.raises(bench.BenchError, match="xq"):
        bench.driver_widths(netlist, "stage", ("xq",))
    with pytest.raises(bench.BenchError, match="absent"):
        bench.driver_widths(netlist, "absent", ("xn",))


def test_cml_jitter_of_white_noise_over_a_known_slew(bench):
    offsets = np.logspace(3, 10, 141)
    density = np.full_like(offsets, 1e-16)
    sigma, slow = bench.cml_jitter(offsets, density, 1e10)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e3)) / 1e10, rel=1e-6)
    assert np.max(slow) < 1e-9 * 1e-16 / 1e10 ** 2
    # flicker below 100 MHz stays out of the edge's white jitter
    flicker = density + 1e-10 / offsets
    assert bench.cml_jitter(offsets, flicker, 1e10)[0] == pytest.approx(sigma, rel=1e-3)


def test_plotted_offsets_lie_inside_both_spectra_in_either_order(bench):
    wide, narrow = np.logspace(3, 9, 61), np.logspace(3.5, 8.5, 51)
    for first, second in ((wide, narrow), (narrow, wide)):
        clipped = bench.clip(first, second)
        assert clipped.min() >= narrow.min() and clipped.max() <= narrow.max()
        assert clipped.min() < narrow.min() * 1.1 and clipped.max() > narrow.max() / 1.1
