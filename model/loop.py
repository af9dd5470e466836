"""Sampled model of the charge-pump loop, one reference cycle at a time."""
import bisect
import cmath
import json
import math
from collections import deque
from dataclasses import MISSING, asdict, dataclass, field, fields

import numpy as np

BANDS = range(32)
CODES = range(32)
FREQUENCY_FLOOR = 1e6
FORCE_TIME = 2e-9


class ModelError(Exception):
    """A parameter of the loop model is missing, not finite or out of range."""


DUTY_CHANNELS = ("i", "q", "ib", "qb")


def _default_duty():
    return {channel: (50.0, 0.4) for channel in DUTY_CHANNELS}


@dataclass
class LoopParameters:
    curves: dict
    icp: dict
    charge_zero: dict
    r1: float
    c1: float
    c2: float
    delay: float
    vforce: tuple
    ref_period: float = 8e-9
    ratio: int = 32
    vctrl_range: tuple = (0.45, 1.25)
    duty: dict = field(default_factory=_default_duty)
    supply: float = 1.8
    origin: str = ""

    def validate(self):
        _check_number("ref_period", self.ref_period, 1e-12, 1e-5, "s")
        if not isinstance(self.ratio, int) or isinstance(self.ratio, bool) or not 1 <= self.ratio <= 4096:
            raise ModelError(f"ratio = {self.ratio!r} must be an integer from 1 to 4096")
        _check_number("supply", self.supply, 0.5, 5.0, "V")
        low, high = _check_pair("vctrl_range", self.vctrl_range, 0.0, self.supply, "V")
        if not low < high:
            raise ModelError(f"vctrl_range = {self.vctrl_range} must rise")

        # filter and delay
        _check_number("r1", self.r1, 10.0, 10e6, "ohm")
        _check_number("c1", self.c1, 1e-15, 1e-6, "F")
        _check_number("c2", self.c2, 1e-16, 1e-6, "F")
        _check_number("delay", self.delay, 0.0, self.ref_period, "s", open_high=True)

        force = _check_sequence("vforce", self.vforce, 3, 0.0, self.supply, "V")
        if not force[0] < force[1] < force[2]:
            raise ModelError(f"vforce = {tuple(self.vforce)} must rise from low to high")

        # tuning curves
        if not isinstance(self.curves, dict) or not self.curves:
            raise ModelError("curves is missing or empty")
        for band, points in self.curves.items():
            _check_index("curves", band, BANDS, "band")
            if not isinstance(points, (list, tuple)) or len(points) < 2:
                raise ModelError(f"curves[{band}] needs at least two (vctrl, frequency) points")
            previous = -math.inf
            for point in points:
                if not isinstance(point, (list, tuple)) or len(point) != 2:
                    raise ModelError(f"curves[{band}] holds {point!r}, not a (vctrl, frequency) pair")
                vctrl = _check_number(f"curves[{band}] vctrl", point[0], 0.0, self.supply, "V")
                _check_number(f"curves[{band}] frequency", point[1], 1e6, 1e12, "Hz")
                if not vctrl > previous:
                    raise ModelError(f"curves[{band}] vctrl must be strictly ascending")
                previous = vctrl

        # pump
        for name, low_value, high_value, unit in (("icp", 1e-7, 0.1, "A"), ("charge_zero", -1e-11, 1e-11, "C")):
            table = getattr(self, name)
            if not isinstance(table, dict) or not table:
                raise ModelError(f"{name} is missing or empty")
            for code, value in table.items():
                _check_index(name, code, CODES, "code")
                _check_number(f"{name}[{code}]", value, low_value, high_value, unit)

        if not isinstance(self.duty, dict) or set(self.duty) != set(DUTY_CHANNELS):
            raise ModelError(f"duty must give channels {', '.join(DUTY_CHANNELS)}, not {self.duty!r}")
        for channel, pair in self.duty.items():
            _check_sequence(f"duty[{channel}]", pair, 2, -100.0, 100.0, "%")
            _check_number(f"duty[{channel}] at code 16", pair[0], 0.0, 100.0, "%")
        if not isinstance(self.origin, str):
            raise ModelError("origin must be text")
        return self

    def to_json(self, path):
        self.validate()
        record = asdict(self)
        record["curves"] = {str(band): [list(point) for point in points]
                            for band, points in sorted(self.curves.items())}
        for name in ("icp", "charge_zero"):
            record[name] = {str(code): value for code, value in sorted(getattr(self, name).items())}
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(record, dict):
            raise ModelError(f"{path}: not a JSON object")
        known = {item.name for item in fields(cls)}
        unknown = set(record) - known
        if unknown:
            raise ModelError(f"{path}: unknown parameters {sorted(unknown)}")
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        missing = required - set(record)
        if missing:
            raise ModelError(f"{path}: missing parameters {sorted(missing)}")
        try:
            record["curves"] = {int(band): [tuple(point) for point in points]
                                for band, points in record["curves"].items()}
            for name in ("icp", "charge_zero"):
                record[name] = {int(code): value for code, value in record[name].items()}
            record["vforce"] = tuple(record["vforce"])
            if "vctrl_range" in record:
                record["vctrl_range"] = tuple(record["vctrl_range"])
            if "duty" in record:
                record["duty"] = {channel: tuple(pair) for channel, pair in record["duty"].items()}
        except (AttributeError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: garbled parameters ({error})") from None
        return cls(**record).validate()

    @classmethod
    def nominal(cls):
        # a higher band code switches in more capacitance
        vctrls = [round(0.45 + 0.1 * step, 2) for step in range(9)]
        curves = {band: [(v, 4.0e9 - 28e6 * (band - 16) + 150e6 * (v - 0.85)) for v in vctrls] for band in BANDS}
        return cls(curves=curves,
                   icp={code: 60e-6 + 10e-6 * code for code in CODES},
                   charge_zero={code: 0.0 for code in CODES},
                   r1=15e3, c1=44e-12, c2=1.0e-12, delay=1e-9, vforce=(0.65, 0.85, 1.05),
                   origin="nominal values of the architecture")


def _check_number(name, value, low, high, unit, open_high=False):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    inside = low <= value < high if open_high else low <= value <= high
    if not inside:
        bracket = ")" if open_high else "]"
        raise ModelError(f"{name} = {value:.4g} {unit} is out of range [{low:.4g}, {high:.4g}{bracket}")
    return value


def _check_sequence(name, values, length, low, high, unit):
    if values is None:
        raise ModelError(f"{name} is missing")
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ModelError(f"{name} = {values!r} must hold {length} numbers")
    return [_check_number(f"{name}[{index}]", value, low, high, unit) for index, value in enumerate(values)]


def _check_pair(name, values, low, high, unit):
    return _check_sequence(name, values, 2, low, high, unit)


def _check_index(name, key, allowed, what):
    if isinstance(key, bool) or not isinstance(key, (int, np.integer)) or key not in allowed:
        raise ModelError(f"{name} has {what} {key!r}, not an integer from {allowed.start} to {allowed.stop - 1}")


class Curve:
    """Monotone piecewise-cubic f(vctrl) through the measured points, linear outside them."""

    def __init__(self, points):
        self.x = [float(v) for v, _ in points]
        self.y = [float(f) for _, f in points]
        self.m = _pchip_slopes(self.x, self.y)

    def __call__(self, v):
        return max(self.value_and_slope(v)[0], FREQUENCY_FLOOR)

    def slope(self, v):
        return self.value_and_slope(v)[1]

    def value_and_slope(self, v):
        x, y, m = self.x, self.y, self.m
        if v <= x[0]:
            return y[0] + m[0] * (v - x[0]), m[0]
        if v >= x[-1]:
            return y[-1] + m[-1] * (v - x[-1]), m[-1]
        k = bisect.bisect_right(x, v) - 1
        h = x[k + 1] - x[k]
        s = (v - x[k]) / h
        h00 = (1 + 2 * s) * (1 - s) ** 2
        h10 = s * (1 - s) ** 2
        h01 = s * s * (3 - 2 * s)
        h11 = s * s * (s - 1)
        value = h00 * y[k] + h10 * h * m[k] + h01 * y[k + 1] + h11 * h * m[k + 1]
        d00 = 6 * s * s - 6 * s
        d10 = 3 * s * s - 4 * s + 1
        d01 = -d00
        d11 = 3 * s * s - 2 * s
        slope = (d00 * y[k] + d01 * y[k + 1]) / h + d10 * m[k] + d11 * m[k + 1]
        return value, slope


def _pchip_slopes(x, y):
    n = len(x)
    h = [x[k + 1] - x[k] for k in range(n - 1)]
    delta = [(y[k + 1] - y[k]) / h[k] for k in range(n - 1)]
    if n == 2:
        return [delta[0], delta[0]]
    m = [0.0] * n
    for k in range(1, n - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    # shape-preserving three-point ends
    def end(h0, h1, d0, d1):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            return 0.0
        if d0 * d1 < 0 and abs(slope) > 3 * abs(d0):
            return 3 * d0
        return slope

    m[0] = end(h[0], h[1], delta[0], delta[1])
    m[-1] = end(h[-1], h[-2], delta[-1], delta[-2])
    return m


def band_curve(params, band):
    """The band's curve, or one interpolated in 1/f^2 between the nearest measured bands."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or band not in BANDS:
        raise ModelError(f"band {band!r} is not an integer from 0 to 31")
    if band in params.curves:
        return Curve(params.curves[band])
    below = [b for b in params.curves if b < band]
    above = [b for b in params.curves if b > band]
    if not below or not above:
        raise ModelError(f"band {band} lies outside the measured bands {sorted(params.curves)}")
    low, high = max(below), min(above)
    low_curve, high_curve = Curve(params.curves[low]), Curve(params.curves[high])
    share = (band - low) / (high - low)
    points = []
    for v, _ in params.curves[low]:
        inverse = (1 - share) / low_curve(v) ** 2 + share / high_curve(v) ** 2
        points.append((v, inverse ** -0.5))
    return Curve(points)


def _interpolate_code(table, code, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ModelError(f"pump code {code!r} is not an integer from 0 to 31")
    codes = sorted(table)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"pump code {code} lies outside the codes measured for {name} ({codes[0]} to {codes[-1]})")
    return float(np.interp(code, codes, [table[c] for c in codes]))


def pump_current(params, code):
    return _interpolate_code(params.icp, code, "icp")


def standing_charge(params, code):
    return _interpolate_code(params.charge_zero, code, "charge_zero")


def frequency(params, band, vctrl):
    return band_curve(params, band)(float(vctrl))


def kvco(params, band, vctrl):
    return band_curve(params, band).slope(float(vctrl))


def lock_voltage(params, band, target_hz=None):
    """Control voltage at which the band gives the target, where its slope is positive."""
    target = params.ratio / params.ref_period if target_hz is None else float(target_hz)
    curve = band_curve(params, band)
    low, high = params.vctrl_range
    grid = np.linspace(low, high, 801)
    excess = np.array([curve.value_and_slope(v)[0] - target for v in grid])
    rising = []
    for k in np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]:
        a, b = grid[k], grid[k + 1]
        for _ in range(60):
            middle = 0.5 * (a + b)
            if (curve.value_and_slope(middle)[0] - target) * excess[k] > 0:
                a = middle
            else:
                b = middle
        root = 0.5 * (a + b)
        if curve.slope(root) > 0:
            rising.append(root)
    for v in (low, high):
        if excess[0 if v == low else -1] == 0 and curve.slope(v) > 0:
            rising.append(v)
    if not rising:
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz on a rising slope "
                         f"within {low} to {high} V")
    middle = 0.5 * (low + high)
    return float(min(rising, key=lambda v: abs(v - middle)))


def _open_loop_polynomials(params, band, code):
    """Numerator and denominator of the loop gain in z, from the reference edge to the feedback edge."""
    params.validate()
    icp = pump_current(params, code)
    v_lock = lock_voltage(params, band)
    gain = kvco(params, band, v_lock)
    if not gain > 0:
        raise ModelError(f"band {band} has no positive slope at its lock point")
    period, delay = params.ref_period, params.delay
    c1, c2, r1 = params.c1, params.c2, params.r1
    total = c1 + c2
    rate = total / (r1 * c1 * c2)
    pole = math.exp(-rate * period)
    share = c1 / (total * c2 * rate)

    # a charge q at a reference edge moves the k-th later feedback edge by
    # (gain T / N) q ((kT - D) / Ct + share (1 - exp(-rate (kT - D))))
    one = np.array([1.0, -1.0])
    z_minus_pole = np.array([1.0, -pole])
    numerator = (np.polymul([period, 0.0], z_minus_pole) / total
                 - delay * np.polymul(one, z_minus_pole) / total
                 + share * np.polymul(one, z_minus_pole)
                 - share * math.exp(rate * delay) * pole * np.polymul(one, one))
    numerator = numerator * icp * gain * period / params.ratio
    denominator = np.polymul(np.polymul(one, one), z_minus_pole)
    return numerator, denominator


def _closed_loop(params, band, code):
    numerator, denominator = _open_loop_polynomials(params, band, code)
    characteristic = np.polyadd(denominator, numerator)
    roots = np.roots(characteristic)
    if np.any(np.abs(roots) >= 1.0):
        raise ModelError(f"the loop is unstable at band {band}, code {code} "
                         f"(largest pole radius {np.max(np.abs(roots)):.4f})")

    def response(f):
        z = cmath.exp(2j * math.pi * f * params.ref_period)
        gain = np.polyval(numerator, z) / np.polyval(denominator, z)
        return gain / (1 + gain), gain

    return response


def _grid(params):
    return np.logspace(3, math.log10(0.4999 / params.ref_period), 3000)


def closed_loop_response(params, band, code, frequencies):
    response = _closed_loop(params, band, code)
    return np.array([response(f)[0] for f in frequencies])


def bandwidth(params, band, code):
    """Frequency at which the closed loop falls 3 dB below its low-frequency gain."""
    response = _closed_loop(params, band, code)
    grid = _grid(params)
    magnitude = np.array([abs(response(f)[0]) for f in grid])
    level = 0.5 ** 0.5
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ModelError(f"no -3 dB point below half the reference frequency at band {band}, code {code}")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(middle)[0]) >= level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def peaking_db(params, band, code):
    response = _closed_loop(params, band, code)
    grid = _grid(params)
    magnitude = np.array([abs(response(f)[0]) for f in grid])
    k = int(np.argmax(magnitude))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    for _ in range(80):
        a = low + (high - low) / 3
        b = high - (high - low) / 3
        if abs(response(a)[0]) < abs(response(b)[0]):
            low = a
        else:
            high = b
    peak = max(magnitude[k], abs(response(0.5 * (low + high))[0]))
    return 20 * math.log10(peak)


def phase_margin_deg(params, band, code):
    response = _closed_loop(params, band, code)
    grid = _grid(params)
    gain = np.array([abs(response(f)[1]) for f in grid])
    below = np.nonzero(gain < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no unity-gain crossing at band {band}, code {code}")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(middle)[1]) >= 1.0:
            low = middle
        else:
            high = middle
    return 180.0 + math.degrees(cmath.phase(response(high)[1]))


class Loop:
    """Detector, pump, filter, oscillator and divider delay, advanced edge by edge.

    Time runs in seconds, the oscillator phase in feedback cycles. The filter
    is kept as its mean voltage (charge over C1 + C2) and the voltage across R1,
    which make its update exact for a constant pump current.
    """

    def __init__(self, params, band, code, vctrl, c1_voltage=None, time=0.0):
        params.validate()
        self.params = params
        self.total = params.c1 + params.c2
        self.rate = self.total / (params.r1 * params.c1 * params.c2)
        self.share = params.c1 / self.total
        self.curves = {}
        self.set_band(band)
        self.set_code(code)
        vctrl = float(vctrl)
        c1_voltage = vctrl if c1_voltage is None else float(c1_voltage)
        self.mean = (params.c1 * c1_voltage + params.c2 * vctrl) / self.total
        self.across = vctrl - c1_voltage
        self.time = float(time)
        self.phase = 0.0
        self.next_edge = 1
        self.pending = deque()
        self.detector = 0
        self.pump_enabled = True
        self.pump_dead = False
        self.oscillating = True
        self.force = None
        self.offset_hz = 0.0
        self.drift_hz_per_s = 0.0
        self.area = 0.0

    def set_band(self, band):
        if band not in self.curves:
            self.curves[band] = band_curve(self.params, band)
        self.band = band
        self.curve = self.curves[band]

    def set_code(self, code):
        self.icp = pump_current(self.params, code)
        self.charge = standing_charge(self.params, code)
        self.code = code

    @property
    def vctrl(self):
        return self.mean + self.share * self.across

    @property
    def c1_voltage(self):
        return self.mean - self.params.c2 / self.total * self.across

    def frequency(self):
        if not self.oscillating:
            return 0.0
        return max(self.curve(self.vctrl) + self.offset_hz + self.drift_hz_per_s * self.time, FREQUENCY_FLOOR)

    def _pumping(self):
        return self.pump_enabled and not self.pump_dead and self.force is None

    def _current(self):
        if not self._pumping() or self.detector == 0:
            return 0.0
        return self.detector * self.icp

    def _segment(self, current):
        """vctrl(h), its integral over [0, h] and the filter state at h, for the present drive."""
        mean, across, share = self.mean, self.across, self.share
        c1, c2, r1, total = self.params.c1, self.params.c2, self.params.r1, self.total
        if self.force is not None:
            target = self.force
            start = mean + share * across - target

            def value(h):
                return target + start * math.exp(-h / FORCE_TIME)

            def area(h):
                return target * h + start * FORCE_TIME * (1 - math.exp(-h / FORCE_TIME))

            def state(h):
                decay = math.exp(-h / FORCE_TIME)
                return target + (mean - target) * decay, across * decay
            return value, area, state

        # a pump pushing vctrl against a rail holds it there while C1 drains through R1
        rail = self._rail(current)
        if rail is not None:
            c1_start = self.c1_voltage - rail

            def value(h):
                return rail

            def area(h):
                return rail * h

            def state(h):
                c1_voltage = rail + c1_start * math.exp(-h / (r1 * c1))
                return (c1 * c1_voltage + c2 * rail) / total, rail - c1_voltage
            return value, area, state

        rate = self.rate
        settled = current / (c2 * rate)

        def value(h):
            decay = math.exp(-rate * h)
            return mean + current * h / total + share * (across * decay + settled * (1 - decay))

        def area(h):
            fraction = (1 - math.exp(-rate * h)) / rate
            return mean * h + current * h * h / (2 * total) + share * (across * fraction + settled * (h - fraction))

        def state(h):
            decay = math.exp(-rate * h)
            return mean + current * h / total, across * decay + settled * (1 - decay)
        return value, area, state

    def _rail(self, current):
        v = self.vctrl
        for rail, outward in ((0.0, current < 0), (self.params.supply, current > 0)):
            if outward and abs(v - rail) < 1e-9 and abs(current) * self.params.r1 >= abs(self.c1_voltage - rail):
                return rail
        return None

    def _phase_function(self, value, area):
        """Feedback-cycle advance over [0, h], with f linearised at the segment's start."""
        v0 = value(0.0)
        f0, slope = self.curve.value_and_slope(v0)
        f0 = max(f0, FREQUENCY_FLOOR)
        base = f0 - slope * v0 + self.offset_hz + self.drift_hz_per_s * self.time
        drift = self.drift_hz_per_s
        ratio = self.params.ratio

        def advance(h):
            return (base * h + 0.5 * drift * h * h + slope * area(h)) / ratio

        def rate(h):
            return max(base + drift * h + slope * value(h), FREQUENCY_FLOOR) / ratio
        return advance, rate

    def _step(self, h, current):
        value, area, state = self._segment(current)
        if self.oscillating:
            advance, _ = self._phase_function(value, area)
            self.phase += advance(h)
        self.area += area(h)
        self.mean, self.across = state(h)
        self.time += h
        self._clamp()

    def _clamp(self):
        # a segment that crosses a rail ends on it, with C1 kept
        v = self.vctrl
        if 0.0 <= v <= self.params.supply:
            return
        held = min(max(v, 0.0), self.params.supply)
        c1_voltage = self.c1_voltage
        self.mean = (self.params.c1 * c1_voltage + self.params.c2 * held) / self.total
        self.across = held - c1_voltage

    def _crossing(self, limit, current):
        """Time within [0, limit] at which the phase reaches the next feedback edge, or None."""
        need = self.next_edge - self.phase
        if need <= 0:
            return 0.0
        if not self.oscillating:
            return None
        value, area, _ = self._segment(current)
        advance, rate = self._phase_function(value, area)
        if advance(limit) < need:
            return None
        low, high = 0.0, limit
        h = min(max(need / rate(0.0), 0.0), limit)
        for _ in range(60):
            miss = advance(h) - need
            if miss > 0:
                high = h
            else:
                low = h
            if abs(miss) < 1e-12 or high - low < 1e-16:
                break
            step = h - miss / rate(h)
            h = step if low < step < high else 0.5 * (low + high)
        return h

    def deposit(self, charge):
        self.mean += charge / self.total
        self.across += charge / self.params.c2
        self._clamp()

    def _detect(self, edge):
        # edge is +1 for a reference edge and -1 for a feedback edge
        if self.detector == -edge:
            self.detector = 0
            if self._pumping():
                self.deposit(self.charge)
        elif self.detector == 0:
            self.detector = edge

    def run(self, stop, references=()):
        """Advance to stop, handling the edges before it; returns the feedback edges that reached the detector."""
        references = deque(references)
        arrivals = []
        while True:
            next_reference = references[0] if references else math.inf
            next_feedback = self.pending[0] if self.pending else math.inf
            event = min(next_reference, next_feedback)
            target = min(event, stop)
            current = self._current()
            span = max(target - self.time, 0.0)
            h = self._crossing(span, current)
            if h is not None:
                self._step(h, current)
                self.phase = float(self.next_edge)
                self.next_edge += 1
                self.pending.append(self.time + self.params.delay)
                continue
            self._step(span, current)
            self.time = max(self.time, target)
            if event >= stop:
                return arrivals
            if next_feedback <= next_reference:
                self.pending.popleft()
                arrivals.append(next_feedback)
                self._detect(-1)
            else:
                references.popleft()
                self._detect(+1)


def nearest_errors(references, feedback):
    """Reference edge less the nearest feedback edge, for each reference edge."""
    references = np.asarray(references, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0:
        return np.full(references.size, np.nan)
    index = np.clip(np.searchsorted(feedback, references), 1, max(feedback.size - 1, 1))
    before = feedback[index - 1]
    after = feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(references - before) <= np.abs(references - after), before, after)
    return references - nearest


def simulate(params, band, code, cycles, start_error_s, vctrl_start, c1_start=None):
    """The loop from a given start, one entry per reference cycle.

    The first feedback edge reaches the detector at 0 and the first reference
    edge at start_error_s, so a positive error means the reference is late.
    vctrl[n] is the mean control voltage from reference edge n to edge n + 1.
    """
    params.validate()
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles = {cycles!r} must be a positive integer")
    start = _check_number("start_error_s", start_error_s, -10 * params.ref_period, 10 * params.ref_period, "s")
    vctrl = _check_number("vctrl_start", vctrl_start, 0.0, params.supply, "V")
    if c1_start is not None:
        c1_start = _check_number("c1_start", c1_start, 0.0, params.supply, "V")
    period, delay = params.ref_period, params.delay

    # the oscillator reaches its first divided edge at -delay
    begin = min(start, -delay)
    loop = Loop(params, band, code, vctrl, c1_start, time=begin)
    loop.phase = -loop.frequency() * (-delay - begin) / params.ratio
    loop.next_edge = 0

    references = start + period * np.arange(cycles + 1)
    areas = []
    feedback = []
    waiting = []
    for edge in references:
        feedback += loop.run(edge, waiting)
        areas.append(loop.area)
        waiting = [edge]
    feedback += loop.run(references[-1] + 0.5 * period, waiting)
    errors = nearest_errors(references[:cycles], np.array(feedback))
    means = np.diff(areas) / period
    return {"error_s": errors, "vctrl": means, "reference_s": references[:cycles]}
