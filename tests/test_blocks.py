import numpy as np
import pytest

from apftools.blocks import phase_crossing, single_pole, slope_at_zero, tanh_scale, triode_fit
from apftools.response import MeasurementError

FREQ = np.logspace(np.log10(0.3e6), np.log10(3e6), 21)


def allpass(freq, f0):
    s = 1j * np.asarray(freq) / f0
    return (1 - s) / (1 + s)


# PHASE CROSSING

@pytest.mark.parametrize("f0", [0.49e6, 0.957e6, 2.02e6])
def test_crossing_of_allpass(f0):
    assert phase_crossing(FREQ, allpass(FREQ, f0)) == pytest.approx(f0, rel=2e-3)


def test_crossing_outside_the_sweep_is_none():
    assert phase_crossing(FREQ, allpass(FREQ, 0.2e6)) is None
    assert phase_crossing(FREQ, allpass(FREQ, 5e6)) is None


def test_crossing_of_inverted_response_is_not_taken():
    # -H starts near 180 deg, and its -90 deg point is not f0
    f0 = phase_crossing(FREQ, -allpass(FREQ, 1e6))
    assert f0 is None or abs(f0 / 1e6 - 1) > 0.2


def test_crossing_refuses_garbled_sweeps():
    with pytest.raises(MeasurementError):
        phase_crossing(FREQ[::-1], allpass(FREQ, 1e6))
    with pytest.raises(MeasurementError):
        phase_crossing(FREQ, allpass(FREQ, 1e6)[:-1])
    h = allpass(FREQ, 1e6)
    h[3] = np.nan
    with pytest.raises(MeasurementError):
        phase_crossing(FREQ, h)


# TRANSCONDUCTOR

VID = np.arange(-0.3, 0.30001, 0.0025)


@pytest.mark.parametrize("gu, iu", [(9.3e-6, 2.0e-6), (4.0e-6, 0.9e-6)])
def test_tanh_slope_and_scale(gu, iu):
    current = 9 * iu * np.tanh(gu * VID / iu) + 1e-7  # an offset is taken out
    slope = slope_at_zero(VID, current, 0.02)
    assert slope / 9 == pytest.approx(gu, rel=2e-3)
    assert tanh_scale(VID, current, slope, 0.15) / 9 == pytest.approx(iu, rel=1e-2)


def test_slope_keeps_its_sign():
    assert slope_at_zero(VID, -3e-6 * VID, 0.02) == pytest.approx(-3e-6)


def test_tanh_refuses_a_line():
    with pytest.raises(MeasurementError, match="compression"):
        tanh_scale(VID, 1e-5 * VID, 1e-5, 0.15)


def test_slope_needs_both_sides():
    with pytest.raises(MeasurementError):
        slope_at_zero(VID[VID > 0], VID[VID > 0], 0.02)


# POLE

@pytest.mark.parametrize("pole", [57e6, 129e6])
def test_single_pole(pole):
    freq = np.logspace(4, 8, 81)
    h = 9e-6 / (1 + 1j * freq / pole)
    assert single_pole(freq, h, 100e3, 10e6) == pytest.approx(pole, rel=1e-6)


def test_pole_refuses_a_lead():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(MeasurementError, match="lag"):
        single_pole(freq, 1 + 1j * freq / 50e6, 100e3, 10e6)


# TRIODE

def test_triode_fit_known_law():
    vc = np.arange(1.0, 1.8, 0.01)
    conductance = 68e-6 * (vc - 1.17)
    kr, vtr = triode_fit(vc, conductance, (1.3, 1.6))
    assert kr == pytest.approx(68e-6)
    assert vtr == pytest.approx(1.17)


def test_triode_fit_refuses_falling_conductance_and_empty_window():
    vc = np.arange(1.0, 1.8, 0.01)
    with pytest.raises(MeasurementError, match="rise"):
        triode_fit(vc, 68e-6 * (2.0 - vc), (1.3, 1.6))
    with pytest.raises(MeasurementError, match="fewer"):
        triode_fit(vc, 68e-6 * (vc - 1.17), (2.0, 2.5))
