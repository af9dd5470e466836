"""The analog loop as the controller sees it, one reference period at a time."""
import math
from collections import deque

from model.loop import DUTY_CHANNELS, Loop, ModelError


class Plant:
    """Set the controller's outputs as attributes, then call advance() once a reference period."""

    def __init__(self, params, *, band=16, icp=0, vctrl=None, frequency_offset_hz=0.0, drift_hz_per_s=0.0,
                 pump_dead=False):
        params.validate()
        self.params = params
        start = params.vforce[1] if vctrl is None else vctrl
        if not (isinstance(start, (int, float)) and 0.0 <= start <= params.supply):
            raise ModelError(f"vctrl = {start!r} must lie within 0 and {params.supply} V")
        for name, value in (("frequency_offset_hz", frequency_offset_hz), ("drift_hz_per_s", drift_hz_per_s)):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} = {value!r} is not a finite number")
        self._loop = Loop(params, band, icp, start)
        self._loop.offset_hz = float(frequency_offset_hz)
        self._loop.drift_hz_per_s = float(drift_hz_per_s)
        self._loop.pump_dead = bool(pump_dead)

        # the divider's first edge reaches the detector with the first reference edge
        self._loop.phase = self._loop.frequency() * params.delay / params.ratio
        self._loop.pending.append(0.0)

        # controller outputs
        self.bias_en = 0
        self.cp_en = 0
        self.force_en = 0
        self.force_sel = 0
        self.band = band
        self.icp = icp
        self.trim_i = 16
        self.trim_q = 16
        self.trim_ib = 16
        self.trim_qb = 16
        self.reference_running = True

        self._start = 0.0
        self._recent = deque(maxlen=16)
        self._last_reference = None

    def advance(self):
        loop = self._loop
        band = _setting("band", self.band, 31)
        code = _setting("icp", self.icp, 31)
        select = _setting("force_sel", self.force_sel, 3)
        bias, pump, force = (_setting(name, getattr(self, name), 1) for name in ("bias_en", "cp_en", "force_en"))
        if band != loop.band:
            loop.set_band(band)
        if code != loop.code:
            loop.set_code(code)

        loop.oscillating = bool(bias)
        if not bias:
            loop.pending.clear()
        loop.pump_enabled = bool(bias and pump and not force)
        loop.force = self.params.vforce[select - 1] if bias and force and select else None

        period = self.params.ref_period
        references = [self._start] if self.reference_running else []
        arrivals = loop.run(self._start + period, references)
        self._recent.extend(arrivals)
        if self.reference_running:
            self._last_reference = self._start
        start, self._start = self._start, self._start + period
        return [edge - start for edge in arrivals]

    @property
    def vctrl(self):
        return self._loop.vctrl

    @property
    def frequency_hz(self):
        return self._loop.frequency()

    @property
    def time_s(self):
        return self._start

    @property
    def phase_error_s(self):
        if self._last_reference is None or not self._recent:
            return math.nan
        nearest = min(self._recent, key=lambda edge: abs(edge - self._last_reference))
        return self._last_reference - nearest

    def duty_high(self, channel):
        if channel not in DUTY_CHANNELS:
            raise ModelError(f"duty channel {channel!r} is not one of {', '.join(DUTY_CHANNELS)}")
        code = _setting(f"trim_{channel}", getattr(self, f"trim_{channel}"), 31)
        neutral, step = self.params.duty[channel]
        return neutral + step * (code - 16) > 50.0


def _setting(name, value, highest):
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not an integer") from None
    if number != value or not 0 <= number <= highest:
        raise ModelError(f"{name} = {value!r} is not an integer from 0 to {highest}")
    return number
