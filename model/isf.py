"""Impulse sensitivity function and oscillator phase noise.

Phase follows the differential tank voltage as v = A cos(phase), so phase 0
is the positive peak and the rising zero crossing sits at 3 pi / 2. A kick
that advances the oscillation gives a positive phase shift.

The phase noise follows Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators" (IEEE JSSC, 1998), equations (21) and (24), with the
noise sources made cyclostationary through their bias at each phase:

    L(f) = sum over sources of
           [ mean(Gamma^2 * S_white) + mean(Gamma * sqrt(S_flicker(f)))^2 ]
           / (2 * qmax^2 * (2 pi f)^2)

where S is the single-sided current noise density of the source in A^2/Hz at
each phase of the cycle and mean() is taken over the phase.
"""
import math

import numpy as np

from model import measure


class IsfError(Exception):
    """Records or kicks that cannot give an impulse sensitivity."""


MIN_KICKS = 20
GRID_TOLERANCE = 1e-15
# a settled kick moves its phase by less than this share of the second largest kick's shift over the last cycles
SETTLE_SHARE = 0.05
# and leaves the amplitude within this share of the unkicked one
AMPLITUDE_SHARE = 0.01
PERIOD_SHARE = 0.25


def same_grid(base, kicked):
    time_a = np.asarray(base[0], dtype=float)
    time_b = np.asarray(kicked[0], dtype=float)
    if time_a.shape != time_b.shape or np.max(np.abs(time_a - time_b)) > GRID_TOLERANCE:
        raise IsfError("kicked and unkicked records are not on the same time grid")


def zero_crossings(record):
    """Rising and falling zero crossings of a (time, value) record in time order, with +1 for rising."""
    time, value = (np.asarray(column, dtype=float) for column in record)
    if value.size < 3 or value.shape != time.shape:
        raise IsfError("a record needs a time axis and at least three samples")
    if np.ptp(value) <= 0:
        raise IsfError("the record is flat")
    rising = measure.crossings(time, value, 0.0, rising=True)
    falling = measure.crossings(time, value, 0.0, rising=False)
    if rising.size < 3 or falling.size < 3:
        raise IsfError("the record holds fewer than three cycles")
    edges = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise IsfError("two rising or two falling crossings in a row")
    halves = np.diff(edges)
    middle = np.median(halves)
    if np.any(np.abs(halves - middle) > PERIOD_SHARE * middle):
        raise IsfError("a half period differs from the median by more than a quarter: a cycle is missing")
    return edges, kinds


def period_of(record):
    edges, kinds = zero_crossings(record)
    return 1.0 / measure.mean_frequency(edges[kinds > 0])


def phase_shift(base, kicked):
    """Phase of the kicked record less the unkicked one at every zero crossing, in radians.

    Returns the unkicked crossing times and the phase shifts.
    """
    same_grid(base, kicked)
    base_edges, base_kinds = zero_crossings(base)
    kick_edges, kick_kinds = zero_crossings(kicked)
    if base_edges.size != kick_edges.size or np.any(base_kinds != kick_kinds):
        raise IsfError("the kicked record has a different number of crossings: a cycle is missing or extra")
    period = 1.0 / measure.mean_frequency(base_edges[base_kinds > 0])
    if np.max(np.abs(kick_edges - base_edges)) > PERIOD_SHARE * period:
        raise IsfError("a kick moved the phase by more than a quarter cycle")
    return base_edges, -2 * math.pi * (kick_edges - base_edges) / period


def phase_at(record, moments):
    """Phase of a record at each moment, from the rising crossings around it."""
    edges, kinds = zero_crossings(record)
    rising = edges[kinds > 0]
    phases = []
    for moment in np.asarray(moments, dtype=float):
        index = np.searchsorted(rising, moment) - 1
        if index < 0 or index + 1 >= rising.size:
            raise IsfError(f"moment {moment:.4e} s lies outside the whole cycles of the record")
        fraction = (moment - rising[index]) / (rising[index + 1] - rising[index])
        phases.append((2 * math.pi * fraction + 1.5 * math.pi) % (2 * math.pi))
    return np.array(phases)


def amplitude_between(record, start, stop):
    time, value = (np.asarray(column, dtype=float) for column in record)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 4:
        raise IsfError(f"no samples between {start:.4e} and {stop:.4e} s")
    return 0.5 * float(np.ptp(value[inside]))


def kick_shifts(base, kicked, kicks, settle_cycles=2, min_kicks=MIN_KICKS):
    """Phase shift caused by each kick, between the windows of settle_cycles before it and before the next one.

    base and kicked are (time, value) records of the differential tank voltage.
    The last kick is judged over the end of the record. Fails when a kick has not
    settled by the end of its window: its phase still moves between the window's
    halves, or its amplitude is not back to the unkicked one.
    """
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size < min_kicks:
        raise IsfError(f"{kicks.size} kicks, at least {min_kicks} needed")
    edges, shifts = phase_shift(base, kicked)
    time = np.asarray(base[0], dtype=float)
    window = settle_cycles * period_of(base)
    if np.min(np.diff(kicks)) < 2 * window or kicks[0] - time[0] < window or time[-1] - kicks[-1] < 2 * window:
        raise IsfError("kicks lie closer than two windows to each other or to the ends of the record")

    ends = np.append(kicks[1:], time[-1])
    results = []
    drifts = []
    for kick, end in zip(kicks, ends):
        before = shifts[(edges > kick - window) & (edges < kick)]
        first = shifts[(edges > end - window) & (edges <= end - window / 2)]
        second = shifts[(edges > end - window / 2) & (edges < end)]
        if before.size < 2 or first.size < 1 or second.size < 1:
            raise IsfError(f"kick at {kick:.4e} s: too few crossings in its windows")
        results.append(float(np.mean(np.concatenate((first, second))) - np.mean(before)))
        drifts.append(float(abs(np.mean(second) - np.mean(first))))
        unmoved = amplitude_between(base, end - window, end)
        moved = amplitude_between(kicked, end - window, end)
        if abs(moved - unmoved) > AMPLITUDE_SHARE * unmoved:
            raise IsfError(f"kick at {kick:.4e} s: amplitude {moved:.4g} against {unmoved:.4g} V has not recovered")
    results = np.array(results)
    # the unsettled part of a slow kick adds to the next kick's shift, so the largest shift can't set the scale
    scale = np.sort(np.abs(results))[-2]
    if scale <= 0:
        raise IsfError("no kick moved the phase")
    worst = int(np.argmax(drifts))
    if drifts[worst] > SETTLE_SHARE * scale:
        raise IsfError(f"kick at {kicks[worst]:.4e} s has not settled: its phase still moves by "
                       f"{drifts[worst]:.3g} rad against a second largest shift of {scale:.3g} rad")
    return results


