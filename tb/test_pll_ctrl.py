import dataclasses
import math

import cocotb

import harness
from harness import DutySensor, Harness, QuadratureSensor, cold_start, loop_gain_share
from model import calibration
from model.loop import DUTY_CHANNELS, LoopParameters, frequency
from model.plant import Plant

TARGET_HZ = 4.0e9
REFERENCE_US = harness.REFERENCE_PS * 1e-6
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
TRACK = 0x10

CODE_NAMES = harness.TRIMS + ("qtrim",)
SET_ADDRESSES = {"trim_i": 0x4, "trim_q": 0x5, "trim_ib": 0x10, "trim_qb": 0x11, "qtrim": ADDR_QTRIM_SET}
END_BITS = {"qtrim": 0, "trim_i": 1, "trim_q": 2, "trim_ib": 3, "trim_qb": 4}
STEP_PERIODS = 128

# the ramp's offsets keep the four duty trims apart on the trim table
COLD_C = -40.0
HOT_C = 125.0
RAMP_WINDOWS = 240
RAMP_OFFSETS = {"i": -0.2, "q": 0.9, "ib": -1.2, "qb": 1.9}
RAMP_SKEW_S = 1.3e-12
DUTY_WINDOW = (49.0, 51.0)

# balances exactly on a code, where only the sensor's noise decides
DITHER_STEPS = 300
DITHER_BALANCE = {"trim_i": 16, "trim_q": 12, "trim_ib": 19, "trim_qb": 22, "qtrim": 19}
DUTY_NOISE_PCT = 0.1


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
    return harness.searched_code(lambda code: neutral + step * (code - 16) > 50.0)


def fail_cause(dut):
    return int(dut.dut.sequencer.fail_cause.value)


def expected_codes(bench):
    codes = {f"trim_{channel}": expected_trim(bench.plant.params, channel) for channel in DUTY_CHANNELS}
    codes["qtrim"] = bench.quadrature.expected_code()
    return codes


async def check_lock(dut, bench, label):
    """Runs on after ready and checks that lock holds with the true phase error inside 50 ps."""
    assert bench.status.get("ready"), f"{label}: ready never rose (cal_fail {bench.status.get('cal_fail')}, " \
                                      f"fail cause {fail_cause(dut):#x}, state {bench.state()})"

    # tracking is off at reset, so the searched codes hold
    expected = expected_codes(bench)
    for name, code in expected.items():
        assert bench.outputs[name] == code, f"{label}: {name} {bench.outputs[name]} at ready, not {code}"
    await bench.run(SETTLE_PERIODS)
    error = bench.plant.phase_error_s
    dut._log.info("%s: band %d, icp %d, qtrim %d, vctrl %.3f V, phase error %.1f ps after %d cycles", label,
                  bench.outputs["band"], bench.outputs["icp"], bench.outputs["qtrim"], bench.plant.vctrl, error * 1e12,
                  bench.period // 2)
    assert bench.status["locked"] and bench.status["ready"], f"{label}: lock was lost after ready"
    assert not bench.status["cal_fail"], f"{label}: cal_fail with ready"
    assert math.isfinite(error) and abs(error) <= harness.LOCK_ERROR_S, \
        f"{label}: phase error {error * 1e12:.1f} ps is beyond 50 ps"
    for name, code in expected.items():
        assert bench.outputs[name] == code, f"{label}: {name} {bench.outputs[name]} moved from {code} with tracking off"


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
    dut._log.info("duty trim: codes %s", {channel: bench.outputs[f"trim_{channel}"] for channel in DUTY_CHANNELS})

    # read back before the first tracking step can move a code
    applied = {"i": 0xA, "q": 0xB, "ib": 0x12, "qb": 0x13}
    for channel, address in applied.items():
        value = await bench.read_register(address)
        assert value == expected[channel], f"trim_{channel} reads {value}, not {expected[channel]}"
    await check_lock(dut, bench, "duty trim")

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


async def quick_lock(bench, label, control=MANUAL_BAND_ICP):
    """Manual band 16 and pump code 14 skip the searches, so each calibration is short."""
    await bench.reset()
    await bench.write_register(0x2, 16)
    await bench.write_register(0x3, 14)
    await bench.write_register(ADDR_CONTROL, control)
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

    # the falling bit runs the searches again before ready
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP)
    await bench.run(8)
    assert not bench.status["ready"], "ready held through the falling manual bit"
    await until_ready(bench, "manual quadrature trim released")
    assert bench.outputs["qtrim"] == 11, f"qtrim {bench.outputs['qtrim']} after the manual bit fell"


