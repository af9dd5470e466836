import dataclasses
import math

import cocotb

import harness
from harness import Harness, QuadratureSensor, cold_start, loop_gain_share
from model import calibration
from model.loop import DUTY_CHANNELS, LoopParameters, frequency
from model.plant import Plant

TARGET_HZ = 4.0e9
SETTLE_PERIODS = 4000

# Q skews at code 16 that end the derived sets' searches on 13, 21 and 6
DERIVED_SKEWS = {"nominal": 1.3e-12, "slow_derived": -2.8e-12, "fast_derived": 4.6e-12}

# balances midway between codes, 0.25 ps or more from every trial against 0.1 ps of noise
SEARCH_SKEWS = (-5.25e-12, -1.75e-12, 0.25e-12, 2.25e-12, 6.75e-12)
SENSOR_NOISE_S = 0.1e-12
SENSOR_SEED = 7

ADDR_CONTROL = 0x1
ADDR_QTRIM_SET = 0x14
ADDR_QTRIM = 0x15
ADDR_TRIM_STATUS = 0x16
MANUAL_BAND_ICP = 0x03
MANUAL_TRIMS = 0x04
RESTART = 0x08


def architecture_parameters(step_hz=28e6, kvco_hz_per_v=150e6, shift_hz=0.0, points=None):
    """The typical set of the architecture: band 16 at 4.0 GHz at 0.85 V, a higher band code lower in frequency."""
    params = LoopParameters.nominal()
    volts = points or [round(0.05 * step, 2) for step in range(37)]
    middle = params.vforce[1]
    curves = {band: [(v, TARGET_HZ + shift_hz - step_hz * (band - 16) + kvco_hz_per_v * (v - middle))
                     for v in volts] for band in range(32)}
    # duty offsets that leave no trim at its neutral code and no two trims on the same code
    duty = {"i": (47.3, 0.4), "q": (52.1, 0.38), "ib": (50.9, 0.42), "qb": (48.5, 0.36)}
    return dataclasses.replace(params, curves=curves, duty=duty, origin="architecture values, derived for the logic bench")


def shaped_parameters(shape, step_hz, shift_hz=0.0):
    """Bands step_hz apart around 4.0 GHz + shift_hz at the mid force voltage, each bent by shape(vctrl offset)."""
    params = LoopParameters.nominal()
    middle = params.vforce[1]
    volts = [round(0.025 * step, 3) for step in range(73)]
    curves = {band: [(v, TARGET_HZ + shift_hz - step_hz * (band - 16) + shape(v - middle)) for v in volts]
              for band in range(32)}
    return dataclasses.replace(params, curves=curves, origin="shaped curves of the logic bench")


def derived_sets():
    """Sets derived from the architecture, at the ends of the Kvco that the pump table serves."""
    return {
        "nominal": lambda: architecture_parameters(),
        "slow_derived": lambda: architecture_parameters(step_hz=31e6, kvco_hz_per_v=117e6, shift_hz=-100e6),
        "fast_derived": lambda: architecture_parameters(step_hz=25e6, kvco_hz_per_v=443e6, shift_hz=150e6),
    }


def corner_sets():
    """Every corner once any corner file exists, a missing file failing its case."""
    paths = {corner: harness.CASES / f"loop_params_{corner}.json" for corner in harness.CORNERS}
    if not any(path.exists() for path in paths.values()):
        return {}
    return {corner: (lambda path=path: LoopParameters.from_json(path)) for corner, path in paths.items()}


def expected_band(params, offset_hz=0.0):
    return calibration.choose_band(lambda band: round(harness.expected_count(params, band, offset_hz=offset_hz)))


def expected_trim(params, channel):
    """The code that a successive approximation from the top bit reaches against the plant's sensor."""
    neutral, step = params.duty[channel]
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if not neutral + step * (trial - 16) > 50.0:
            code = trial
    return code


def fail_cause(dut):
    return int(dut.dut.sequencer.fail_cause.value)


