"""Duty cycle and Q delay of the output path against trim code and die temperature."""
import json
import math
from pathlib import Path

from model.loop import ModelError

CODES = 32
OUTPUTS = ("out", "outb")


class TrimTable:
    """Tables of each code at two temperatures, read linearly in temperature between and beyond them."""

    def __init__(self, record):
        try:
            self.temperatures = tuple(float(value) for value in record["temperatures"])
            self.duty = record["duty_pct"]
            self.delay = record["qdelay_ps"]
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"trim table lacks {error}") from None
        if len(self.temperatures) != 2 or self.temperatures[0] >= self.temperatures[1]:
            raise ModelError(f"trim table temperatures {self.temperatures} must be two, rising")
        for corner, outputs in self.duty.items():
            if set(outputs) != set(OUTPUTS):
                raise ModelError(f"duty at {corner} must give {', '.join(OUTPUTS)}")
            for output, rows in outputs.items():
                _check_rows(f"duty at {corner}, {output}", rows)
        for corner, rows in self.delay.items():
            _check_rows(f"Q delay at {corner}", rows)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"trim table {path}: {error}") from None
        return cls(record)

    @property
    def corners(self):
        return tuple(self.duty)

    def duty_pct(self, corner, output, code, temp_c):
        rows = _lookup(self.duty, corner, "duty")
        if output not in OUTPUTS:
            raise ModelError(f"output {output!r} is not one of {', '.join(OUTPUTS)}")
        return self._between(rows[output], code, temp_c)

    def qdelay_ps(self, corner, code, temp_c):
        return self._between(_lookup(self.delay, corner, "Q delay"), code, temp_c)

    def _between(self, rows, code, temp_c):
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise ModelError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
        if not (isinstance(temp_c, (int, float)) and math.isfinite(temp_c)):
            raise ModelError(f"temperature {temp_c!r} is not a finite number")
        cold, hot = self.temperatures
        share = (temp_c - cold) / (hot - cold)
        return rows[0][code] + share * (rows[1][code] - rows[0][code])


def _lookup(table, corner, what):
    if corner not in table:
        raise ModelError(f"no {what} table at corner {corner!r}")
    return table[corner]


def _check_rows(what, rows):
    if not (isinstance(rows, list) and len(rows) == 2):
        raise ModelError(f"{what} must hold a row at each of the two temperatures")
    for row in rows:
        if not (isinstance(row, list) and len(row) == CODES
                and all(isinstance(value, (int, float)) and math.isfinite(value) for value in row)):
            raise ModelError(f"{what} must hold {CODES} finite values a row")
