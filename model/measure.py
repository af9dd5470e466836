"""Edge times, phase error, frequency and power from ngspice waveforms."""
import math

import numpy as np


class MeasureError(Exception):
    """A waveform lacks what a figure needs: an edge, a column, a number."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header line starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints: keep the first sample
    data = data[np.concatenate(([True], step > 0))]
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges):
    """Frequency from a least-squares line through edge times against their count."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges, at least 3 needed for a frequency")
    count = np.arange(len(edges))
    period = np.polyfit(count, edges, 1)[0]
    if period <= 0:
        raise MeasureError("edges do not advance")
    return 1.0 / period


def edge_errors(reference, feedback):
    """Reference edge time less the nearest feedback edge, for each reference edge.

    A positive error means the reference is late. Every reference edge after the
    first feedback edge must have a feedback edge within half a reference period,
    each used once; otherwise an edge is missing and no error can be given.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("too few edges to pair")
    half_period = 0.5 * float(np.median(np.diff(reference)))
    errors = []
    used = set()
    for edge in reference:
        nearest = int(np.argmin(np.abs(feedback - edge)))
        error = edge - feedback[nearest]
        if abs(error) > half_period:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        if nearest in used:
            raise MeasureError(f"feedback edge at {feedback[nearest]:.4e} s pairs with two reference edges")
        used.add(nearest)
        errors.append(error)
    return np.array(errors)


def last_cycles(edges, count):
    """The last count edges, or an error when fewer were seen."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} edges, {count} needed")
    return edges[-count:]


def worst_error(errors):
    """Largest magnitude of a set of errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(np.max(np.abs(errors)))


def settle_time(times, errors, threshold):
    """Time of the first edge after which every error stays within threshold."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.size != errors.size:
        raise MeasureError("times and errors differ in length or are empty")
    outside = np.nonzero(np.abs(errors) > threshold)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("the error is still outside the threshold at the last edge")
    return float(times[outside[-1] + 1])


def average_power(time, current, supply, start, stop):
    """Mean power delivered by a supply source over [start, stop].

    ngspice gives a source's current flowing into its positive terminal, so a
    supply that delivers power reads negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the power window")
    delivered = -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    power = supply * delivered
    if not power > 0 or not math.isfinite(power):
        raise MeasureError(f"supply delivers {power:.3e} W, not a positive power")
    return power
