"""Closes the controller's loops around model.plant.Plant in a cocotb simulation."""
import json
import os
import random
from pathlib import Path

from cocotb.triggers import Timer

from model.loop import DUTY_CHANNELS, frequency, kvco, pump_current
from model.plant import Plant
from model.trims import TrimTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
TRIM_TABLE = CASES / "duty_temperature.json"

REFERENCE_PS = 8000
LOCK_ERROR_S = 50e-12
GAIN_WINDOW = (0.75, 1.22)
NOMINAL_PRODUCT = 200e-6 * 150e6

STATE_ACQUIRE = 8
STATE_TRIM = 9
STATE_READY = 10
STATE_FAIL = 11
STATE_QUAD = 12

QTRIM_NEUTRAL = 16
QTRIM_STEP_S = 0.5e-12

TRIMS = tuple(f"trim_{channel}" for channel in DUTY_CHANNELS)
TABLE_OUTPUT = {"i": "out", "q": "out", "ib": "outb", "qb": "outb"}
ROOM_C = 25.0
OUTPUTS = ("bias_en", "cp_en", "force_en", "force_sel", "band", "icp") + TRIMS + ("qtrim",)


def expected_count(params, band, window_cycles=1024, offset_hz=0.0):
    """Feedback edges over a window of control cycles at the mid force voltage."""
    hz = frequency(params, band, params.vforce[1]) + offset_hz
    return hz / params.ratio * window_cycles * 2 * params.ref_period


def loop_gain_share(params, band, code, vctrl):
    return pump_current(params, code) * kvco(params, band, vctrl) / NOMINAL_PRODUCT


def searched_code(high):
    """The code that a successive approximation from bit 4 reaches, a high decision clearing the trial bit."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if not high(trial):
            code = trial
    return code


def load_trim_table():
    return TrimTable.load(TRIM_TABLE)


def linear_duty(pairs):
    """Duty of each channel from its (duty at code 16, change a code), at any temperature."""
    return lambda channel, code, temp_c: pairs[channel][0] + pairs[channel][1] * (code - 16)


def table_duty(table, corner, offsets_pct):
    """Duty of each channel from its output's row of the trim table, plus an offset of its own."""
    return lambda channel, code, temp_c: (table.duty_pct(corner, TABLE_OUTPUT[channel], code, temp_c)
                                          + offsets_pct[channel])


class DutySensor:
    """dc_hi of each channel, high while its duty plus Gaussian noise from a fixed seed is above 50 %."""

    def __init__(self, duty_of, noise_pct=0.0, seed=1):
        self.duty = duty_of
        self.noise_pct = noise_pct
        self.random = random.Random(seed)

    def high(self, channel, code, temp_c):
        noise = self.random.gauss(0.0, self.noise_pct) if self.noise_pct else 0.0
        return self.duty(channel, code, temp_c) + noise > 50.0

    def expected_code(self, channel, temp_c=ROOM_C):
        return searched_code(lambda code: self.duty(channel, code, temp_c) > 50.0)


class QuadratureSensor:
    """Q delay past the midpoint of I and IB, skew_s at code 16 and step_s or delay_of's change a code."""

    def __init__(self, skew_s=0.0, step_s=QTRIM_STEP_S, noise_s=0.0, seed=1, delay_of=None):
        self.skew_s = skew_s
        self.step_s = step_s
        self.noise_s = noise_s
        self.delay_of = delay_of
        self.random = random.Random(seed)

    def skew(self, code, temp_c=ROOM_C):
        if self.delay_of is None:
            return self.skew_s + (code - QTRIM_NEUTRAL) * self.step_s
        # the I path's own delay trim stays at 16, so only the change from 16 moves Q against I
        return self.skew_s + (self.delay_of(code, temp_c) - self.delay_of(QTRIM_NEUTRAL, temp_c)) * 1e-12

    def late(self, code, temp_c=ROOM_C):
        noise = self.random.gauss(0.0, self.noise_s) if self.noise_s else 0.0
        return self.skew(code, temp_c) + noise > 0.0

    def expected_code(self, temp_c=ROOM_C):
        """The code that the successive approximation reaches without noise."""
        return searched_code(lambda code: self.skew(code, temp_c) > 0.0)


