from types import SimpleNamespace

import numpy as np
import pytest

from benches import divider, qdiv
from benches.site import BenchError
from model import measure
from model.measure import MeasureError

# the bench's time step, 200 steps a cycle of the 4 GHz input, and the divided output
STEP = 1 / (200 * 4.0e9)
PERIOD = 2 / 4.0e9
CYCLES = 8
STOP = 11 * PERIOD


def sine(time, delay, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * (time - delay) / PERIOD)


def trapezoid(time, delay, duty=0.5, edge=60e-12, amplitude=0.5):
    """A differential CML-like output: linear edges of the given 10-90 % time around each zero crossing."""
    position = ((time - delay) / PERIOD) % 1.0 * PERIOD
    ramp = edge / 0.8

    def step(offset):
        return np.clip((position - offset) / ramp, -0.5, 0.5)

    return 2 * amplitude * (step(0) - step(duty * PERIOD) + step(PERIOD))


def pair(shape, skew, i_duty=0.5, start=0.37e-12, stop=STOP):
    """Sampled I and Q with Q a quarter period plus skew behind I."""
    time = np.arange(0.0, stop, STEP)
    if shape == "sine":
        return time, sine(time, start), sine(time, start + PERIOD / 4 + skew)
    return time, trapezoid(time, start, duty=i_duty), trapezoid(time, start + PERIOD / 4 + skew)


def error_of(time, i_diff, q_diff, cycles=CYCLES):
    return measure.quadrature_error(*measure.quadrature_crossings(time, i_diff, q_diff), cycles)


@pytest.mark.parametrize("shape", ["sine", "trapezoid"])
@pytest.mark.parametrize("skew", [0.0, 0.5e-12, 2.0e-12, -3.0e-12, 7.3e-12])
def test_known_skew(shape, skew):
    assert error_of(*pair(shape, skew)) == pytest.approx(abs(skew), abs=0.02e-12)


def test_intervals_alternate_with_the_skew():
    time, i_diff, q_diff = pair("trapezoid", 2.0e-12)
    intervals, period = measure.quadrature_intervals(*measure.quadrature_crossings(time, i_diff, q_diff), CYCLES)
    assert period == pytest.approx(PERIOD, abs=0.01e-12)
    quarter = PERIOD / 4
    assert intervals == pytest.approx([quarter + 2e-12, quarter - 2e-12, quarter + 2e-12, quarter - 2e-12],
                                      abs=0.02e-12)


def test_duty_error_of_i_counts():
    # I high for 2 ps more than half the period: I fall is 2 ps late
    time, i_diff, q_diff = pair("trapezoid", 0.0, i_duty=0.5 + 2e-12 / PERIOD)
    assert error_of(time, i_diff, q_diff) == pytest.approx(2e-12, abs=0.02e-12)


def test_intervals_are_averaged_over_the_cycles():
    time, i_diff, q_diff = pair("sine", 0.0)
    found = [edges.copy() for edges in measure.quadrature_crossings(time, i_diff, q_diff)]
    # Q rise 4 ps late in one of eight cycles
    found[1][3] += 4e-12
    assert measure.quadrature_error(*found, CYCLES) == pytest.approx(0.5e-12, abs=0.02e-12)


def test_swapped_phases_fail():
    time, i_diff, q_diff = pair("sine", 0.0)
    with pytest.raises(MeasureError, match="Q leads I"):
        error_of(time, q_diff, i_diff)


def test_inverted_q_fails():
    time, i_diff, q_diff = pair("trapezoid", 0.0)
    with pytest.raises(MeasureError, match="Q leads I"):
        error_of(time, i_diff, -q_diff)


def test_in_phase_signals_fail():
    time, i_diff, _ = pair("sine", 0.0)
    with pytest.raises(MeasureError):
        error_of(time, i_diff, i_diff.copy())


@pytest.mark.parametrize("kind", range(4))
def test_missing_edge_fails(kind):
    time, i_diff, q_diff = pair("trapezoid", 1e-12)
    found = [edges.copy() for edges in measure.quadrature_crossings(time, i_diff, q_diff)]
    found[kind] = np.delete(found[kind], 4)
    with pytest.raises(MeasureError, match="missing or extra"):
        measure.quadrature_error(*found, CYCLES)


