import numpy as np
import pytest

from benches import vco
from benches.site import ROOT, BenchError

MID = 0.85
LEVELS = (0.45, 0.65, 0.75, 0.85, 0.95, 1.05, 1.25)


def linear_curves(bands=4, top=4.1e9, step=30e6, kvco=200e6, amplitude=1.0):
    """Straight tuning lines, each band one step below the last."""
    return {band: [(level, top - band * step + kvco * (level - MID), amplitude) for level in LEVELS]
            for band in range(bands)}


def test_frequency_at_interpolates_between_points():
    curve = [(0.45, 3.9e9, 1), (0.85, 4.0e9, 1), (1.25, 4.2e9, 1)]
    assert vco.frequency_at(curve, 0.65) == pytest.approx(3.95e9)
    assert vco.frequency_at(curve, 1.05) == pytest.approx(4.1e9)
    assert vco.frequency_at(list(reversed(curve)), 0.65) == pytest.approx(3.95e9)


@pytest.mark.parametrize("curve, level", [
    ([(0.45, 3.9e9, 1), (0.85, 4.0e9, 1)], 1.25),
    ([(0.45, 3.9e9, 1)], 0.45),
    ([(0.45, 3.9e9, 1), (0.45, 4.0e9, 1)], 0.45),
    ([(0.45, 3.9e9, 1), (0.85, float("nan"), 1)], 0.5),
    ([(0.45, 3.9e9, 1), (0.85, -4.0e9, 1)], 0.5),
])
def test_frequency_at_refuses_bad_curves(curve, level):
    with pytest.raises(BenchError):
        vco.frequency_at(curve, level)


def test_linear_bands_give_known_reach_and_overlap():
    curves = linear_curves()
    # 200 MHz/V over 0.4 V is 80 MHz, 30 MHz steps
    assert vco.reach_steps(curves, MID) == pytest.approx(80 / 30)
    # band k+1 at 1.25 V less band k at 0.45 V: 160 - 30 MHz
    assert vco.overlap_steps(curves, MID) == pytest.approx(130 / 30)
    assert vco.steps(curves, MID) == pytest.approx({0: 30e6, 1: 30e6, 2: 30e6})


def test_reach_is_measured_from_the_mid_voltage():
    curves = linear_curves()
    # a low mid voltage leaves 0.2 V below it: 40 MHz
    assert vco.reach_steps(curves, 0.65) == pytest.approx(40 / 30)


@pytest.mark.parametrize("band", [0, 3])
@pytest.mark.parametrize("side", ["up", "down"])
def test_reach_picks_the_worst_band_and_side(band, side):
    curves = linear_curves()
    # flatten one side of one band to 60 MHz/V: 24 MHz of reach
    flattened = []
    for level, freq, amplitude in curves[band]:
        if (side == "up" and level > MID) or (side == "down" and level < MID):
            freq = curves[band][3][1] + 60e6 * (level - MID)
        flattened.append((level, freq, amplitude))
    curves[band] = flattened
    assert vco.reach_steps(curves, MID) == pytest.approx(24 / 30)


def test_reach_judges_each_side_against_its_own_step():
    curves = linear_curves(bands=3)
    # band 2 drops by 60 MHz, so band 1's reach down counts against 60 MHz and band 2 has only that step
    curves[2] = [(level, freq - 30e6, amplitude) for level, freq, amplitude in curves[2]]
    assert vco.steps(curves, MID)[1] == pytest.approx(60e6)
    assert vco.reach_steps(curves, MID) == pytest.approx(80 / 60)


@pytest.mark.parametrize("pair", [0, 2])
def test_overlap_picks_the_worst_pair(pair):
    curves = linear_curves()
    # widen one step to 100 MHz by moving every band below it down
    for band in range(pair + 1, 4):
        curves[band] = [(level, freq - 70e6, amplitude) for level, freq, amplitude in curves[band]]
    assert vco.overlap_steps(curves, MID) == pytest.approx(60 / 100)


def test_overlap_can_be_negative():
    curves = linear_curves(kvco=20e6)
    # 16 MHz span against a 30 MHz step leaves a 14 MHz gap
    assert vco.overlap_steps(curves, MID) == pytest.approx(-14 / 30)


def test_bands_out_of_order_give_failing_reach_and_overlap():
    curves = linear_curves()
    curves[1], curves[2] = curves[2], curves[1]
    assert vco.steps(curves, MID)[1] < 0
    assert vco.reach_steps(curves, MID) < 0
    assert vco.overlap_steps(curves, MID) < 0.25


def test_bands_that_meet_fail():
    curves = linear_curves()
    curves[2] = list(curves[1])
    with pytest.raises(BenchError):
        vco.steps(curves, MID)