async def check_lock(dut, bench, label):
    """Runs on after ready and checks that lock holds with the true phase error inside 50 ps."""
    assert bench.status.get("ready"), f"{label}: ready never rose (cal_fail {bench.status.get('cal_fail')}, " \
                                      f"fail cause {fail_cause(dut):#x}, state {bench.state()})"
    await bench.run(SETTLE_PERIODS)
    error = bench.plant.phase_error_s
    dut._log.info("%s: band %d, icp %d, qtrim %d, vctrl %.3f V, phase error %.1f ps after %d cycles", label,
                  bench.outputs["band"], bench.outputs["icp"], bench.outputs["qtrim"], bench.plant.vctrl, error * 1e12,
                  bench.period // 2)
    assert bench.status["locked"] and bench.status["ready"], f"{label}: lock was lost after ready"
    assert not bench.status["cal_fail"], f"{label}: cal_fail with ready"
    assert math.isfinite(error) and abs(error) <= harness.LOCK_ERROR_S, \
        f"{label}: phase error {error * 1e12:.1f} ps is beyond 50 ps"
    for channel in DUTY_CHANNELS:
        trim = bench.outputs[f"trim_{channel}"]
        expected = expected_trim(bench.plant.params, channel)
        assert trim == expected, f"{label}: trim_{channel} {trim}, not {expected}"
    expected = bench.quadrature.expected_code()
    assert bench.outputs["qtrim"] == expected, f"{label}: qtrim {bench.outputs['qtrim']}, not {expected}"


def coldstart_case(corner, make):
    async def case(dut):
        params = make()
        sensor = QuadratureSensor(DERIVED_SKEWS.get(corner, 0.0))
        bench = await cold_start(dut, params, quadrature=sensor)
        await check_lock(dut, bench, f"cold start {corner}")
    case.__name__ = case.__qualname__ = f"coldstart_{corner}"
    return cocotb.test(case)


for _corner, _make in {**corner_sets(), **derived_sets()}.items():
    globals()[f"coldstart_{_corner}"] = coldstart_case(_corner, _make)


@cocotb.test()
async def cal_fail_no_band_in_reach(dut):
    # every band lies above 4.18 GHz at the mid force voltage
    bench = await cold_start(dut, architecture_parameters(), frequency_offset_hz=600e6)
    assert bench.status.get("cal_fail"), "cal_fail never rose"
    assert fail_cause(dut) == 1 << 1, f"fail cause {fail_cause(dut):#x}, not band out of reach"
    assert not bench.history["locked"] and not bench.history["ready"]


@cocotb.test()
async def cal_fail_no_feedback(dut):
    plant = Plant(architecture_parameters())
    bench = Harness(dut, plant)
    bench.feedback_running = False
    await bench.reset()
    await bench.run(20_000, until=lambda h: h.status.get("cal_fail"))
    assert bench.status.get("cal_fail"), "cal_fail never rose without feedback edges"
    assert fail_cause(dut) == 1 << 0, f"fail cause {fail_cause(dut):#x}, not missing edges"


@cocotb.test()
async def offset_3p4mhz_no_lock(dut):
    # the pump is dead, so the oscillator stays 3.4 MHz (850 ppm) above 4.0 GHz after the release
    params = architecture_parameters()
    plant = Plant(params, frequency_offset_hz=3.4e6, pump_dead=True)
    bench = Harness(dut, plant)
    await bench.reset()
    entered = await bench.run(40_000, until=lambda h: h.state() == harness.STATE_ACQUIRE)
    assert entered, "acquisition never began"
    assert bench.outputs["band"] == 16, f"band {bench.outputs['band']}, not 16"
    left = await bench.run(20_000, until=lambda h: h.state() != harness.STATE_ACQUIRE)
    assert left, "acquisition neither locked nor timed out"
    assert not bench.history["locked"], "lock was declared 3.4 MHz off"


@cocotb.test()
async def drift_loses_lock(dut):
    # band 16 locks at 0.863 V and stops tuning below 0.80 V, 9.5 MHz lower
    params = shaped_parameters(lambda dv: 150e6 * max(dv, -0.05), step_hz=28e6, shift_hz=-2e6)
    bench = await cold_start(dut, params)
    await check_lock(dut, bench, "drift")

    # the plant takes its drift from construction, so it is started on its loop here with the offset
    # that keeps the frequency continuous
    rate = 2e11
    loop = bench.plant._loop
    loop.offset_hz -= rate * loop.time
    loop.drift_hz_per_s = rate
    lost = await bench.run(40_000, until=lambda h: not h.status["locked"], every=2)
    error = bench.plant.frequency_hz - TARGET_HZ
    dut._log.info("drift: lock lost %.1f us after the drift began, %.2f MHz off",
                  (bench.period - bench.first["ready"]) * 8e-3 - 32, error / 1e6)
    assert lost, "lock held through 0.2 MHz/us of drift for 320 us"
    assert abs(error) < 10e6, f"lock was lost only {error / 1e6:.1f} MHz off"
    assert not bench.status["ready"], "ready stayed high after the loss of lock"


async def no_lock_ends_in_cal_fail(dut, bench, label):
    await bench.reset()
    await bench.run(120_000, until=lambda h: h.status.get("cal_fail"))
    assert not bench.history["locked"], f"{label}: lock was declared"
    assert bench.status.get("cal_fail"), f"{label}: the controller hung in state {bench.state()}"
    assert fail_cause(dut) == 1 << 3, f"{label}: fail cause {fail_cause(dut):#x}, not the acquisition timeout"


@cocotb.test()
async def band_out_of_reach_15mhz(dut):
    # bands 58 MHz apart that tune +-14 MHz only, so both neighbours of 4.0 GHz stop 15 MHz short
    reach = 14e6
    params = shaped_parameters(lambda dv: max(-reach, min(reach, 150e6 * dv)), step_hz=58e6, shift_hz=29e6)
    await no_lock_ends_in_cal_fail(dut, Harness(dut, Plant(params)), "band out of reach")


@cocotb.test()
async def pump_disabled(dut):
    plant = Plant(architecture_parameters(), frequency_offset_hz=10e6, pump_dead=True)
    await no_lock_ends_in_cal_fail(dut, Harness(dut, plant), "pump disabled")


@cocotb.test()
async def reference_stop_watchdog(dut):
    bench = await cold_start(dut, architecture_parameters())
    await check_lock(dut, bench, "reference stop")
    while bench.clock != 1:
        await bench.period_step()
    bench.reference_running = False
    start = bench.fb_edges
    cleared = await bench.run(200, until=lambda h: not h.status["locked"] and not h.status["ready"], every=1)
    edges = bench.fb_edges - start
    dut._log.info("locked and ready cleared %d feedback edges after the last clk edge", edges)
    assert cleared, "locked or ready stayed high with the reference stopped"
    assert 32 <= edges <= 40, f"cleared after {edges} feedback edges, not 32 to 40"

    # a restarted reference finds the controller recalibrating
    await bench.run(2000)
    bench.reference_running = True
    await bench.run(200)
    assert bench.state() not in (harness.STATE_READY, harness.STATE_FAIL), \
        f"state {bench.state()} after the reference came back"
    assert not bench.status["ready"] and not bench.status["locked"]


@cocotb.test()
async def band_step_nearer_neighbour(dut):
    # 4.0 GHz sits 60 % of a step below band 16, so the search ends on 16 and band 17 is nearer
    params = architecture_parameters()
    offset = 0.6 * 28e6
    assert expected_band(params, offset) == 17
    bench = await cold_start(dut, params, frequency_offset_hz=offset)
    await check_lock(dut, bench, "band step")
    assert bench.outputs["band"] == 17, f"band {bench.outputs['band']}, not the nearer band 17"


@cocotb.test()
async def kvco_sets_pump_code(dut):
    # Kvco falls from 406 to 55 MHz/V along vctrl, and the lock point lies above the mid voltage
    knee = 2.5
    slope = 150e6
    params = shaped_parameters(lambda dv: slope / knee * (1 - math.exp(-knee * dv)), step_hz=28e6, shift_hz=-10e6)
    low, middle, high = params.vforce
    difference_high = round((frequency(params, 16, high) - frequency(params, 16, middle)) / 32 * 4096 * 16e-9)
    difference_low = round((frequency(params, 16, middle) - frequency(params, 16, low)) / 32 * 4096 * 16e-9)
    allowed = {calibration.pump_code(difference_high + step) for step in (-1, 0, 1)}

    bench = await cold_start(dut, params)
    await check_lock(dut, bench, "Kvco")
    band, code, vctrl = bench.outputs["band"], bench.outputs["icp"], bench.plant.vctrl
    share = loop_gain_share(params, band, code, vctrl)
    wrong_side = loop_gain_share(params, band, calibration.pump_code(difference_low), vctrl)
    dut._log.info("Kvco: code %d, Icp.Kvco %.3f of nominal at %.3f V (the other side's chord would give %.3f)",
                  code, share, vctrl, wrong_side)
    assert band == 16, f"band {band}, not 16"
    assert code in allowed, f"pump code {code}, not one of {sorted(allowed)}"
    assert harness.GAIN_WINDOW[0] <= share <= harness.GAIN_WINDOW[1], f"Icp.Kvco {share:.3f} of nominal"


@cocotb.test()
async def recalibration_limit(dut):
    # manual band and pump code skip the searches, so each relock is short
    bench = Harness(dut, Plant(architecture_parameters()))
    await bench.reset()
    await bench.write_register(0x2, 16)
    await bench.write_register(0x3, 14)
    await bench.write_register(0x1, 0x03)
    for loss in range(4):
        ready = await bench.run(30_000, until=lambda h: h.status["ready"] or h.status["cal_fail"])
        assert ready and bench.status["ready"], f"no relock before loss {loss + 1}"
        # four feedback edges go missing, a slip of -4
        bench.feedback_running = False
        await bench.run(4)
        bench.feedback_running = True
        await bench.run(64)
        assert not bench.status["ready"], f"loss {loss + 1} was not seen"
    await bench.run(200)
    assert bench.status["cal_fail"], "no cal_fail after the fourth loss, three recalibrations in a row"
    assert fail_cause(dut) == 1 << 4, f"fail cause {fail_cause(dut):#x}, not repeated recalibration"


@cocotb.test()
async def duty_trim(dut):
    params = architecture_parameters()
    expected = {channel: expected_trim(params, channel) for channel in DUTY_CHANNELS}
    assert 16 not in expected.values() and len(set(expected.values())) == len(expected), \
        f"the offsets give codes {expected}, not four distinct codes off 16"

    # all four searches end together, before ready
    bench = await cold_start(dut, params)
    assert bench.status.get("ready"), f"ready never rose (state {bench.state()})"
    for channel in DUTY_CHANNELS:
        assert int(getattr(dut.dut, f"duty_trim_{channel}").done.value), f"ready before the {channel} trim was done"
    await check_lock(dut, bench, "duty trim")
    dut._log.info("duty trim: codes %s", {channel: bench.outputs[f"trim_{channel}"] for channel in DUTY_CHANNELS})

    applied = {"i": 0xA, "q": 0xB, "ib": 0x12, "qb": 0x13}
    for channel, address in applied.items():
        value = await bench.read_register(address)
        assert value == expected[channel], f"trim_{channel} reads {value}, not {expected[channel]}"

    # one manual bit hands all four trims to their set registers
    manual = {"i": 3, "q": 29, "ib": 7, "qb": 24}
    settings = {"i": 0x4, "q": 0x5, "ib": 0x10, "qb": 0x11}
    for channel, address in settings.items():
        await bench.write_register(address, manual[channel])
    await bench.write_register(0x1, 0x04)
    await bench.run(8)
    for channel in DUTY_CHANNELS:
        assert bench.outputs[f"trim_{channel}"] == manual[channel], \
            f"manual trim_{channel} gives {bench.outputs[f'trim_{channel}']}"
        value = await bench.read_register(applied[channel])
        assert value == manual[channel], f"applied trim_{channel} reads {value}, not {manual[channel]}"


@cocotb.test()
async def registers(dut):
    bench = Harness(dut, Plant(architecture_parameters()))
    await bench.reset()
    assert await bench.read_register(0x0) == 0x32, "identification byte"
    await bench.write_register(0x2, 0x07)
    assert await bench.read_register(0x2) == 0x07, "band override read back"
    for address in (0x10, 0x11, ADDR_QTRIM_SET):
        assert await bench.read_register(address) == 16, f"reset value at {address:#x}"
    await bench.write_register(0x11, 0x1B)
    assert await bench.read_register(0x11) == 0x1B, "qb trim setting read back"
    assert await bench.read_register(0x5) == 16, "q trim setting kept apart from qb"
    for address in (0xF, 0x17, 0x1F):
        await bench.write_register(address, 0xA5)
        assert await bench.read_register(address) == 0x00, f"unused address {address:#x} reads 0"
    await bench.write_register(0x1, 0x01)
    await bench.run(8)
    assert bench.outputs["band"] == 7, f"manual band gives band {bench.outputs['band']}"
    assert await bench.read_register(0x8) == 7, "applied band register"


async def quick_lock(bench, label):
    """Manual band 16 and pump code 14 skip the searches, so each calibration is short."""
    await bench.reset()
    await bench.write_register(0x2, 16)
    await bench.write_register(0x3, 14)
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP)
    await until_ready(bench, label)