class CodeRecord:
    """Each code's range and number of changes, each duty's range, and the reads with ready low."""

    def __init__(self, duty=None):
        self.duty = duty
        self.low = {}
        self.high = {}
        self.changes = dict.fromkeys(CODE_NAMES, 0)
        self.last = {}
        self.duty_low = {}
        self.duty_high = {}
        self.ready_low = 0
        self.reads = 0

    def __call__(self, bench):
        self.reads += 1
        if not bench.status["ready"]:
            self.ready_low += 1
        for name in CODE_NAMES:
            code = bench.outputs[name]
            self.low[name] = min(code, self.low.get(name, code))
            self.high[name] = max(code, self.high.get(name, code))
            if name in self.last and self.last[name] != code:
                self.changes[name] += 1
            self.last[name] = code
        if self.duty is not None:
            for channel in DUTY_CHANNELS:
                value = self.duty.duty(channel, bench.outputs[f"trim_{channel}"], bench.temp_c)
                self.duty_low[channel] = min(value, self.duty_low.get(channel, value))
                self.duty_high[channel] = max(value, self.duty_high.get(channel, value))

    def ranges(self):
        return {name: f"{self.low[name]} to {self.high[name]}" for name in CODE_NAMES}


def ramp_case(corner):
    async def case(dut):
        label = f"temperature ramp {corner}"
        table = harness.load_trim_table()
        duty = DutySensor(harness.table_duty(table, corner, RAMP_OFFSETS))
        sensor = QuadratureSensor(RAMP_SKEW_S, delay_of=lambda code, temp_c: table.qdelay_ps(corner, code, temp_c))
        bench = Harness(dut, Plant(architecture_parameters()), quadrature=sensor, duty=duty)
        bench.temp_c = COLD_C
        await quick_lock(bench, label, MANUAL_BAND_ICP | TRACK)
        searched = {f"trim_{channel}": duty.expected_code(channel, COLD_C) for channel in DUTY_CHANNELS}
        searched["qtrim"] = sensor.expected_code(COLD_C)
        for name, code in searched.items():
            assert bench.outputs[name] == code, f"{label}: {name} {bench.outputs[name]} at -40 C, not {code}"
        duty_codes = [searched[name] for name in harness.TRIMS]
        assert len(set(duty_codes)) == len(duty_codes), f"{label}: the offsets leave trims on one code {searched}"

        # up to 125 C and back, one temperature a 64-cycle step
        record = CodeRecord(duty)
        bench.watchers.append(record)
        record(bench)
        rise = [COLD_C + (HOT_C - COLD_C) * step / RAMP_WINDOWS for step in range(RAMP_WINDOWS + 1)]
        for temp_c in rise + rise[-2::-1]:
            bench.temp_c = temp_c
            await bench.run(STEP_PERIODS)

        worst = max((abs(value - 50.0), channel, value) for extreme in (record.duty_low, record.duty_high)
                    for channel, value in extreme.items())
        dut._log.info("%s: duty %s, worst %.2f %% on %s, codes %s, %d changes of qtrim", label,
                      {channel: f"{record.duty_low[channel]:.2f} to {record.duty_high[channel]:.2f}"
                       for channel in DUTY_CHANNELS}, worst[2], worst[1], record.ranges(), record.changes["qtrim"])
        assert record.ready_low == 0, f"{label}: ready low at {record.ready_low} of {record.reads} reads"
        for channel in DUTY_CHANNELS:
            low, high = record.duty_low[channel], record.duty_high[channel]
            assert DUTY_WINDOW[0] <= low and high <= DUTY_WINDOW[1], \
                f"{label}: {channel} duty {low:.2f} to {high:.2f} %"
    case.__name__ = case.__qualname__ = f"track_temperature_{corner}"
    return cocotb.test(case)