@pytest.mark.parametrize("bands", [[0], [0, 2, 3], []])
def test_missing_bands_fail(bands):
    curves = {band: linear_curves()[band] for band in bands}
    with pytest.raises(BenchError):
        vco.overlap_steps(curves, MID)


def test_local_kvco_of_a_bent_curve():
    curve = [(0.45, 3.90e9, 1), (0.65, 3.96e9, 1), (0.85, 4.00e9, 1), (1.05, 4.03e9, 1), (1.25, 4.04e9, 1)]
    assert vco.local_kvco(curve, 0.65, 1.05) == pytest.approx([200e6, 150e6])
    assert vco.local_kvco(list(reversed(curve)), 0.65, 1.05) == pytest.approx([200e6, 150e6])


def test_local_kvco_keeps_the_sign():
    curve = [(0.65, 4.00e9, 1), (0.85, 3.98e9, 1)]
    assert vco.local_kvco(curve, 0.65, 0.85) == pytest.approx([-100e6])


def test_local_kvco_needs_two_points():
    with pytest.raises(BenchError):
        vco.local_kvco([(0.45, 3.9e9, 1), (0.85, 4.0e9, 1)], 0.6, 0.9)


def test_lock_point_is_the_nearest_band_at_mid():
    curves = linear_curves(top=4.05e9)
    # band 2 gives 3.99 GHz at 0.85 V and 4.0 GHz 50 mV higher
    band, vctrl = vco.lock_point(curves, MID)
    assert band == 2
    assert vctrl == pytest.approx(0.90)


def test_lock_point_out_of_reach_fails():
    curves = linear_curves(top=4.5e9, kvco=10e6)
    with pytest.raises(BenchError):
        vco.lock_point(curves, MID)


def test_force_voltages_scale_with_the_supply():
    assert vco.force_voltages(1.8) == pytest.approx((0.65, 0.85, 1.05))
    assert vco.force_voltages(1.71) == pytest.approx((0.6175, 0.8075, 0.9975))


def test_band_bits_lsb_first():
    assert vco.band_bits(16) == [0, 0, 0, 0, 1]
    assert vco.band_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(BenchError):
        vco.band_bits(32)


def test_staircase_windows_follow_the_levels():
    points, windows, stop = vco.staircase([0.45, 0.85, 1.25])
    assert len(windows) == 3
    assert windows[0] == pytest.approx((vco.START_UP - vco.WINDOW, vco.START_UP))
    for (start, end), (moment, level) in zip(windows[1:], points[2::2]):
        assert end - start == pytest.approx(vco.WINDOW)
        assert start - moment == pytest.approx(vco.SETTLE)
    assert stop == pytest.approx(windows[-1][1])
    assert [level for _, level in points[::2]] == pytest.approx([0.45, 0.85, 1.25])