def test_garbled_edge_fails():
    # a glitch through zero while I is high adds a fall and a rise
    time, i_diff, q_diff = pair("sine", 1e-12)
    glitch = (time > 4.1 * PERIOD) & (time < 4.1 * PERIOD + 10e-12)
    i_diff[glitch] = -0.05
    with pytest.raises(MeasureError, match="missing or extra"):
        error_of(time, i_diff, q_diff)


def test_extra_crossing_fails():
    time, i_diff, q_diff = pair("sine", 0.0)
    found = list(measure.quadrature_crossings(time, i_diff, q_diff))
    found[3] = np.sort(np.append(found[3], found[3][2] + 30e-12))
    with pytest.raises(MeasureError):
        measure.quadrature_error(*found, CYCLES)


def test_lost_whole_cycle_fails():
    time, i_diff, q_diff = pair("trapezoid", 0.0)
    found = measure.quadrature_crossings(time, i_diff, q_diff)
    found = [np.delete(edges, 5) for edges in found]
    with pytest.raises(MeasureError, match="whole cycle"):
        measure.quadrature_error(*found, CYCLES)


def test_too_few_cycles_fail():
    time, i_diff, q_diff = pair("sine", 0.0, stop=4 * PERIOD)
    with pytest.raises(MeasureError, match="needed"):
        error_of(time, i_diff, q_diff)


def test_flat_signals_fail():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasureError):
        error_of(time, np.full_like(time, 0.2), np.full_like(time, -0.2))


def test_no_cycles_asked_fails():
    time, i_diff, q_diff = pair("sine", 0.0)
    with pytest.raises(MeasureError):
        error_of(time, i_diff, q_diff, cycles=0)


def test_steady_signals_do_not_drift():
    time, i_diff, q_diff = pair("sine", 3e-12)
    assert measure.quadrature_drift(*measure.quadrature_crossings(time, i_diff, q_diff), CYCLES) < 0.02e-12


def test_drift_of_a_settling_skew():
    # Q rise 1 ps later in each cycle than in the one before
    time, i_diff, q_diff = pair("trapezoid", 0.0)
    found = [edges.copy() for edges in measure.quadrature_crossings(time, i_diff, q_diff)]
    found[1] += 1e-12 * np.arange(len(found[1]))
    # the halves of eight cycles are four cycles apart
    assert measure.quadrature_drift(*found, CYCLES) == pytest.approx(4e-12, abs=0.02e-12)


# the bench's netlist handling

EXTRACTED = """* qdiv drawn, ports in the layout's order
.subckt qdiv vdd vss ib_div cp cn
+ ip in qp qn
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.SUBCKT c2c inp inn out outb ib_c2c vdd vss mult=1
.ends
"""


def test_subcircuit_ports_with_continuation_and_parameters():
    held = qdiv.subcircuits(EXTRACTED)
    assert held["qdiv"] == ["vdd", "vss", "ib_div", "cp", "cn", "ip", "in", "qp", "qn"]
    assert held["c2c"] == ["inp", "inn", "out", "outb", "ib_c2c", "vdd", "vss"]


def test_qdiv_is_wired_by_port_name():
    text = qdiv.chain(qdiv.subcircuits(EXTRACTED)["qdiv"])
    assert "xqdiv vdd vss ib_div vco_p vco_n i_p i_n q_p q_n qdiv" in text.splitlines()


def test_qdiv_with_a_missing_port_fails():
    with pytest.raises(BenchError, match="ports"):
        qdiv.chain(["cp", "cn", "ip", "in", "qp", "qn", "ib_div", "vdd"])