async def until_ready(bench, label):
    """Runs to ready and returns the state codes passed on the way."""
    states = [bench.state()]

    def ended(h):
        if h.state() != states[-1]:
            states.append(h.state())
        return h.status["ready"] or h.status["cal_fail"]

    await bench.run(30_000, until=ended, every=1)
    assert bench.status["ready"] and not bench.status["cal_fail"], \
        f"{label}: no ready (cal_fail {bench.status['cal_fail']}, states {states})"
    return states


async def recalibrate(bench, skew, label):
    bench.quadrature.skew_s = skew
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | RESTART)
    await bench.run(4)
    assert not bench.status["ready"], f"{label}: the restart left ready high"
    return await until_ready(bench, label)


@cocotb.test()
async def quad_trim_search(dut):
    sensor = QuadratureSensor(noise_s=SENSOR_NOISE_S, seed=SENSOR_SEED)
    bench = Harness(dut, Plant(architecture_parameters()), quadrature=sensor)
    await quick_lock(bench, "quadrature search")
    found = {}
    for skew in SEARCH_SKEWS:
        label = f"quadrature search at {skew * 1e12:+.2f} ps"
        states = await recalibrate(bench, skew, label)
        expected = sensor.expected_code()
        found[f"{skew * 1e12:+.2f} ps"] = bench.outputs["qtrim"]
        tail = [state for state in states if state >= harness.STATE_ACQUIRE]
        assert tail == [harness.STATE_ACQUIRE, harness.STATE_TRIM, harness.STATE_QUAD, harness.STATE_READY], \
            f"{label}: states {states}"
        assert bench.outputs["qtrim"] == expected, f"{label}: qtrim {bench.outputs['qtrim']}, not {expected}"
        assert await bench.read_register(ADDR_QTRIM) == expected, f"{label}: QTRIM register"
        assert await bench.read_register(ADDR_TRIM_STATUS) == 0, f"{label}: end flag within the range"
        for channel in DUTY_CHANNELS:
            trim = bench.outputs[f"trim_{channel}"]
            assert trim == expected_trim(bench.plant.params, channel), f"{label}: trim_{channel} {trim}"
    dut._log.info("quadrature search: codes %s", found)