def tank(frequency, amplitude, stop=10e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(tp)": 0.9 + swing / 2, "v(tn)": 0.9 - swing / 2}


def test_window_figures_of_a_known_tank():
    freq, amplitude = vco.window_figures(tank(4.0e9, 0.8), (2e-9, 9e-9))
    assert freq == pytest.approx(4.0e9, rel=1e-4)
    assert amplitude == pytest.approx(0.8, rel=0.01)


def test_window_figures_tell_octaves_apart():
    assert vco.window_figures(tank(2.0e9, 0.8), (2e-9, 9e-9))[0] == pytest.approx(2.0e9, rel=1e-4)


def test_window_without_oscillation_fails():
    data = tank(4.0e9, 0.0)
    data["v(tp)"] = data["v(tp)"] + 0.1
    with pytest.raises(BenchError):
        vco.window_figures(data, (2e-9, 9e-9))


def test_window_outside_the_run_fails():
    with pytest.raises(BenchError):
        vco.window_figures(tank(4.0e9, 0.8), (20e-9, 25e-9))


def level_at(points, moment):
    times, levels = zip(*points)
    return float(np.interp(moment, times, levels))


def test_band_schedule_holds_each_band_and_level_over_its_windows():
    levels = [0.45, 0.85, 1.25]
    vctrl, bits, windows, stop = vco.band_schedule([3, 4, 31], levels, 1.8)
    assert list(windows) == [3, 4, 31]
    for band, band_windows in windows.items():
        assert len(band_windows) == len(levels)
        for (start, end), level in zip(band_windows, levels):
            assert end - start == pytest.approx(vco.WINDOW)
            for moment in (start, end):
                assert level_at(vctrl, moment) == pytest.approx(level)
                assert [level_at(points, moment) for points in bits] == pytest.approx(
                    [1.8 * bit for bit in vco.band_bits(band)])
    assert stop == pytest.approx(windows[31][-1][1])
    for points in [vctrl] + bits:
        assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_band_schedule_starts_up_once_and_settles_each_new_band():
    levels = [0.45, 0.85, 1.25]
    _, _, windows, _ = vco.band_schedule([0, 1], levels, 1.8)
    staircase_windows = vco.staircase(levels)[1]
    assert np.allclose(windows[0], staircase_windows, rtol=0, atol=1e-15)
    assert windows[1][0][0] - windows[0][-1][1] == pytest.approx(vco.RAMP + vco.BAND_SETTLE)
    later = [start - windows[1][0][0] for start, _ in windows[1]]
    assert later == pytest.approx([start - staircase_windows[0][0] for start, _ in staircase_windows])


def test_band_chains_pair_each_even_band_with_the_odd_one_above():
    assert vco.band_chains(range(6)) == [[0, 1], [2, 3], [4, 5]]
    assert vco.band_chains([0, 8, 16, 24, 31]) == [[0], [8], [16], [24], [31]]
    assert vco.band_chains([3, 14, 15, 16]) == [[3], [14, 15], [16]]
    chains = vco.band_chains(range(32))
    assert sorted(band for chain in chains for band in chain) == list(range(32))
    for chain in chains:
        for lower, upper in zip(chain, chain[1:]):
            assert upper == lower + 1 and lower % 2 == 0


def divided(tank_hz, output_hz, amplitude=0.5, stop=10e-9, step=5e-12):
    data = tank(tank_hz, 1.0, stop, step)
    time = data["time"]
    for output, phase in (("i", 0.0), ("q", -np.pi / 2)):
        swing = amplitude * np.sin(2 * np.pi * output_hz * time + phase)
        data[f"v({output}_p)"] = 1.5 + swing / 2
        data[f"v({output}_n)"] = 1.5 - swing / 2
    return data


def test_division_by_two_passes():
    freq, _ = vco.divided_figures(divided(4.0e9, 2.0e9), (2e-9, 9e-9))
    assert freq == pytest.approx(4.0e9, rel=1e-4)


@pytest.mark.parametrize("output_hz, amplitude", [(4.0e9, 0.05), (1.333e9, 0.5), (2.0e9, 0.0)])
def test_outputs_that_do_not_divide_by_two_fail(output_hz, amplitude):
    with pytest.raises(BenchError):
        vco.divided_figures(divided(4.0e9, output_hz, amplitude), (2e-9, 9e-9))


def test_a_window_that_does_not_divide_is_counted_when_asked():
    misses = []
    freq, _ = vco.divided_figures(divided(2.4e9, 0.93e9), (2e-9, 9e-9), misses)
    assert freq == pytest.approx(2.4e9, rel=1e-4)
    assert len(misses) == 1 and "divider output i" in misses[0]
    vco.divided_figures(divided(4.0e9, 2.0e9), (2e-9, 9e-9), misses)
    assert len(misses) == 1


def element_lines(text):
    return [line.split() for line in text.replace("\n+", " ").splitlines() if line[:1].lower() in ("x", "c")]


def test_divider_is_connected_and_wired_as_in_the_analog_level():
    analog = element_lines((ROOT / "ip" / "txpll_analog.sp").read_text())
    bench = [line.split() for line in vco.divider_lines("{vdd}", 1.8) if not line.startswith(".")]
    renamed = [[{"vdd_div": "vdd", "0": "vss"}.get(word, word) for word in line] for line in bench]
    assert next(line[1:] for line in analog if line[0] == "xqdiv") == next(
        line[1:] for line in renamed if line[0] == "xqdiv")
    divider_nets = set(next(line for line in analog if line[0] == "xqdiv")[1:8])
    wires = {line[1]: line[3] for line in analog if line[0].startswith("cw_") and line[1] in divider_nets}
    assert wires == {line[1]: line[3] for line in renamed if line[0].startswith("cw_")}


def test_divider_starts_with_its_latches_apart():
    (initial,) = [line for line in vco.divider_lines("{vdd}", 1.8) if line.startswith(".ic")]
    assert "v(i_p)=1.8" in initial and "v(i_n)=1.3" in initial
    assert "v(q_p)=1.8" in initial and "v(q_n)=1.3" in initial


class NetlistSite:
    def __init__(self, netlist):
        self.netlist = netlist

    def includes(self, *paths):
        return [f".include {path}" for path in ("header", self.netlist, *paths)]


@pytest.mark.parametrize("cells, included", [("", True), (".subckt qdiv cp cn ip in qp qn ib_div vdd vss\n", False)])
def test_divider_schematic_is_included_only_where_the_netlist_has_none(tmp_path, cells, included):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_buf tp tn op on ib_buf vdd vss\n" + cells)
    lines = vco.deck_head(NetlistSite(netlist), "title", divider=True)
    assert (".include ip/qdiv.sp" in lines) == included
    assert vco.CLOCK_LOAD not in lines
