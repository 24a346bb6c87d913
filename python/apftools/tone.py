from __future__ import annotations

from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np

from .response import MeasurementError, worst

DBC_FLOOR = -300.0  # stands in for a harmonic of exactly zero
MIN_POINTS_PER_PERIOD = 64


@dataclass(frozen=True)
class Window:
    """`periods` whole periods of the tone starting at `start` (s)."""

    start: float
    periods: int

    @classmethod
    def last(cls, t, f: float, periods: int) -> "Window":
        """The last `periods` whole periods of the record."""
        return cls(float(np.asarray(t)[-1]) - periods / f, periods)


# RECORD CHECKS

def _time(t, what: str) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError(f"{what}: time must be 1-D with at least 2 points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{what}: time must be finite and increasing")
    return t


def _signal(t: np.ndarray, x, what: str) -> np.ndarray:
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise MeasurementError(f"{what}: waveform must be real")
    x = x.astype(float)
    if x.shape != t.shape:
        raise MeasurementError(
            f"{what}: waveform has {x.size} points and time has {t.size}")
    if not np.all(np.isfinite(x)):
        raise MeasurementError(f"{what}: non-finite value in the waveform")
    return x


# TONE

def _resample(t, x, f, t_start, periods, points_per_period, what):
    if not (np.isfinite(f) and f > 0):
        raise MeasurementError(f"{what}: tone frequency {f} is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"{what}: periods must be a whole number, got {periods}")
    if points_per_period < MIN_POINTS_PER_PERIOD:
        raise MeasurementError(
            f"{what}: at least {MIN_POINTS_PER_PERIOD} points a period, got {points_per_period}")
    t = _time(t, what)
    x = _signal(t, x, what)
    period = 1.0 / f
    t_end = t_start + periods * period
    slack = 1e-9 * period
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasurementError(
            f"{what}: window {t_start:.6g} to {t_end:.6g} s is outside the record "
            f"{t[0]:.6g} to {t[-1]:.6g} s")

    # A coarse record would hide harmonics behind the interpolation, so refuse one
    # whose largest step in the window exceeds a twentieth of a period
    inside = (t >= t_start - slack) & (t <= t_end + slack)
    spots = np.concatenate(([t_start], t[inside], [t_end]))
    if np.max(np.diff(spots)) > period / 20:
        raise MeasurementError(
            f"{what}: record too coarse, a step of {np.max(np.diff(spots)):.3g} s "
            f"in a {period:.3g} s period")

    count = int(periods) * int(points_per_period)
    grid = t_start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, t, x)
    return grid, samples - samples.mean()


def _bin(grid: np.ndarray, samples: np.ndarray, f: float) -> complex:
    return complex(2.0 / grid.size * np.sum(samples * np.exp(-2j * np.pi * f * grid)))


def tone_phasor(t, x, f: float, t_start: float, periods: int,
                points_per_period: int = 256) -> complex:
    """Complex amplitude at f over `periods` whole periods from t_start.

    A cos(2 pi f t + phi) gives A exp(j phi), with t the record's own time.
    """
    grid, samples = _resample(t, x, f, t_start, periods, points_per_period, "tone")
    return _bin(grid, samples, f)


def _amplitudes(t, x, f, window: Window, harmonics, what) -> tuple[float, dict[int, float]]:
    harmonics = [int(k) for k in harmonics]
    if not harmonics or min(harmonics) < 2:
        raise MeasurementError(f"{what}: harmonics must be 2 or above, got {harmonics}")
    points = max(256, 4 * max(harmonics))
    grid, samples = _resample(t, x, f, window.start, window.periods, points, what)
    fundamental = abs(_bin(grid, samples, f))
    _require_tone(fundamental, samples, f, what)
    return fundamental, {k: abs(_bin(grid, samples, k * f)) for k in harmonics}


def _require_tone(amplitude: float, samples: np.ndarray, f: float, what: str) -> None:
    swing = float(np.max(np.abs(samples)))
    if amplitude == 0 or amplitude < 1e-3 * swing:
        raise MeasurementError(f"{what}: no tone at {f:.6g} Hz in the window")


def gain_lag(t, vin, vout, f: float, window: Window) -> tuple[float, float]:
    """Gain in dB of vout over vin at f, and lag of vout behind vin in deg (0 to 360)."""
    grid, source = _resample(t, vin, f, window.start, window.periods, 256, "source")
    _, output = _resample(t, vout, f, window.start, window.periods, 256, "output")
    source_phasor = _bin(grid, source, f)
    output_phasor = _bin(grid, output, f)
    _require_tone(abs(source_phasor), source, f, "source")
    _require_tone(abs(output_phasor), output, f, "output")
    gain = 20 * np.log10(abs(output_phasor) / abs(source_phasor))
    lag = np.degrees(np.angle(source_phasor) - np.angle(output_phasor)) % 360.0
    return float(gain), float(lag)