@cocotb.test()
async def quad_trim_out_of_range(dut):
    # Q still late at code 1, then still early at code 31, and ready follows with the end flag set
    sensor = QuadratureSensor(noise_s=SENSOR_NOISE_S, seed=SENSOR_SEED)
    bench = Harness(dut, Plant(architecture_parameters()), quadrature=sensor)
    await quick_lock(bench, "quadrature out of range")
    for skew, end in ((9.0e-12, 0), (-9.0e-12, 31)):
        label = f"quadrature out of range at {skew * 1e12:+.1f} ps"
        await recalibrate(bench, skew, label)
        await bench.run(SETTLE_PERIODS)
        assert bench.outputs["qtrim"] == end, f"{label}: qtrim {bench.outputs['qtrim']}, not {end}"
        assert bench.status["ready"] and bench.status["locked"], f"{label}: ready or locked fell"
        assert bench.state() == harness.STATE_READY, f"{label}: state {bench.state()}"
        assert await bench.read_register(ADDR_TRIM_STATUS) == 1, f"{label}: no end flag"
        assert await bench.read_register(0x7) == 0, f"{label}: a fail cause"
    await recalibrate(bench, 2.25e-12, "quadrature back in range")
    assert bench.outputs["qtrim"] == 11, f"back in range: qtrim {bench.outputs['qtrim']}"
    assert await bench.read_register(ADDR_TRIM_STATUS) == 0, "the end flag outlived its search"


