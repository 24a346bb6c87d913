import numpy as np
import pytest

from apftools.response import (MeasurementError, f0_from_response, flatness_db, gain_db_at,
                               nearest_code, noise_at, worst)

FREQ = np.logspace(4, 8, 4 * 7 + 1)  # 7 points a decade, so no point falls on a band edge


def allpass(freq, f0, gain=1.0):
    s = 1j * np.asarray(freq) / f0
    return gain * (1 - s) / (1 + s)


def with_gain_db(freq, gain_db, f0=1e6):
    return allpass(freq, f0) * 10 ** (np.asarray(gain_db) / 20)


# WORST

@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5], -0.5),
    ([-0.5, 0.3], -0.5),
    ([0.5, -0.2], 0.5),
    ([-0.2, 0.5], 0.5),
    ([0.4, -0.4], 0.4),
    ([-0.4, 0.4], 0.4),
])
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[2.0, 7.0, 3.0], [7.0, 3.0, 2.0], [3.0, 2.0, 7.0]])
def test_worst_by_value(values):
    assert worst(values, key=lambda value: value) == 7.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError, match="no values"):
        worst([])
    with pytest.raises(MeasurementError, match="non-finite"):
        worst([0.1, float("nan")])


# F0

@pytest.mark.parametrize("f0", [0.4e6, 1.0e6, 1.234e6, 2.3e6])
def test_f0_of_allpass(f0):
    assert f0_from_response(FREQ, allpass(FREQ, f0, gain=0.93)) == pytest.approx(f0, rel=2e-3)


def test_f0_with_extra_pole_and_coarse_sweep():
    freq = np.logspace(4, 8, 4 * 5 + 1)
    h = allpass(freq, 1.1e6) / (1 + 1j * freq / 60e6)
    expected = 1.1e6 * np.tan(np.radians(45 - np.degrees(np.arctan(1.1 / 60)) / 2))
    assert f0_from_response(freq, h) == pytest.approx(expected, rel=5e-3)


def test_f0_catches_factor_of_two():
    assert f0_from_response(FREQ, allpass(FREQ, 2e6)) == pytest.approx(2e6, rel=2e-3)
    assert f0_from_response(FREQ, allpass(FREQ, 2e6)) != pytest.approx(1e6, rel=0.1)


def test_f0_refuses_inverted_response():
    with pytest.raises(MeasurementError, match=r"inverted, phase is 178\.9 deg at 1e\+04 Hz"):
        f0_from_response(FREQ, -allpass(FREQ, 1e6))


def test_f0_refuses_sweep_without_crossing():
    with pytest.raises(MeasurementError,
                       match=r"does not reach -90 deg between 1e\+04 and 1e\+08"):
        f0_from_response(FREQ, allpass(FREQ, 300e6))


@pytest.mark.parametrize("freq, h, message", [
    ([1e3, 1e4], [1j], "equal length"),
    ([1e4, 1e3], [1, 1], "positive and increasing"),
    ([1e3, 1e4], [1, np.nan], "non-finite"),
    ([1e3, 1e4], [1, 0], "zero"),
])
def test_f0_refuses_bad_sweeps(freq, h, message):
    with pytest.raises(MeasurementError, match=message):
        f0_from_response(freq, h)


# FLATNESS

def test_flatness_of_droop_alone():
    # 0 dB at 100 kHz falling linearly in log f to -1.2 dB at 10 MHz, then further
    decades = np.log10(FREQ / 100e3)
    gain_db = np.where(decades < 0, 0.0, -0.6 * decades)
    h = with_gain_db(FREQ, gain_db)
    assert flatness_db(FREQ, h) == pytest.approx(1.2, abs=1e-9)
    assert gain_db_at(FREQ, h, 100e3) == pytest.approx(0.0, abs=1e-9)
    assert gain_db_at(FREQ, h, 10e6) == pytest.approx(-1.2, abs=1e-9)