def thd_pct(t, x, f: float, window: Window, harmonics: Iterable[int] = range(2, 10)) -> float:
    """Total harmonic distortion in percent of the fundamental."""
    fundamental, amplitudes = _amplitudes(t, x, f, window, harmonics, "thd")
    return float(100 * np.sqrt(sum(a * a for a in amplitudes.values())) / fundamental)


def harmonic_table(t, x, f: float, window: Window,
                   harmonics: Iterable[int] = range(2, 10)) -> dict[int, float]:
    """Amplitude of each harmonic in dBc."""
    fundamental, amplitudes = _amplitudes(t, x, f, window, harmonics, "harmonics")
    table = {}
    for k, amplitude in amplitudes.items():
        ratio = amplitude / fundamental
        table[k] = max(DBC_FLOOR, float(20 * np.log10(ratio))) if ratio > 0 else DBC_FLOOR
    return table


# SETTLING

def _per_signal(value, labels: list, what: str) -> list:
    if isinstance(value, Mapping):
        missing = [label for label in labels if label not in value]
        extra = [label for label in value if label not in labels]
        if missing or extra:
            raise MeasurementError(
                f"settle: {what} does not match the signals "
                f"(missing {missing}, unknown {extra})")
        return [value[label] for label in labels]
    value = list(value)
    if len(value) != len(labels):
        raise MeasurementError(
            f"settle: {len(value)} {what} for {len(labels)} signals")
    return value


def _running_integral(t: np.ndarray, x: np.ndarray) -> np.ndarray:
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))


def _integral_at(times, t, x, integral):
    """Exact integral of the piecewise-linear waveform from t[0] to each time."""
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    value = np.interp(times, t, x)
    return integral[index] + (times - t[index]) * (x[index] + value) / 2


def _trailing_mean(t, x, span):
    integral = _running_integral(t, x)
    start = np.maximum(t - span, t[0])
    width = t - start
    mean = x.copy()
    later = width > 0
    mean[later] = (integral[later] - _integral_at(start[later], t, x, integral)) / width[later]
    return mean


def _settled_from(t, x, tolerance, final_window, period) -> float:
    integral = _running_integral(t, x)
    t_final = t[-1] - final_window
    final = (integral[-1] - _integral_at(np.array([t_final]), t, x, integral)[0]) / final_window

    # The mean over the last period trails the raw signal by half a period, so this
    # reads a little late, never early
    level = x if period is None else _trailing_mean(t, x, period)
    deviation = level - final
    outside = np.abs(deviation) > tolerance
    if outside[-1]:
        return float(t[-1])
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    edge = np.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def settle_time(t, signals: Mapping[str, Sequence[float]] | Sequence[Sequence[float]],
                tolerances, final_window: float, average_period=None) -> float:
    """Earliest time after which every signal stays within its tolerance of its final value.

    The final value is the mean over the last `final_window` seconds. A signal with an
    average period is judged on its mean over the preceding period. A signal still
    outside its band at the end gives the end time of the record.
    """
    t = _time(t, "settle")
    labels = list(signals) if isinstance(signals, Mapping) else list(range(len(signals)))
    if not labels:
        raise MeasurementError("settle: no signals given")
    waveforms = [signals[label] for label in labels]
    tolerances = _per_signal(tolerances, labels, "tolerances")
    if average_period is None:
        periods = [None] * len(labels)
    elif isinstance(average_period, Mapping):
        unknown = [label for label in average_period if label not in labels]
        if unknown:
            raise MeasurementError(f"settle: average period for unknown signals {unknown}")
        periods = [average_period.get(label) for label in labels]
    else:
        periods = _per_signal(average_period, labels, "average periods")
    if not (np.isfinite(final_window) and 0 < final_window < t[-1] - t[0]):
        raise MeasurementError(
            f"settle: final window {final_window:.3g} s does not fit in the record "
            f"of {t[-1] - t[0]:.3g} s")

    times = []
    for label, waveform, tolerance, period in zip(labels, waveforms, tolerances, periods):
        x = _signal(t, waveform, f"settle {label}")
        if not (np.isfinite(tolerance) and tolerance > 0):
            raise MeasurementError(f"settle {label}: tolerance {tolerance} is not positive")
        if period is not None and not (np.isfinite(period) and 0 < period < t[-1] - t[0]):
            raise MeasurementError(f"settle {label}: average period {period} does not fit")
        times.append(_settled_from(t, x, tolerance, final_window, period))
    return worst(times, key=lambda value: value)
