import math

import pytest

from model import loop
from model.loop import LoopParameters, ModelError
from model.plant import Plant


def count(plant, periods):
    return sum(len(plant.advance()) for _ in range(periods))


def running(params, **options):
    plant = Plant(params, **options)
    plant.bias_en = 1
    return plant


def test_feedback_runs_at_the_reference_rate_at_the_lock_voltage():
    params = LoopParameters.nominal()
    plant = running(params, vctrl=loop.lock_voltage(params, 16))
    edges = [edge + 8e-9 * n for n in range(1000) for edge in plant.advance()]
    assert len(edges) == pytest.approx(1000, abs=1)
    assert (edges[-1] - edges[0]) / (len(edges) - 1) == pytest.approx(8e-9, rel=1e-6)
    assert abs(plant.phase_error_s) < 1e-13


def test_no_edges_without_bias():
    plant = Plant(LoopParameters.nominal(), vctrl=0.85)
    assert count(plant, 50) == 0
    assert math.isnan(plant.phase_error_s)


@pytest.mark.parametrize("select", [1, 2, 3])
def test_forced_vctrl_sets_the_count_as_the_curve_says(select):
    params = LoopParameters.nominal()
    # bend band 16 so that the three force voltages see unequal slopes
    params.curves[16] = [(0.45, 3.85e9), (0.65, 3.95e9), (0.85, 4.0e9), (1.05, 4.02e9), (1.25, 4.03e9)]
    plant = running(params, vctrl=0.5)
    plant.force_en = 1
    plant.force_sel = select
    plant.advance()
    plant.advance()
    assert plant.vctrl == pytest.approx(params.vforce[select - 1], abs=1e-3)
    expected = 4096 * loop.frequency(params, 16, params.vforce[select - 1]) / 4.0e9
    assert count(plant, 4096) == pytest.approx(expected, abs=1.01)


def test_force_keeps_the_pump_off():
    plant = running(LoopParameters.nominal(), vctrl=0.85)
    plant.cp_en = 1
    plant.force_en = 1
    plant.force_sel = 1
    count(plant, 200)
    assert plant.vctrl == pytest.approx(0.65, abs=1e-6)


def test_band_change_moves_the_frequency_at_once():
    params = LoopParameters.nominal()
    plant = running(params, vctrl=0.85)
    plant.advance()
    plant.band = 17
    plant.advance()
    assert plant.frequency_hz == pytest.approx(3.972e9, rel=1e-6)


def test_pump_pulls_a_frequency_error_into_lock():
    params = LoopParameters.nominal()
    plant = running(params, icp=14, vctrl=0.80)
    plant.cp_en = 1
    count(plant, 3000)
    assert plant.vctrl == pytest.approx(0.85, abs=1e-4)
    assert abs(plant.phase_error_s) < 1e-12


def test_dead_pump_leaves_the_frequency_where_it_is():
    params = LoopParameters.nominal()
    plant = running(params, icp=14, vctrl=0.80, pump_dead=True)
    plant.cp_en = 1
    before = plant.frequency_hz
    count(plant, 3000)
    assert plant.frequency_hz == pytest.approx(before, abs=1.0)
    assert plant.vctrl == pytest.approx(0.80, abs=1e-9)


def test_stopped_reference_drives_vctrl_down():
    params = LoopParameters.nominal()
    plant = running(params, icp=14, vctrl=0.85)
    plant.cp_en = 1
    count(plant, 100)
    plant.reference_running = False
    trace = []
    for _ in range(300):
        assert len(plant.advance()) <= 2
        trace.append(plant.vctrl)
    assert trace[-1] < 0.05
    assert all(later <= earlier + 1e-12 for earlier, later in zip(trace, trace[1:]))
    assert plant.frequency_hz < loop.frequency(params, 16, 0.45)


def test_offset_and_drift_move_the_frequency():
    params = LoopParameters.nominal()
    plant = running(params, vctrl=0.85, frequency_offset_hz=3.4e6, drift_hz_per_s=1e12)
    assert plant.frequency_hz == pytest.approx(4.0034e9, rel=1e-9)
    count(plant, 125)
    assert plant.frequency_hz == pytest.approx(4.0034e9 + 1e12 * 1e-6, rel=1e-9)


def test_duty_sensor_follows_the_trim():
    params = LoopParameters.nominal()
    params.duty = {"i": (51.0, 0.4), "q": (48.0, 0.4), "ib": (48.5, 0.4), "qb": (50.5, 0.4)}
    plant = Plant(params)
    assert [plant.duty_high(channel) for channel in ("i", "q", "ib", "qb")] == [True, False, False, True]
    plant.trim_i = 13
    plant.trim_q = 22
    plant.trim_ib = 20
    plant.trim_qb = 14
    assert [plant.duty_high(channel) for channel in ("i", "q", "ib", "qb")] == [False, True, True, False]
    with pytest.raises(ModelError):
        plant.duty_high("x")


def test_each_output_has_its_own_sensor():
    params = LoopParameters.nominal()
    params.duty = {"i": (50.0, 0.4), "q": (50.0, 0.4), "ib": (50.0, 0.4), "qb": (50.0, 0.4)}
    plant = Plant(params)
    for channel in ("i", "q", "ib", "qb"):
        setattr(plant, f"trim_{channel}", 18)
        assert [plant.duty_high(other) for other in ("i", "q", "ib", "qb")] == \
            [other == channel for other in ("i", "q", "ib", "qb")]
        setattr(plant, f"trim_{channel}", 16)


@pytest.mark.parametrize("name, value", [("band", 32), ("icp", -1), ("force_sel", 4), ("trim_i", 2.5), ("trim_qb", 32),
                                         ("bias_en", None)])
def test_bad_inputs_fail(name, value):
    plant = running(LoopParameters.nominal())
    setattr(plant, name, value)
    with pytest.raises(ModelError):
        plant.advance() if not name.startswith("trim_") else plant.duty_high(name[len("trim_"):])


def test_bad_parameters_fail():
    params = LoopParameters.nominal()
    params.r1 = math.nan
    with pytest.raises(ModelError):
        Plant(params)