def test_chain_keeps_the_loads_of_the_output_path():
    text = qdiv.chain(["cp", "cn", "ip", "in", "qp", "qn", "ib_div", "vdd", "vss"])
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))}
    assert {"xc2c_i", "xc2c_q", "xdcc_i", "xdcc_q", "xdiv4_tspc", "xdiv4_dummy", "xbias",
            "cw_i_p", "cw_q_n", "cw_cmos_q"} <= names
    assert not names & qdiv.DROPPED
    assert all(line in divider.CHAIN_NETLIST for line in text.splitlines() if not line.startswith("xqdiv"))


def test_initial_state_leaves_out_the_static_divider():
    conditions = qdiv.initial_conditions(1.8)
    assert "v(i_p)=1.8" in conditions and "v(q_n)=1.3" in conditions
    assert "xdiv4_static" not in conditions


def test_leaves_missing_from_the_netlist_come_from_ip(tmp_path):
    netlist = tmp_path / "qdiv.spice"
    netlist.write_text(EXTRACTED)
    bench = qdiv.Bench(SimpleNamespace(netlist=netlist))
    assert bench.extra == ["ip/vco_buf.sp", "ip/dcc.sp", "ip/div4_tspc.sp", "ip/bias.sp"]


def test_netlist_without_qdiv_fails(tmp_path):
    netlist = tmp_path / "c2c.spice"
    netlist.write_text(".subckt c2c inp inn out outb ib_c2c vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="no qdiv"):
        qdiv.Bench(SimpleNamespace(netlist=netlist))


PORTS = ["cp", "cn", "ip", "in", "qp", "qn", "ib_div", "vdd", "vss"]


def test_presettling_chain_stops_at_the_converters():
    text = qdiv.chain(PORTS, qdiv.PRESETTLE_DROPPED)
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))}
    assert {"xqdiv", "xc2c_i", "xc2c_q", "xbias", "cw_i_p", "cw_q_n", "cw_cmos_i", "cw_cmos_qb"} <= names
    assert not names & {"xdcc_i", "xdcc_q", "xdiv4_tspc", "xdiv4_dummy", "xload_i", "cw_clk_qb"}


def bench_at(tmp_path):
    netlist = tmp_path / "qdiv.spice"
    netlist.write_text(EXTRACTED)
    site = SimpleNamespace(netlist=netlist, dir=tmp_path, vdd=1.8, includes=lambda *paths: [])
    return qdiv.Bench(site)


def test_deck_from_a_state_takes_it_in_place_of_the_initial_conditions(tmp_path):
    deck = bench_at(tmp_path).deck(4e9, 3e-9, "run.txt", state={"i_p": 1.25, "xqdiv.cpg": 0.77})
    assert ".ic v(i_p)=1.25 v(xqdiv.cpg)=0.77" in deck.splitlines()
    assert qdiv.initial_conditions(1.8) not in deck
    assert "tran 1.25e-12 3e-09 0 1.25e-12" in deck


def test_presettling_deck_writes_every_node_at_its_last_step(tmp_path):
    deck = bench_at(tmp_path).deck(4e9, 22e-9, "presettle.txt", 50, qdiv.PRESETTLE_DROPPED, raw="presettle.raw")
    assert "tran 5e-12 2.2e-08 2.1995e-08 5e-12" in deck
    assert "write presettle.raw" in deck
    assert ".save" not in deck
    assert not any(line.startswith("xdcc_i ") for line in deck.splitlines())


def test_presettling_without_a_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "run", lambda *args: {})
    with pytest.raises(BenchError, match="raw"):
        bench_at(tmp_path).presettle(4e9)


@pytest.mark.parametrize("end, passes", [(22e-9, True), (21.75e-9, False)])
def test_presettling_state_must_come_from_its_last_step(tmp_path, monkeypatch, end, passes):
    monkeypatch.setattr(divider, "run", lambda site, name, deck, data: (tmp_path / "presettle.raw").write_text("x"))
    monkeypatch.setattr(qdiv, "last_point", lambda path: (end, {"i_p": 1.25}))
    bench = bench_at(tmp_path)
    if passes:
        assert bench.presettle(4e9) == {"i_p": 1.25}
        assert not (tmp_path / "presettle.raw").exists()
    else:
        with pytest.raises(BenchError, match="ended"):
            bench.presettle(4e9)