@cocotb.test()
async def quad_trim_manual(dut):
    sensor = QuadratureSensor(2.25e-12, noise_s=SENSOR_NOISE_S, seed=SENSOR_SEED)
    bench = Harness(dut, Plant(architecture_parameters()), quadrature=sensor)
    await quick_lock(bench, "manual quadrature trim")
    assert bench.outputs["qtrim"] == 11, f"searched qtrim {bench.outputs['qtrim']}, not 11"
    await bench.write_register(ADDR_QTRIM_SET, 27)
    assert bench.outputs["qtrim"] == 11, "the set register acted without the manual bit"
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | MANUAL_TRIMS)
    await bench.run(8)
    assert bench.outputs["qtrim"] == 27, f"manual qtrim gives {bench.outputs['qtrim']}"
    assert await bench.read_register(ADDR_QTRIM_SET) == 27, "QTRIM_SET read back"
    assert await bench.read_register(ADDR_QTRIM) == 27, "applied qtrim under the manual bit"
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP)
    await bench.run(8)
    assert bench.outputs["qtrim"] == 11, f"qtrim {bench.outputs['qtrim']} after the manual bit fell"
    assert bench.status["ready"], "ready fell with the manual bit"


CASE_NAMES = [name for name, value in list(globals().items()) if isinstance(value, type(registers))]
