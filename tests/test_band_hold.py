import json
import math

import pytest

from benches import band_hold
from benches.site import BenchError
from model.calibration import GAIN_WINDOW

LEVELS = (0.45, 0.65, 0.75, 0.85, 0.95, 1.05, 1.25)
FORCE = [0.65, 0.85, 1.05]


def condition(centre_hz=4.0e9, slope_low=150e6, slope_high=150e6, bands=range(12, 21), vdd=1.8):
    """Straight bands 28 MHz apart, band 16 at centre_hz at 0.85 V, with their own slope on each side of it."""
    curves = {}
    for band in bands:
        top = centre_hz - 28e6 * (band - 16)
        curves[band] = [(v, top + (slope_low if v < 0.85 else slope_high) * (v - 0.85), 1.0) for v in LEVELS]
    return {"vdd": vdd, "temp": 27, "vforce": list(FORCE), "curves": curves, "icp": {0: 60e-6, 31: 370e-6}}


def record(cold, hot):
    """The same cold and hot conditions at both supplies."""
    def plain(entry, vdd):
        return {**entry, "vdd": vdd, "curves": {str(band): [list(point) for point in points]
                                                for band, points in entry["curves"].items()},
                "icp": {str(code): value for code, value in entry["icp"].items()}}
    conditions = {}
    for vdd in band_hold.SUPPLIES:
        conditions[band_hold.condition_name("cold", vdd)] = plain(cold, vdd)
        conditions[band_hold.condition_name("hot", vdd)] = plain(hot, vdd)
    return {"generator": "benches/band_hold.py at test", "process": "tt", "res": "nom", "cap": "nom",
            "conditions": conditions}


# counts and arithmetic

def test_window_count_matches_the_controller():
    assert band_hold.window_count(4.0e9, 1024) == 2048
    assert band_hold.window_count(4.0e9, 4096) == 8192
    assert band_hold.window_count(3.999e9, 1024) == 2047
    assert band_hold.window_count(2.0e9, 1024) == 1024


def test_calibration_keeps_the_band_at_the_target_and_the_nominal_code():
    band, difference, code = band_hold.calibrate(condition())
    assert band == 16
    # 8192 at mid less floor(3.97 GHz x 2.048 us) on the low side
    assert difference == 8192 - 8130
    assert code == 14


def test_kvco_count_is_taken_on_the_lock_point_side():
    below = band_hold.calibrate(condition(centre_hz=3.99e9, slope_low=150e6, slope_high=300e6))
    above = band_hold.calibrate(condition(centre_hz=4.01e9, slope_low=300e6, slope_high=150e6))
    assert below[0] == above[0] == 16
    assert below[1] == 8294 - 8171
    assert above[1] == 8212 - 8089


def test_band_outside_the_measured_ones_must_be_bounded():
    with pytest.raises(BenchError):
        band_hold.calibrate(condition(centre_hz=4.3e9, bands=range(12, 21)))


def test_held_lock_gives_voltage_and_gain_share():
    voltage, share = band_hold.held_lock(condition(), 16, 14)
    assert voltage == pytest.approx(0.85, abs=1e-6)
    assert share == pytest.approx(1.0)
    voltage, share = band_hold.held_lock(condition(slope_low=300e6, slope_high=300e6), 18, 0)
    assert voltage == pytest.approx(0.85 + 56e6 / 300e6, abs=1e-4)
    assert share == pytest.approx(60e-6 * 300e6 / (200e-6 * 150e6), rel=1e-3)


def test_held_lock_follows_a_band_beyond_the_range():
    voltage, _ = band_hold.held_lock(condition(centre_hz=3.9e9), 16, 14)
    assert voltage == pytest.approx(0.85 + 100e6 / 150e6, abs=1e-4)
    assert voltage > band_hold.CONTROL_HIGH


def test_condition_names():
    assert band_hold.condition_name("cold", 1.71) == "cold_1v71"
    assert band_hold.condition_name("hot", 1.89) == "hot_1v89"
    assert set(band_hold.CONDITIONS) == {"cold_1v71", "hot_1v71", "cold_1v89", "hot_1v89"}


