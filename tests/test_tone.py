import numpy as np
import pytest

from apftools.response import MeasurementError
from apftools.tone import Window, gain_lag, harmonic_table, settle_time, thd_pct, tone_phasor

F_HZ = 1e6
OMEGA = 2 * np.pi * F_HZ


def ngspice_grid(t_stop=40e-6, seed=7):
    """Uneven steps as a transient run takes them: short near the peaks, some breakpoints."""
    rng = np.random.default_rng(seed)
    times = [0.0, 1e-12, 5e-12]
    while times[-1] < t_stop:
        now = times[-1]
        step = 0.5e-9 + 3e-9 * abs(np.sin(OMEGA * now)) * rng.uniform(0.5, 1.0)
        if rng.uniform() < 0.002:
            step = 2e-12
        times.append(now + step)
    times[-1] = t_stop
    return np.array(times)


TIME = ngspice_grid()
LAST8 = Window.last(TIME, F_HZ, 8)


# PHASOR

def test_window_last():
    assert LAST8.start == pytest.approx(32e-6, abs=1e-15) and LAST8.periods == 8


def test_phasor_amplitude_and_phase():
    x = 0.3 + 0.05 * np.cos(OMEGA * TIME + np.radians(40))
    phasor = tone_phasor(TIME, x, F_HZ, 10e-6, 5)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-4)
    assert np.degrees(np.angle(phasor)) == pytest.approx(40, abs=0.01)


def test_phasor_refuses_window_outside_record():
    with pytest.raises(MeasurementError, match="outside the record"):
        tone_phasor(TIME, np.cos(OMEGA * TIME), F_HZ, 35e-6, 8)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_phasor(TIME, np.cos(OMEGA * TIME), F_HZ, 10e-6, 2.5)


def test_phasor_refuses_coarse_record():
    coarse = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasurementError, match="record too coarse"):
        tone_phasor(coarse, np.cos(OMEGA * coarse), F_HZ, 10e-6, 8)


# GAIN AND LAG

def allpass_output(gain, lag_deg, sign=1.0):
    start = 0.02 * np.exp(-TIME / 2e-6)  # start-up tail, gone before the window
    return sign * gain * 0.05 * np.cos(OMEGA * TIME - np.radians(lag_deg)) + 0.6 + start


SOURCE = 0.05 * np.cos(OMEGA * TIME) + 0.6


def test_gain_and_lag():
    gain_db, lag_deg = gain_lag(TIME, SOURCE, allpass_output(0.97, 92), F_HZ, LAST8)
    assert gain_db == pytest.approx(20 * np.log10(0.97), abs=2e-4)
    assert lag_deg == pytest.approx(92, abs=0.01)


def test_lag_of_allpass_at_its_f0_reads_plus_90():
    _, lag_deg = gain_lag(TIME, SOURCE, allpass_output(1.0, 90), F_HZ, LAST8)
    assert lag_deg == pytest.approx(90, abs=0.01)


def test_swapped_sign_reads_180_off():
    gain_db, lag_deg = gain_lag(TIME, SOURCE, allpass_output(0.97, 92, sign=-1), F_HZ, LAST8)
    assert gain_db == pytest.approx(20 * np.log10(0.97), abs=2e-4)
    assert lag_deg == pytest.approx(272, abs=0.01)


def test_lead_reads_near_360():
    _, lag_deg = gain_lag(TIME, SOURCE, allpass_output(1.0, -5), F_HZ, LAST8)
    assert lag_deg == pytest.approx(355, abs=0.01)


def test_gain_catches_factor_of_two():
    gain_db, _ = gain_lag(TIME, SOURCE, allpass_output(0.485, 92), F_HZ, LAST8)
    assert gain_db == pytest.approx(20 * np.log10(0.485), abs=2e-4)


def test_gain_refuses_dead_output():
    with pytest.raises(MeasurementError, match="output: no tone at 1e\\+06 Hz"):
        gain_lag(TIME, SOURCE, 0.6 + 0 * TIME, F_HZ, LAST8)


# DISTORTION

def distorted(hd2, hd3):
    return (0.6 + 0.05 * np.cos(OMEGA * TIME + 0.3)
            + 0.05 * hd2 * np.cos(2 * OMEGA * TIME + 1.1)
            + 0.05 * hd3 * np.cos(3 * OMEGA * TIME - 0.7))


def test_thd_of_two_harmonics():
    assert thd_pct(TIME, distorted(0.005, 0.003), F_HZ, LAST8) == pytest.approx(0.5831, abs=1e-3)


