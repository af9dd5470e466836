import re
from pathlib import Path

import pytest

from model import calibration
from model.calibration import CalibrationError, choose_band, pump_code, pump_code_for_kvco

RTL = Path(__file__).resolve().parent.parent / "rtl"


def counts_for(frequencies):
    """1024-cycle counts at 62.5 MHz for band frequencies in Hz, at a ratio of 32."""
    return lambda band: int(frequencies[band] / 32 * 1024 * 16e-9)


def bands(centre_hz, step_hz=28e6):
    return [centre_hz - step_hz * (band - 16) for band in range(32)]


# band search

def test_band_at_the_target_is_kept():
    assert choose_band(counts_for(bands(4.0e9))) == 16


@pytest.mark.parametrize("shift_hz, band", [(28e6, 17), (-56e6, 14), (8e6, 16), (20e6, 17), (-20e6, 15)])
def test_band_nearest_the_target(shift_hz, band):
    assert choose_band(counts_for(bands(4.0e9 + shift_hz))) == band


def test_sixth_window_takes_the_nearer_neighbour():
    # 4.0 GHz lies 60 % of a step below band 16: the search ends on 16 and 17 is nearer
    frequencies = bands(4.0e9 + 0.6 * 28e6)
    seen = []

    def count(band):
        seen.append(band)
        return counts_for(frequencies)(band)
    assert choose_band(count) == 17
    assert seen == [16, 24, 20, 18, 17, 16]


def test_search_takes_six_windows_with_the_last_trial_kept():
    frequencies = bands(4.0e9 - 0.7 * 28e6)
    seen = []

    def count(band):
        seen.append(band)
        return counts_for(frequencies)(band)
    assert choose_band(count) == 15
    assert seen == [16, 8, 12, 14, 15, 16]


def test_highest_band_has_no_neighbour_below_the_target():
    frequencies = bands(4.0e9 + 15 * 28e6 + 5e6)
    seen = []

    def count(band):
        seen.append(band)
        return counts_for(frequencies)(band)
    assert choose_band(count) == 31
    assert seen == [16, 24, 28, 30, 31]


@pytest.mark.parametrize("shift_hz", [600e6, -600e6])
def test_no_band_within_reach_fails(shift_hz):
    with pytest.raises(CalibrationError, match="reach"):
        choose_band(counts_for(bands(4.0e9 + shift_hz)))


def test_reach_edge_is_sixteen_counts():
    assert choose_band(lambda band: 2048 + 16 if band <= 16 else 2048 - 40) == 16
    with pytest.raises(CalibrationError):
        choose_band(lambda band: 2048 + 17 if band <= 16 else 2048 - 40)


def test_missing_feedback_fails():
    with pytest.raises(CalibrationError, match="no feedback edge"):
        choose_band(lambda band: 0)


def test_garbled_count_fails():
    with pytest.raises((TypeError, ValueError)):
        choose_band(lambda band: "many")


# pump code

@pytest.mark.parametrize("kvco, code", [(150e6, 14), (117e6, 20), (443e6, 1), (300e6, 4), (75e6, 31)])
def test_pump_code_known_answers(kvco, code):
    assert pump_code_for_kvco(kvco) == code


def test_pump_code_is_the_nearest_in_loop_gain():
    for difference in range(calibration.DIFFERENCE_MIN, calibration.DIFFERENCE_MAX + 1):
        code = pump_code(difference)
        share = calibration.loop_gain_share(code, difference)
        for other in range(32):
            assert abs(share - 1) <= abs(calibration.loop_gain_share(other, difference) - 1)
        assert calibration.GAIN_WINDOW[0] <= share <= calibration.GAIN_WINDOW[1]


def test_higher_slope_takes_a_lower_code():
    assert pump_code(100) < pump_code(50)
    assert pump_code_for_kvco(300e6) < pump_code_for_kvco(100e6)


@pytest.mark.parametrize("difference", [0, 24, 250, 400, -61])
def test_slope_that_no_code_serves_fails(difference):
    with pytest.raises(CalibrationError):
        pump_code(difference)


@pytest.mark.parametrize("kvco", [40e6, 58e6, 650e6, -150e6])
def test_kvco_outside_the_window_fails_without_clamping(kvco):
    with pytest.raises(CalibrationError):
        pump_code_for_kvco(kvco)


def test_window_edges():
    # 370 uA at 25 counts is -24.7 %, 60 uA at 249 counts +21.6 %
    assert pump_code(25) == 31
    assert pump_code(249) == 0
    assert calibration.loop_gain_share(31, 24) < 0.75
    assert calibration.loop_gain_share(0, 250) > 1.22


def test_garbled_difference_fails():
    with pytest.raises(TypeError):
        pump_code(61.4)
    with pytest.raises(TypeError):
        pump_code("61")


# the RTL's own constants and table

def rtl_text(name):
    return (RTL / name).read_text()


def test_table_equals_the_rtl():
    text = rtl_text("pll_ctrl_pump_table.sv")
    rows = re.findall(r"5'd(\d+): lowest_difference = 8'd(\d+);", text)
    assert len(rows) == 32
    table = [None] * 32
    for code, bound in rows:
        table[int(code)] = int(bound)
    assert table == calibration.LOWEST_DIFFERENCE


def test_window_equals_the_rtl():
    text = rtl_text("pll_ctrl_pump_table.sv")
    assert int(re.search(r"DIFFERENCE_MIN = (\d+);", text).group(1)) == calibration.DIFFERENCE_MIN
    assert int(re.search(r"DIFFERENCE_MAX = (\d+);", text).group(1)) == calibration.DIFFERENCE_MAX


def test_search_constants_equal_the_rtl():
    text = rtl_text("pll_ctrl_sequencer.sv")
    assert int(re.search(r"TARGET_COUNT\s*= (\d+);", text).group(1)) == calibration.TARGET_COUNT
    assert int(re.search(r"REACH_COUNT\s*= (\d+);", text).group(1)) == calibration.REACH_COUNT
    assert int(re.search(r"KVCO_WINDOW\s*= (\d+);", text).group(1)) == calibration.KVCO_WINDOW
    assert int(re.search(r"BAND_WINDOW\s*= (\d+);", text).group(1)) * 16e-9 * 125e6 == calibration.TARGET_COUNT