def test_evaluate_gives_both_directions_at_each_supply():
    rows = band_hold.evaluate(band_hold.read_case_text(json.dumps(record(condition(), condition(centre_hz=3.99e9)))))
    assert [(row["vdd"], row["calibrated"], row["kept"]) for row in rows] == [
        (1.71, "cold", "hot"), (1.71, "hot", "cold"), (1.89, "cold", "hot"), (1.89, "hot", "cold")]
    for cold_first, hot_first in (rows[0:2], rows[2:4]):
        assert cold_first["band"] == 16 and cold_first["lock_v"] == pytest.approx(0.85 + 10e6 / 150e6, abs=1e-4)
        assert hot_first["band"] == 16 and hot_first["lock_v"] == pytest.approx(0.85, abs=1e-4)
    assert all(band_hold.passes(row) for row in rows)


def test_a_supply_is_judged_on_its_own_conditions():
    case = record(condition(), condition())
    case["conditions"]["hot_1v89"]["icp"] = {"0": 30e-6, "31": 185e-6}
    rows = band_hold.evaluate(band_hold.read_case_text(json.dumps(case)))
    assert all(band_hold.passes(row) for row in rows if row["vdd"] == 1.71)
    held = next(row for row in rows if row["vdd"] == 1.89 and row["kept"] == "hot")
    assert held["gain_share"] == pytest.approx(0.5, rel=1e-3)


def test_a_kvco_beyond_the_pump_table_is_a_failed_case():
    steep = condition(slope_low=1.2e9, slope_high=1.2e9)
    rows = band_hold.evaluate(band_hold.read_case_text(json.dumps(record(steep, condition()))))
    assert "count difference" in rows[0]["error"]
    assert not band_hold.passes(rows[0])
    assert "count difference" in rows[2]["error"]


# missing and garbled input

def test_missing_case_fails(tmp_path):
    with pytest.raises(BenchError):
        band_hold.read_case(tmp_path / "band_hold_nokit.json")


@pytest.mark.parametrize("text", [
    "{",
    "[]",
    json.dumps({"generator": "benches/band_hold.py at test", "process": "tt"}),
    json.dumps({**record(condition(), condition()), "generator": "somewhere else"}),
])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "band_hold_tt.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        band_hold.read_case(path)


def test_case_with_a_bad_point_fails(tmp_path):
    bad = record(condition(), condition())
    bad["conditions"]["hot_1v89"]["curves"]["16"][2][1] = float("nan")
    path = tmp_path / "band_hold_tt.json"
    path.write_text(json.dumps(bad))
    with pytest.raises(BenchError):
        band_hold.read_case(path)


# committed cases

# listed misses by process, supply and temperature of calibration, with the figure as reason
MISSES = {}


def marks(process, vdd, source):
    if (process, vdd, source) not in MISSES:
        return []
    return [pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[(process, vdd, source)])]


CASES = [pytest.param(process, vdd, source, target, marks=marks(process, vdd, source),
                      id=f"{process}-{vdd:.2f}v-{source}-to-{target}")
         for process in band_hold.PROCESSES for vdd in band_hold.SUPPLIES for source, target in band_hold.DIRECTIONS]


def test_committed_cases_say_how_they_were_made():
    for process in band_hold.PROCESSES:
        record = json.loads((band_hold.CASES / f"band_hold_{process}.json").read_text())
        assert list(record)[:2] == ["generator", "generated"]
        assert "make band-hold" in record["generated"]
        assert set(record["conditions"]) == set(band_hold.CONDITIONS)
        for name, entry in record["conditions"].items():
            assert 5e-6 < entry["ib_cp"] < 60e-6, name


@pytest.mark.parametrize("process, vdd, source, target", CASES)
def test_band_and_code_hold_at_the_other_extreme(process, vdd, source, target):
    path = band_hold.CASES / f"band_hold_{process}.json"
    rows = band_hold.evaluate(band_hold.read_case(path))
    row = next(row for row in rows if row["vdd"] == vdd and row["calibrated"] == source)
    assert "error" not in row, row.get("error")
    assert band_hold.CONTROL_LOW <= row["lock_v"] <= band_hold.CONTROL_HIGH
    assert GAIN_WINDOW[0] <= row["gain_share"] <= GAIN_WINDOW[1]
    assert math.isfinite(row["gain_share"])