def isf_samples(base, kicked, kicks, charge, qmax, **options):
    """Phases of the kicks and Gamma = phase shift * qmax / charge at each."""
    if not charge or not math.isfinite(charge) or not qmax > 0:
        raise IsfError("a kick needs a non-zero charge and a positive qmax")
    shifts = kick_shifts(base, kicked, kicks, **options)
    return phase_at(base, kicks), shifts * qmax / charge


class Isf:
    """A periodic impulse sensitivity function, fitted as a Fourier series to its samples."""

    def __init__(self, phases, gamma, harmonics=None):
        phases = np.asarray(phases, dtype=float) % (2 * math.pi)
        gamma = np.asarray(gamma, dtype=float)
        if phases.size != gamma.size or phases.size < 3 or not np.all(np.isfinite(gamma)):
            raise IsfError("an ISF needs at least three finite samples with their phases")
        if harmonics is None:
            harmonics = min(8, (phases.size - 1) // 3)
        self.harmonics = harmonics
        self.phases = phases
        self.samples = gamma
        design = self._design(phases)
        self.coefficients, *_ = np.linalg.lstsq(design, gamma, rcond=None)

    def _design(self, phases):
        columns = [np.ones_like(phases)]
        for order in range(1, self.harmonics + 1):
            columns += [np.cos(order * phases), np.sin(order * phases)]
        return np.stack(columns, axis=1)

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        return self._design(phases.ravel()) @ self.coefficients

    def shifted(self, offset):
        """The same function delayed by offset radians, as seen by the mirrored side of the core."""
        return Isf(self.phases + offset, self.samples, self.harmonics)

    def minus(self, other):
        """Gamma of a source between two nodes: this node's function less the other's."""
        grid = phase_grid(64)
        return Isf(grid, self(grid) - other(grid), max(self.harmonics, other.harmonics))

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def phase_grid(count):
    return 2 * math.pi * np.arange(count) / count


def white_term(gamma, white):
    """Mean over the cycle of Gamma^2 * S_white: the effective rms ISF squared times the density."""
    gamma = np.asarray(gamma, dtype=float)
    white = np.asarray(white, dtype=float)
    return float(np.mean(gamma ** 2 * white))


def flicker_term(gamma, flicker):
    """mean(Gamma * sqrt(S_flicker))^2 at each offset: the dc term of the effective ISF, squared.

    flicker has one row a phase and one column an offset.
    """
    gamma = np.asarray(gamma, dtype=float)
    flicker = np.clip(np.asarray(flicker, dtype=float), 0.0, None)
    return np.mean(gamma[:, None] * np.sqrt(flicker), axis=0) ** 2


def ssb_phase_noise(offsets, term, qmax):
    """L(f), linear, from a source's white and flicker terms (A^2/Hz) and the tank's qmax."""
    offsets = np.asarray(offsets, dtype=float)
    return np.asarray(term, dtype=float) / (2 * qmax ** 2 * (2 * math.pi * offsets) ** 2)


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    if np.any(linear <= 0) or not np.all(np.isfinite(linear)):
        raise IsfError("a phase noise that is not a positive number")
    return 10 * np.log10(linear)


def log_interp(offset, offsets, values):
    """Value at one offset, interpolated on log-frequency axes (values already in dB)."""
    offsets = np.asarray(offsets, dtype=float)
    if not offsets[0] <= offset <= offsets[-1]:
        raise IsfError(f"offset {offset:.3g} Hz lies outside {offsets[0]:.3g} to {offsets[-1]:.3g} Hz")
    return float(np.interp(math.log10(offset), np.log10(offsets), np.asarray(values, dtype=float)))


def tank_qmax(amplitude, frequency, inductance):
    """Charge swing of the tank capacitance that resonates with the coil at the oscillation frequency."""
    return amplitude / ((2 * math.pi * frequency) ** 2 * inductance)


def gate_sensitivity(offsets, frequencies):
    """df/dV from frequencies measured at several dc offsets in series with a switch's gate, in Hz/V."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.size != frequencies.size or offsets.size < 2:
        raise IsfError("a sensitivity needs two or more offsets, each with its frequency")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise IsfError("an offset or a frequency is not a finite positive number")
    if np.ptp(offsets) <= 0:
        raise IsfError("the offsets are all the same")
    return float(np.polyfit(offsets, frequencies, 1)[0])


def flicker_from_gate(sensitivity, gate_density, offsets):
    """L(f), linear, from a gate-referred voltage noise density (V^2/Hz) and df/dV: S_phi / 2."""
    offsets = np.asarray(offsets, dtype=float)
    return sensitivity ** 2 * np.asarray(gate_density, dtype=float) / (2 * offsets ** 2)
