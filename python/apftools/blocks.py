from __future__ import annotations

import numpy as np

from .response import MeasurementError


# PHASE CROSSING

def phase_crossing(freq, h, phase_deg: float = -90.0) -> float | None:
    """First frequency at which the phase of h falls through phase_deg, or None.

    The phase is unwrapped and taken in (-180, 180] at the first point, so the
    sweep may start anywhere below the crossing of a first-order all-pass.
    """
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if freq.ndim != 1 or h.shape != freq.shape or freq.size < 2:
        raise MeasurementError("phase crossing: needs equal 1-D sweeps of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasurementError("phase crossing: non-finite value in the sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("phase crossing: frequency must be positive and increasing")
    if np.any(h == 0):
        raise MeasurementError("phase crossing: response is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if phase[0] < phase_deg:
        return None
    below = np.nonzero(phase < phase_deg)[0]
    if below.size == 0:
        return None
    upper = below[0]
    lower = upper - 1
    fraction = (phase_deg - phase[lower]) / (phase[upper] - phase[lower])
    return float(np.exp(np.log(freq[lower])
                        + fraction * (np.log(freq[upper]) - np.log(freq[lower]))))


# TRANSCONDUCTOR

def slope_at_zero(x, y, span: float) -> float:
    """dy/dx at x = 0 from an odd cubic fitted over |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("slope: x and y must be 1-D of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("slope: non-finite value in the sweep")
    inside = np.abs(x) <= span
    if np.count_nonzero(inside & (x > 0)) < 2 or np.count_nonzero(inside & (x < 0)) < 2:
        raise MeasurementError(f"slope: needs two points on each side of 0 within {span:g}")
    xs, ys = x[inside], y[inside]
    basis = np.column_stack([np.ones_like(xs), xs, xs**3])
    coefficients, *_ = np.linalg.lstsq(basis, ys, rcond=None)
    return float(coefficients[1])


def tanh_scale(x, y, slope: float, span: float) -> float:
    """Scale a of y = a tanh(slope x / a), least squares over |x| <= span.

    y is taken relative to its value at the point nearest x = 0.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("tanh fit: x and y must be 1-D of equal length")
    if not (np.isfinite(slope) and slope != 0):
        raise MeasurementError(f"tanh fit: slope {slope} is not usable")
    inside = np.abs(x) <= span
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"tanh fit: fewer than 5 points within {span:g}")
    xs = x[inside]
    ys = y[inside] - y[np.argmin(np.abs(x))]
    if not np.all(np.isfinite(ys)):
        raise MeasurementError("tanh fit: non-finite value in the sweep")
    peak = np.max(np.abs(ys))
    if peak == 0:
        raise MeasurementError("tanh fit: flat sweep")

    def error(log_scale):
        a = np.sign(slope) * np.exp(log_scale)
        return float(np.sum((a * np.tanh(slope * xs / a) - ys) ** 2))

    # Golden-section search in log(a), from the largest excursion up to 1000
    # times it; the fit is poor far out where tanh is nearly linear
    low, high = np.log(peak * 0.5), np.log(peak * 1e3)
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(200):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) <= error(right):
            high = right
        else:
            low = left
    best = 0.5 * (low + high)
    if best > np.log(peak * 1e3) - 1e-3:
        raise MeasurementError("tanh fit: sweep shows no compression")
    return float(np.exp(best))


def single_pole(freq, h, f_lo: float, f_hi: float) -> float:
    """Pole frequency of h = h0/(1 + j f/fp), h0 real, fitted to the phase over f_lo to f_hi."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if freq.ndim != 1 or h.shape != freq.shape or freq.size < 2:
        raise MeasurementError("pole: needs equal 1-D sweeps of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasurementError("pole: non-finite value in the sweep")
    if np.any(h == 0):
        raise MeasurementError("pole: response is zero at some frequency")
    band = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"pole: fewer than 2 points from {f_lo:.4g} to {f_hi:.4g} Hz")
    if h[0].real == 0:
        raise MeasurementError("pole: no real part at the first point")
    phase = np.unwrap(np.angle(h * np.sign(h[0].real)))[band]
    if np.any(phase >= 0) or np.any(phase <= -np.pi / 2):
        raise MeasurementError("pole: phase leaves 0 to -90 deg in the band, not a lag")
    # tan(-phase) = f/fp is linear in f: least squares through the origin
    slope = np.sum(freq[band] * np.tan(-phase)) / np.sum(freq[band] ** 2)
    return float(1 / slope)


# TRIODE LAW

def triode_fit(vc, conductance, window: tuple[float, float]) -> tuple[float, float]:
    """kr and vtr of g = kr (vc - vtr), least squares over the window of vc."""
    vc = np.asarray(vc, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if vc.shape != conductance.shape or vc.ndim != 1:
        raise MeasurementError("triode fit: vc and g must be 1-D of equal length")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(conductance))):
        raise MeasurementError("triode fit: non-finite value in the sweep")
    inside = (vc >= window[0]) & (vc <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(
            f"triode fit: fewer than 3 points from {window[0]:g} to {window[1]:g} V")
    slope, intercept = np.polyfit(vc[inside], conductance[inside], 1)
    if slope <= 0:
        raise MeasurementError("triode fit: conductance does not rise with vc")
    return float(slope), float(-intercept / slope)
