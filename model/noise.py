"""Phase noise of the locked loop at the I/Q outputs, and its integrated jitter.

Every source is carried as S_phi(f), the one-sided phase noise density in rad^2/Hz at the
oscillator's frequency f0 = N/T, until the sum is moved to the outputs at f0/2. With the
loop gain G(f) from the reference edge to the feedback edge and H = G/(1 + G):

    oscillator   S_phi = 2 * 10^(L_vco/10) * |1/(1 + G)|^2
    R1           S_phi = 4kT R1 * |Z_R(f)|^2 * (Kvco/f)^2 * |1/(1 + G)|^2
    pump         S_phi = (2 pi N)^2 * S_q(f) / Icp^2 * |H|^2
    divider      S_phi = (2 pi f0)^2 * S_t(f) * |H|^2
    reference    S_phi = (2 pi f0)^2 * S_t(f) * |H|^2

Z_R is the transfer from a voltage in series with R1 to vctrl. The pump passes its output
current noise S_i (A^2/Hz, measured while on) only during a window tau of each period T, so
its charge per period, held over the period, has the density

    S_q(f) = (1/T^2) * sum over m of S_i(|f + m/T|) * tau^2 * sinc^2(pi (f + m/T) tau)

which is S_i * tau/T for white noise and S_i * (tau/T)^2 for noise much slower than 1/tau.
S_t is the timing noise of the feedback or reference edge at the detector (s^2/Hz). At the
outputs S_phi falls by 4, the output path's own timing noise adds (2 pi f0/2)^2 * S_t
unshaped, and L = S_phi/2. The rms jitter from f1 to f2 is

    jitter = sqrt(2 * integral of 10^(L/10) df from f1 to f2) / (2 pi f0/2)

G is the sampled loop of model.loop on the unit circle. The detector acts once a reference
period, so above half the reference frequency G is taken as zero: the oscillator passes
unshaped there, and the sources sampled at the detector have already been folded below it.
"""
import math

import numpy as np

from model import loop as loop_model

BOLTZMANN = 1.380649e-23
BAND = (1e4, 1e8)
SOURCES = ("oscillator", "r1", "pump", "divider", "reference", "output")


class NoiseError(Exception):
    """A noise input is missing, garbled or does not cover the offsets asked for."""


def check_spectrum(name, offsets, values, allow_zero=True):
    """Offsets (Hz) rising and positive and values finite, as float arrays."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != values.shape:
        raise NoiseError(f"{name}: {offsets.size} offsets against {values.size} values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name}: an offset or value is not finite")
    if offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise NoiseError(f"{name}: offsets must be positive and strictly rising")
    return offsets, values


def check_density(name, offsets, density):
    """A linear density must not be negative."""
    offsets, density = check_spectrum(name, offsets, density)
    if np.any(density < 0):
        raise NoiseError(f"{name}: negative density at {offsets[np.argmax(density < 0)]:.4g} Hz")
    return offsets, density


def covers(name, offsets, start, stop):
    if offsets[0] > start * (1 + 1e-9) or offsets[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"{name}: offsets {offsets[0]:.4g} to {offsets[-1]:.4g} Hz "
                         f"do not cover {start:.4g} to {stop:.4g} Hz")


def log_interpolate(name, offsets, values, grid):
    """Values (in dB or any log measure) linear in log f at the grid, which must lie inside the offsets."""
    offsets, values = check_spectrum(name, offsets, values)
    grid = np.asarray(grid, dtype=float)
    covers(name, offsets, grid.min(), grid.max())
    return np.interp(np.log(grid), np.log(offsets), values)


def density_at(name, offsets, density, grid):
    """A linear density at the grid, interpolated as a power law between its points."""
    offsets, density = check_density(name, offsets, density)
    floor = np.finfo(float).tiny
    return np.exp(log_interpolate(name, offsets, np.log(np.maximum(density, floor)), grid)) * (density.max() > 0)


def integrate(offsets, density, start=BAND[0], stop=BAND[1], name="density"):
    """Integral of a one-sided density from start to stop, exact for a power law between points."""
    offsets, density = check_density(name, offsets, density)
    covers(name, offsets, start, stop)
    grid = np.unique(np.concatenate(([start, stop], offsets[(offsets > start) & (offsets < stop)])))
    values = density_at(name, offsets, density, grid)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_from_dbc(offsets, l_dbc, carrier_hz, start=BAND[0], stop=BAND[1]):
    """rms jitter in seconds of a carrier whose single-sideband L(f) is given in dBc/Hz."""
    offsets, l_dbc = check_spectrum("L(f)", offsets, l_dbc)
    if not carrier_hz > 0:
        raise NoiseError(f"carrier {carrier_hz!r} Hz is not positive")
    return math.sqrt(2 * integrate(offsets, 10 ** (l_dbc / 10), start, stop, "L(f)")) / (2 * math.pi * carrier_hz)


def loop_gain(params, band, code, offsets):
    """G(f) of the sampled loop on the unit circle, zero from half the reference frequency up."""
    numerator, denominator = loop_model._open_loop_polynomials(params, band, code)
    offsets = np.asarray(offsets, dtype=float)
    z = np.exp(2j * np.pi * offsets * params.ref_period)
    gain = np.polyval(numerator, z) / np.polyval(denominator, z)
    return np.where(offsets < 0.5 / params.ref_period, gain, 0.0)


def r1_transfer(params, offsets):
    """vctrl per volt in series with R1, with the pump's output open."""
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    return params.c1 / (s * params.r1 * params.c1 * params.c2 + params.c1 + params.c2)