track_temperature_tt = ramp_case("tt")
track_temperature_ff = ramp_case("ff")


@cocotb.test()
async def track_dither(dut):
    pairs = {channel: (50.0 - 0.4 * (DITHER_BALANCE[f"trim_{channel}"] - 16), 0.4) for channel in DUTY_CHANNELS}
    duty = DutySensor(harness.linear_duty(pairs), noise_pct=DUTY_NOISE_PCT, seed=SENSOR_SEED)
    skew = -(DITHER_BALANCE["qtrim"] - harness.QTRIM_NEUTRAL) * harness.QTRIM_STEP_S
    sensor = QuadratureSensor(skew, noise_s=SENSOR_NOISE_S, seed=SENSOR_SEED)
    bench = Harness(dut, Plant(architecture_parameters()), quadrature=sensor, duty=duty)
    await quick_lock(bench, "dither", MANUAL_BAND_ICP | TRACK)
    record = CodeRecord()
    bench.watchers.append(record)
    record(bench)
    await bench.run(DITHER_STEPS * STEP_PERIODS)
    dut._log.info("dither: codes %s over %d steps, changes %s", record.ranges(), DITHER_STEPS, record.changes)
    assert record.ready_low == 0, "dither: ready fell"
    for name, balance in DITHER_BALANCE.items():
        assert balance - 1 <= record.low[name] and record.high[name] <= balance + 1, \
            f"dither: {name} {record.ranges()[name]} around {balance}"


@cocotb.test()
async def manual_trim_handover(dut):
    manual = {"trim_i": 3, "trim_q": 29, "trim_ib": 7, "trim_qb": 24, "qtrim": 27}
    bench = Harness(dut, Plant(architecture_parameters()), quadrature=QuadratureSensor(2.25e-12))
    searched = expected_codes(bench)
    assert 16 not in searched.values() and 16 not in manual.values()
    reset_code_reads = []

    def watch(h):
        if h.status["ready"] and 16 in (h.outputs[name] for name in CODE_NAMES):
            reset_code_reads.append(h.period)

    bench.watchers.append(watch)

    # manual trims from reset go from acquisition straight to ready
    await bench.reset()
    await bench.run(8)
    for name, address in SET_ADDRESSES.items():
        await bench.write_register(address, manual[name])
    await bench.write_register(0x2, 16)
    await bench.write_register(0x3, 14)
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | MANUAL_TRIMS)
    states = await until_ready(bench, "manual trims")
    assert harness.STATE_TRIM not in states and harness.STATE_QUAD not in states, f"manual trims: states {states}"
    assert {name: bench.outputs[name] for name in CODE_NAMES} == manual

    # released once with no search run yet, then once more after a search
    for label in ("release before any search", "release after a search"):
        await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP)
        await bench.run(8)
        assert not bench.status["ready"], f"{label}: ready held through the falling manual bit"
        states = await until_ready(bench, label)
        assert states == [harness.STATE_TRIM, harness.STATE_QUAD, harness.STATE_READY], f"{label}: states {states}"
        codes = {name: bench.outputs[name] for name in CODE_NAMES}
        assert codes == searched, f"{label}: codes {codes}, not {searched}"

        # set while ready, the bit keeps ready and puts the set registers on the trims
        await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | MANUAL_TRIMS)
        await bench.run(2 * STEP_PERIODS)
        assert bench.status["ready"], f"{label}: ready fell with the rising manual bit"
        assert {name: bench.outputs[name] for name in CODE_NAMES} == manual, f"{label}: set registers not applied"
    assert not reset_code_reads, f"a trim on code 16 with ready high at period {reset_code_reads[0]}"


def sensor_bench(dut):
    """The architecture set with duty sensors on a table that a case may change in place, and its searched codes."""
    params = architecture_parameters()
    pairs = dict(params.duty)
    bench = Harness(dut, Plant(params), quadrature=QuadratureSensor(2.25e-12),
                    duty=DutySensor(harness.linear_duty(pairs)))
    return params, pairs, bench, expected_codes(bench)


