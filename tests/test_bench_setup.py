import numpy as np
import pytest

from benches import corner, txpll_bench
from model import measure


def test_pump_code_at_nominal_kvco():
    assert txpll_bench.pump_code(150e6) == 8


@pytest.mark.parametrize("kvco, code", [(100e6, 15), (125e6, 12), (200e6, 3), (300e6, 0)])
def test_pump_code_follows_kvco(kvco, code):
    assert txpll_bench.pump_code(kvco) == code


def test_pump_code_without_a_slope_keeps_the_default():
    assert txpll_bench.pump_code(None) == txpll_bench.ICP_CODE
    assert txpll_bench.pump_code(-150e6) == txpll_bench.ICP_CODE


def test_code_bits_are_lsb_at_index_zero():
    assert txpll_bench.bits(16, 5, "band") == {"band0": 0, "band1": 0, "band2": 0, "band3": 0, "band4": 1}
    assert txpll_bench.bits(1, 5, "icp") == {"icp0": 1, "icp1": 0, "icp2": 0, "icp3": 0, "icp4": 0}


@pytest.mark.parametrize("name, temp, vdd", [("tt", 27, 1.8), ("ss", 125, 1.71), ("ff", -40, 1.89)])
def test_corner_header(name, temp, vdd):
    text = corner.header(name)
    assert f".temp {temp}\n" in text
    assert f".param vdd={vdd}\n" in text
    assert f"parameters_fet_{name}.spice" in text


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        corner.header("nokit")


def pwl_points(text):
    body = text[text.index("(") + 1:text.rindex(")")].replace("\n+", " ").split()
    values = [float(value) for value in body]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("shift", [0.0, 0.3e-9, 7.9e-9])
def test_reference_edges_move_only_after_the_shift_point(shift):
    time, level = pwl_points(txpll_bench.reference_pwl(1.8, 200e-9, shift))
    assert np.all(np.diff(time) > 0)
    rising = measure.crossings(time, level, 0.9)
    period = txpll_bench.REF_PERIOD
    expected = txpll_bench.REF_DELAY_OPEN + 50e-12 + period * np.arange(len(rising))
    expected[expected - 50e-12 >= txpll_bench.REF_SHIFT_AT] += shift
    assert rising == pytest.approx(expected, abs=1e-15)
    falling = measure.crossings(time, level, 0.9, rising=False)
    assert falling[: len(rising)] - rising[: len(falling)] == pytest.approx(np.full(min(len(rising), len(falling)), period / 2))


def test_reference_shift_outside_a_period_fails():
    with pytest.raises(txpll_bench.BenchError):
        txpll_bench.reference_pwl(1.8, 200e-9, 8e-9)
    with pytest.raises(txpll_bench.BenchError):
        txpll_bench.reference_pwl(1.8, 200e-9, -1e-12)