def test_thd_catches_factor_of_two():
    assert thd_pct(TIME, distorted(0.010, 0.006), F_HZ, LAST8) == pytest.approx(1.1662, abs=2e-3)


def test_thd_of_pure_tone():
    assert thd_pct(TIME, distorted(0.0, 0.0), F_HZ, LAST8) < 0.01


def test_harmonic_table():
    table = harmonic_table(TIME, distorted(0.005, 0.003), F_HZ, LAST8)
    assert list(table) == list(range(2, 10))
    assert table[2] == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert table[3] == pytest.approx(20 * np.log10(0.003), abs=0.05)
    assert max(table[k] for k in range(4, 10)) < -90


def test_thd_refuses_missing_tone():
    with pytest.raises(MeasurementError, match="thd: no tone"):
        thd_pct(TIME, 0.6 + 0 * TIME, F_HZ, LAST8)


# SETTLING

TAU = 1e-6


def tail(amplitude, tau, final=0.6):
    return final + amplitude * np.exp(-TIME / tau)


def test_settle_of_exponential_tail():
    settled = settle_time(TIME, {"vc": tail(0.5, TAU)}, {"vc": 1e-3}, 4e-6)
    assert settled == pytest.approx(TAU * np.log(0.5 / 1e-3), abs=2e-9)


def test_settle_of_falling_tail():
    settled = settle_time(TIME, [tail(-0.2, 2 * TAU)], [5e-3], 4e-6)
    assert settled == pytest.approx(2 * TAU * np.log(0.2 / 5e-3), abs=2e-9)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_settle_slower_signal_sets_answer(order):
    waves = {"fast": tail(0.5, TAU), "slow": tail(0.5, 2 * TAU)}
    signals = {name: waves[name] for name in order}
    settled = settle_time(TIME, signals, {"fast": 1e-3, "slow": 1e-3}, 4e-6)
    assert settled == pytest.approx(2 * TAU * np.log(0.5 / 1e-3), abs=4e-9)
    settled = settle_time(TIME, list(signals.values()), [1e-3, 1e-3], 4e-6)
    assert settled == pytest.approx(2 * TAU * np.log(0.5 / 1e-3), abs=4e-9)


@pytest.mark.parametrize("order", [(0.5, 0.05), (0.05, 0.5)])
def test_settle_tolerance_follows_its_signal(order):
    waves = [tail(0.5, TAU), tail(0.5, TAU)]
    settled = settle_time(TIME, waves, list(order), 4e-6)
    assert settled == pytest.approx(TAU * np.log(0.5 / 0.05), abs=2e-9)


def test_settle_averages_the_tone_away():
    period = 1 / F_HZ
    wave = tail(0.2, TAU) + 0.02 * np.cos(OMEGA * TIME)
    raw = settle_time(TIME, {"cm_out": wave}, {"cm_out": 1e-3}, 4e-6)
    assert raw == TIME[-1]

    averaged = settle_time(TIME, {"cm_out": wave}, {"cm_out": 1e-3}, 4e-6,
                           average_period={"cm_out": period})
    stretch = (np.exp(period / TAU) - 1) / (period / TAU)  # mean of the tail over a period
    assert averaged == pytest.approx(TAU * np.log(0.2 * stretch / 1e-3), abs=5e-9)


def test_settle_never_settling_reads_record_end():
    ramp = 0.6 + 1e-3 * TIME / 1e-6
    assert settle_time(TIME, [tail(0.5, TAU), ramp], [1e-3, 1e-3], 4e-6) == 40e-6


def test_settle_already_settled_reads_start():
    assert settle_time(TIME, [0.6 + 0 * TIME], [1e-3], 4e-6) == 0.0


@pytest.mark.parametrize("kwargs, message", [
    (dict(final_window=50e-6), "final window"),
    (dict(tolerances={"vc": 0.0}), "tolerance 0.0 is not positive"),
    (dict(tolerances={"vd": 1e-3}), "missing \\['vc'\\]"),
    (dict(average_period={"vd": 1e-6}), "unknown signals \\['vd'\\]"),
    (dict(signals={"vc": np.zeros(5)}), "waveform has 5 points"),
    (dict(signals={}), "no signals"),
])
def test_settle_refuses_bad_arguments(kwargs, message):
    arguments = dict(signals={"vc": tail(0.5, TAU)}, tolerances={"vc": 1e-3},
                     final_window=4e-6)
    arguments.update(kwargs)
    with pytest.raises(MeasurementError, match=message):
        settle_time(TIME, **arguments)