@cocotb.test()
async def trim_end_status(dut):
    params, pairs, bench, searched = sensor_bench(dut)
    ends = {"trim_i": 31, "trim_qb": 0}
    bits = sum(1 << END_BITS[name] for name in ends)
    await quick_lock(bench, "end status", MANUAL_BAND_ICP | TRACK)
    assert await bench.read_register(ADDR_TRIM_STATUS) == 0, "end status within the range"

    # i's duty falls and qb's rises by 8 %, beyond what codes 31 and 0 correct
    pairs["i"] = (params.duty["i"][0] - 8.0, params.duty["i"][1])
    pairs["qb"] = (params.duty["qb"][0] + 8.0, params.duty["qb"][1])
    start = bench.period
    reached = await bench.run(64 * STEP_PERIODS, every=1,
                              until=lambda h: all(h.outputs[name] == code for name, code in ends.items()))
    assert reached, f"end status: no end reached, codes {bench.outputs}"
    moved = abs(searched["trim_qb"] - ends["trim_qb"])
    microseconds = (bench.period - start) * REFERENCE_US
    dut._log.info("end status: trim_qb moved %d codes in %.2f us, %.3f codes/us", moved, microseconds,
                  moved / microseconds)
    record = CodeRecord()
    bench.watchers.append(record)
    await bench.run(32 * STEP_PERIODS)
    bench.watchers.remove(record)
    for name, code in ends.items():
        assert record.low[name] == record.high[name] == code, f"end status: {name} {record.ranges()[name]}"
    assert record.ready_low == 0, "end status: ready fell at an end"
    status = await bench.read_register(ADDR_TRIM_STATUS)
    assert status == bits, f"end status: TRIM_STATUS {status:#04x}, not {bits:#04x}"

    # a restart clears the bits, and its searches end on the same ends
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | TRACK | RESTART)
    assert await bench.run(30_000, until=lambda h: h.state() == harness.STATE_TRIM, every=1), "no search"
    status = await bench.read_register(ADDR_TRIM_STATUS)
    assert status == 0, f"end status: TRIM_STATUS {status:#04x} during the search"
    await until_ready(bench, "end status searched again")
    status = await bench.read_register(ADDR_TRIM_STATUS)
    assert status == bits, f"end status: TRIM_STATUS {status:#04x} after the search, not {bits:#04x}"

    pairs.update(params.duty)
    await recalibrate(bench, bench.quadrature.skew_s, "end status back in range")
    codes = {name: bench.outputs[name] for name in CODE_NAMES}
    assert codes == searched, f"end status: codes {codes} back in range, not {searched}"
    status = await bench.read_register(ADDR_TRIM_STATUS)
    assert status == 0, f"end status: TRIM_STATUS {status:#04x} back in range"


@cocotb.test()
async def tracking_off_at_reset(dut):
    params, pairs, bench, searched = sensor_bench(dut)
    await quick_lock(bench, "tracking off")
    control = await bench.read_register(ADDR_CONTROL)
    assert control == MANUAL_BAND_ICP, f"tracking off: CONTROL {control:#04x} after reset and the manual bits"

    # every sensor far off balance, and no code may move until TRACK is set
    for channel in DUTY_CHANNELS:
        pairs[channel] = (params.duty[channel][0] + 3.0, params.duty[channel][1])
    record = CodeRecord()
    bench.watchers.append(record)
    await bench.run(16 * STEP_PERIODS)
    for name, code in searched.items():
        assert record.low[name] == record.high[name] == code, f"tracking off: {name} {record.ranges()[name]}"
    await bench.write_register(ADDR_CONTROL, MANUAL_BAND_ICP | TRACK)
    await bench.run(4 * STEP_PERIODS)
    bench.watchers.remove(record)
    moved = [name for name in harness.TRIMS if bench.outputs[name] < searched[name]]
    assert moved == list(harness.TRIMS), f"tracking on: codes {bench.outputs} from {searched}"
    assert record.ready_low == 0, "tracking off: ready fell"


CASE_NAMES = [name for name, value in list(globals().items()) if isinstance(value, type(registers))]
