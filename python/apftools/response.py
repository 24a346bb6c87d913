from __future__ import annotations

from collections.abc import Callable, Iterable, Mapping, Sequence

import numpy as np


class MeasurementError(ValueError):
    """A figure that cannot be taken from the data given."""


# HELPERS

def worst(values: Iterable[float], key: Callable[[float], float] = abs) -> float:
    """The value with the largest key. Ties go to the larger value, whatever the order."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    for value in values:
        if not np.isfinite(value) or not np.isfinite(key(value)):
            raise MeasurementError(f"non-finite value {value} among the values")
    return max(values, key=lambda value: (key(value), value))


def _sweep(freq, data, what: str):
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data)
    if freq.ndim != 1 or data.shape != freq.shape:
        raise MeasurementError(
            f"{what}: frequency and data must be 1-D of equal length "
            f"(got {freq.shape} and {data.shape})")
    if freq.size < 2:
        raise MeasurementError(f"{what}: needs at least 2 points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(data))):
        raise MeasurementError(f"{what}: non-finite value in the sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{what}: frequency must be positive and increasing")
    return freq, data


def _covers(freq: np.ndarray, f: float) -> bool:
    return freq[0] * (1 - 1e-9) <= f <= freq[-1] * (1 + 1e-9)


def _log_interp(f: float, freq: np.ndarray, values: np.ndarray) -> float:
    f = min(max(f, freq[0]), freq[-1])
    return float(np.interp(np.log(f), np.log(freq), values))


# CENTRE FREQUENCY

def f0_from_response(freq, h) -> float:
    """Frequency in Hz at which the phase of a first-order all-pass crosses -90 deg."""
    freq, h = _sweep(freq, h, "f0")
    if np.any(h == 0):
        raise MeasurementError("f0: response is zero at some frequency, no phase")

    phase = np.degrees(np.unwrap(np.angle(h)))
    # Shift by whole turns only, so that an inverted response still starts near 180 deg
    # and is refused, rather than being treated as a normal one
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 45.0:
        raise MeasurementError(
            f"f0: response is inverted, phase is {phase[0]:.1f} deg at "
            f"{freq[0]:.4g} Hz where 0 deg is expected (or the sweep starts too near f0)")

    below = np.nonzero(phase <= -90.0)[0]
    if below.size == 0:
        raise MeasurementError(
            f"f0: phase does not reach -90 deg between {freq[0]:.4g} and "
            f"{freq[-1]:.4g} Hz (lowest {phase.min():.1f} deg)")
    upper = below[0]
    lower = upper - 1
    fraction = (-90.0 - phase[lower]) / (phase[upper] - phase[lower])
    log_f0 = np.log(freq[lower]) + fraction * (np.log(freq[upper]) - np.log(freq[lower]))
    return float(np.exp(log_f0))


# GAIN AND FLATNESS

def gain_db_at(freq, h, f: float) -> float:
    """Gain 20 log10|h| in dB at f, linear in log frequency between points."""
    freq, h = _sweep(freq, h, "gain")
    if not _covers(freq, f):
        raise MeasurementError(
            f"gain: {f:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError("gain: response is zero at some frequency")
    return _log_interp(f, freq, 20 * np.log10(magnitude))


def flatness_db(freq, h, f_lo: float = 100e3, f_hi: float = 10e6) -> float:
    """Largest |20 log10|h|| in dB over f_lo to f_hi, band edges included."""
    freq, h = _sweep(freq, h, "flatness")
    if not f_lo < f_hi:
        raise MeasurementError(f"flatness: empty band {f_lo:.4g} to {f_hi:.4g} Hz")
    if not (_covers(freq, f_lo) and _covers(freq, f_hi)):
        raise MeasurementError(
            f"flatness: sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover "
            f"the band {f_lo:.4g} to {f_hi:.4g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError("flatness: response is zero at some frequency")

    gain = 20 * np.log10(magnitude)
    inside = (freq > f_lo) & (freq < f_hi)
    edges = [_log_interp(f, freq, gain) for f in (f_lo, f_hi)]
    return abs(worst([*edges, *gain[inside]]))


# CODE CHOICE

def nearest_code(f0_by_code: Mapping[int, float] | Sequence[float],
                 target: float = 1e6) -> int:
    """Code whose f0 is nearest the target in Hz. Ties go to the lower code."""
    if isinstance(f0_by_code, Mapping):
        pairs = [(int(code), float(f0)) for code, f0 in f0_by_code.items()]
    else:
        pairs = [(code, float(f0)) for code, f0 in enumerate(f0_by_code)]
    if not pairs:
        raise MeasurementError("nearest code: no codes given")
    for code, f0 in pairs:
        if not np.isfinite(f0):
            raise MeasurementError(f"nearest code: f0 of code {code} is {f0}")
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


# NOISE

def noise_at(freq, density, f: float = 1e6) -> float:
    """Noise density at f, interpolated in log-log between points."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    density = np.atleast_1d(np.asarray(density))
    if np.iscomplexobj(density):
        raise MeasurementError("noise: density must be real")
    if freq.size == 1 and density.size == 1:
        if not np.isclose(freq[0], f, rtol=1e-6, atol=0):
            raise MeasurementError(
                f"noise: the only point is at {freq[0]:.4g} Hz, not {f:.4g} Hz")
        value = float(density[0])
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"noise: density {value} is not positive")
        return value

    freq, density = _sweep(freq, density.astype(float), "noise")
    if not _covers(freq, f):
        raise MeasurementError(
            f"noise: {f:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("noise: density must be positive")
    return float(np.exp(_log_interp(f, freq, np.log(density))))