class Harness:
    def __init__(self, dut, plant, seed=1, quadrature=None, duty=None):
        self.dut = dut
        self.plant = plant
        self.quadrature = quadrature or QuadratureSensor()
        self.duty = duty
        self.temp_c = ROOM_C
        self.watchers = []
        self.random = random.Random(seed)
        self.period = 0
        self.fire = 0
        self.clock = 0
        self.reference_running = True
        self.feedback_running = True
        self.fb_edges = 0
        self.history = {"locked": False, "ready": False, "cal_fail": False}
        self.first = {}
        self.outputs = {}
        self.status = {}

    def read(self):
        dut = self.dut
        self.outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
        self.status = {name: int(getattr(dut, name).value) for name in ("locked", "ready", "cal_fail")}
        for name, value in self.status.items():
            if value and not self.history[name]:
                self.history[name] = True
                self.first[name] = self.period
        plant = self.plant
        plant.bias_en = bool(self.outputs["bias_en"])
        plant.cp_en = bool(self.outputs["cp_en"])
        plant.force_en = bool(self.outputs["force_en"])
        plant.force_sel = self.outputs["force_sel"]
        plant.band = self.outputs["band"]
        plant.icp = self.outputs["icp"]
        for name in TRIMS:
            setattr(plant, name, self.outputs[name])
        for watch in self.watchers:
            watch(self)

    def state(self):
        return int(self.dut.dut.sequencer.state.value)

    async def period_step(self, read=True):
        dut = self.dut
        if read:
            self.read()
            for channel in DUTY_CHANNELS:
                if self.duty is None:
                    high = self.plant.duty_high(channel)
                else:
                    high = self.duty.high(channel, self.outputs[f"trim_{channel}"], self.temp_c)
                getattr(dut, f"dc_hi_{channel}").value = int(high)
            dut.quad_hi.value = int(self.quadrature.late(self.outputs["qtrim"], self.temp_c))
        self.plant.reference_running = self.reference_running
        edges = self.plant.advance()
        if not self.feedback_running:
            edges = []
        self.fb_edges += len(edges)
        if edges:
            dut.edge_count.value = len(edges)
            dut.edge_first.value = round(edges[0] * 1e12)
            if len(edges) > 1:
                dut.edge_second.value = round(edges[1] * 1e12)
            self.fire ^= 1
            dut.fire.value = self.fire
        if self.reference_running:
            self.clock ^= 1
            dut.clk.value = self.clock
        self.period += 1
        await Timer(REFERENCE_PS, "ps")

    async def run(self, periods, until=None, every=64):
        """Runs up to periods reference periods, or until until(self) holds, checked every few periods."""
        for index in range(periods):
            # outputs move only on a rising clk, so read them after one
            await self.period_step(read=self.clock == 1 or not self.reference_running)
            if until is not None and index % every == 0 and until(self):
                return True
        return False

    async def reset(self, periods=16):
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        for _ in range(periods + self.random.randrange(8)):
            await self.period_step(read=False)
        self.dut.rst_n.value = 1

    async def write_register(self, address, data):
        dut = self.dut
        while self.clock != 1:
            await self.period_step()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.period_step()
        await self.period_step()
        dut.reg_we.value = 0

    async def read_register(self, address):
        dut = self.dut
        while self.clock != 1:
            await self.period_step()
        dut.reg_addr.value = address
        for _ in range(4):
            await self.period_step()
        return int(dut.reg_rdata.value)


async def cold_start(dut, params, *, seed=1, periods=100_000, quadrature=None, **plant_options):
    """Reset, then run until ready or cal_fail; returns the harness."""
    plant = Plant(params, **plant_options)
    harness = Harness(dut, plant, seed, quadrature)
    await harness.reset()
    await harness.run(periods, until=lambda h: h.status.get("ready") or h.status.get("cal_fail"))
    return harness


def summary(harness):
    plant = harness.plant
    return {
        "ready": bool(harness.status.get("ready")),
        "locked": bool(harness.status.get("locked")),
        "cal_fail": bool(harness.status.get("cal_fail")),
        "band": harness.outputs.get("band"),
        "icp": harness.outputs.get("icp"),
        "qtrim": harness.outputs.get("qtrim"),
        "phase_error_s": float(plant.phase_error_s),
        "cycles": harness.period // 2,
    }


def write_result(path, result):
    Path(path).write_text(json.dumps(result, indent=1))


def environment_seed():
    return int(os.environ.get("COCOTB_RANDOM_SEED", "1"))