def test_flatness_of_peak_alone():
    bump = 0.3 * np.exp(-np.log(FREQ / 2e6) ** 2)
    peak = flatness_db(FREQ, with_gain_db(FREQ, bump))
    assert peak == pytest.approx(bump[(FREQ > 100e3) & (FREQ < 10e6)].max(), abs=1e-12)
    assert peak == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("peak, dip", [(0.3, -0.4), (0.4, -0.3)])
def test_flatness_takes_larger_of_peak_and_dip(peak, dip):
    shape = (peak * np.exp(-np.log(FREQ / 300e3) ** 2)
             + dip * np.exp(-np.log(FREQ / 3e6) ** 2))
    assert flatness_db(FREQ, with_gain_db(FREQ, shape)) == pytest.approx(0.4, abs=0.01)


def test_flatness_ignores_outside_band():
    shape = (3.0 * np.exp(-8 * np.log(FREQ / 50e6) ** 2)
             - 3.0 * np.exp(-8 * np.log(FREQ / 20e3) ** 2))
    assert flatness_db(FREQ, with_gain_db(FREQ, shape)) < 0.05


def test_flatness_catches_factor_of_two():
    assert flatness_db(FREQ, allpass(FREQ, 1e6, gain=0.5)) == pytest.approx(6.0206, abs=1e-4)


def test_flatness_refuses_short_sweep():
    freq = np.logspace(5, 6.9, 20)
    with pytest.raises(MeasurementError, match="does not cover the band"):
        flatness_db(freq, allpass(freq, 1e6))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_db_at(freq, allpass(freq, 1e6), 10e6)


# CODE CHOICE

@pytest.mark.parametrize("f0_by_code, expected", [
    ({0: 0.45e6, 1: 0.92e6, 2: 1.2e6, 3: 1.6e6}, 1),
    ({3: 1.6e6, 2: 1.2e6, 1: 0.92e6, 0: 0.45e6}, 1),
    ({1: 1.2e6, 2: 0.9e6}, 2),
    ({2: 0.9e6, 1: 1.2e6}, 2),
    ([0.5e6, 0.8e6, 1.15e6, 1.5e6], 2),
    ([0.5e6, 0.9e6, 1.15e6, 1.5e6], 1),
])
def test_nearest_code(f0_by_code, expected):
    assert nearest_code(f0_by_code) == expected


@pytest.mark.parametrize("f0_by_code", [{3: 0.875e6, 4: 1.125e6}, {4: 1.125e6, 3: 0.875e6}])
def test_nearest_code_tie_goes_to_lower(f0_by_code):
    assert nearest_code(f0_by_code) == 3


def test_nearest_code_other_target():
    assert nearest_code([0.5e6, 1e6, 2e6], target=1.8e6) == 2


def test_nearest_code_refuses_missing_f0():
    with pytest.raises(MeasurementError, match="f0 of code 1 is nan"):
        nearest_code([1e6, float("nan")])
    with pytest.raises(MeasurementError, match="no codes"):
        nearest_code({})


# NOISE

def test_noise_power_law_between_points():
    freq = np.logspace(5, 7, 9)
    density = 40e-9 * (freq / 1e6) ** -0.5
    assert noise_at(freq[[2, 5]], density[[2, 5]], 1e6) == pytest.approx(40e-9, rel=1e-12)
    assert noise_at(freq, 2 * density) == pytest.approx(80e-9, rel=1e-12)


def test_noise_single_point():
    assert noise_at([1e6], [55e-9]) == pytest.approx(55e-9)
    with pytest.raises(MeasurementError, match="only point is at 1.1e\\+06 Hz"):
        noise_at([1.1e6], [55e-9])


def test_noise_refuses_outside_and_nonpositive():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        noise_at([2e6, 3e6], [1e-8, 1e-8])
    with pytest.raises(MeasurementError, match="positive"):
        noise_at([0.5e6, 2e6], [1e-8, 0.0])