def windowed_density(offsets, density, window, period, grid):
    """Density of the charge that a window of each period passes, over the period (S_q above)."""
    offsets, density = check_density("windowed source", offsets, density)
    if not (0 < window <= period):
        raise NoiseError(f"window {window!r} s does not fit the period {period!r} s")
    grid = np.asarray(grid, dtype=float)
    covers("windowed source", offsets, grid.min(), min(grid.max(), 0.5 / period))
    result = np.zeros_like(grid)
    reach = int(offsets[-1] * period)
    for m in range(-reach, reach + 1):
        shifted = np.abs(grid + m / period)
        inside = (shifted >= offsets[0]) & (shifted <= offsets[-1])
        if not inside.any():
            continue
        term = np.zeros_like(grid)
        term[inside] = density_at("windowed source", offsets, density, shifted[inside])
        result += term * (window * np.sinc(shifted * window)) ** 2
    return result / period ** 2


def edge_timing(offsets, sigma_s, edge_rate_hz, flicker_s2_per_hz=None):
    """Timing noise density (s^2/Hz) of an edge train: white per edge, plus any slow part."""
    offsets = np.asarray(offsets, dtype=float)
    if not (math.isfinite(sigma_s) and sigma_s >= 0 and edge_rate_hz > 0):
        raise NoiseError(f"edge jitter {sigma_s!r} s at {edge_rate_hz!r} Hz is not usable")
    white = np.where(offsets < 0.5 * edge_rate_hz, 2 * sigma_s ** 2 / edge_rate_hz, 0.0)
    if flicker_s2_per_hz is None:
        return white
    _, flicker = check_density("edge flicker", offsets, flicker_s2_per_hz)
    return white + flicker


def closed_loop_noise(params, band, code, offsets, sources, temperature_c):
    """L(f) in dBc/Hz at the I/Q outputs of each source, shaped by the loop at band and code.

    sources holds, on the offsets: oscillator (L at f0, dBc/Hz), pump (S_q, A^2/Hz), divider and reference (S_t at the detector, s^2/Hz), and
    output (S_t at the outputs, s^2/Hz). R1 comes from params.
    """
    offsets = np.asarray(offsets, dtype=float)
    check_spectrum("offsets", offsets, offsets)
    missing = [name for name in SOURCES if name != "r1" and name not in sources]
    if missing:
        raise NoiseError(f"sources {missing} are missing")
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise NoiseError(f"unknown sources {sorted(unknown)}")

    f0 = params.ratio / params.ref_period
    v_lock = loop_model.lock_voltage(params, band)
    kvco = loop_model.kvco(params, band, v_lock)
    icp = loop_model.pump_current(params, code)
    gain = loop_gain(params, band, code, offsets)
    tracking = np.abs(gain / (1 + gain)) ** 2
    rejection = np.abs(1 / (1 + gain)) ** 2
    kelvin = temperature_c + 273.15

    _, oscillator = check_spectrum("oscillator", offsets, sources["oscillator"])
    densities = {name: check_density(name, offsets, sources[name])[1]
                 for name in ("pump", "divider", "reference", "output")}

    at_f0 = {
        "oscillator": 2 * 10 ** (oscillator / 10) * rejection,
        "r1": 4 * BOLTZMANN * kelvin * params.r1 * np.abs(r1_transfer(params, offsets)) ** 2
        * (kvco / offsets) ** 2 * rejection,
        "pump": (2 * math.pi * params.ratio) ** 2 * densities["pump"] / icp ** 2 * tracking,
        "divider": (2 * math.pi * f0) ** 2 * densities["divider"] * tracking,
        "reference": (2 * math.pi * f0) ** 2 * densities["reference"] * tracking,
    }
    at_output = {name: phi / 4 for name, phi in at_f0.items()}
    at_output["output"] = (2 * math.pi * f0 / 2) ** 2 * densities["output"]

    floor = 1e-300
    return {name: 10 * np.log10(np.maximum(phi / 2, floor)) for name, phi in at_output.items()}


def total_dbc(components):
    """Sum of the components' L(f) in dBc/Hz."""
    if not components:
        raise NoiseError("no components to add")
    power = sum(10 ** (np.asarray(value, dtype=float) / 10) for value in components.values())
    return 10 * np.log10(power)


def jitter_budget(offsets, components, output_hz, start=BAND[0], stop=BAND[1]):
    """Total rms jitter and each component's own, in seconds, at the outputs."""
    missing = [name for name in SOURCES if name not in components]
    if missing:
        raise NoiseError(f"components {missing} are missing")
    each = {name: jitter_from_dbc(offsets, value, output_hz, start, stop) for name, value in components.items()}
    total = jitter_from_dbc(offsets, total_dbc(components), output_hz, start, stop)
    return total, each
