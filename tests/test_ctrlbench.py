from pathlib import Path

import numpy as np
import pytest

from apftools.ctrlbench import (BenchError, Cycles, Event, ac_lags, check_run, code_value,
                                coverage, find_events, lag_in_window, levels_at, read_counts,
                                record_cycles, rising_crossings)
from apftools.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
LAGS = {code: 130.0 - 11.0 * code for code in range(8)}


# LOG READER

def test_counts_of_the_reset_log():
    text = (CASES / "reset_tb.log").read_text()
    counts = read_counts(text, ["samples", "unknown_outputs"], "reset_tb.log")
    assert counts == {"samples": 57194, "unknown_outputs": 3}


def test_truncated_log_fails():
    text = (CASES / "reset_tb.log").read_text()
    cut = text[: text.index("unknown_outputs")]
    with pytest.raises(BenchError, match="unknown_outputs"):
        read_counts(cut, ["unknown_outputs"], "cut")


@pytest.mark.parametrize("text", ["unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 1\nunknown_outputs = 0\n",
                                  "unknown_outputs = 2.0\n"])
def test_garbled_count_fails(text):
    with pytest.raises(BenchError):
        read_counts(text, ["unknown_outputs"], "garbled")


# DIGITAL VIEW

def test_rising_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 0.9 * 4 / 3])
    assert rising_crossings(t, v, 0.9) == pytest.approx([0.5, 4.75])


def test_falling_edges_are_not_rising():
    t = np.arange(4.0)
    assert rising_crossings(t, np.array([1.8, 0.0, 0.0, 0.0]), 0.9).size == 0


def test_crossings_reject_bad_time():
    with pytest.raises(BenchError):
        rising_crossings(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.9)
    with pytest.raises(BenchError):
        rising_crossings(np.arange(3.0), np.zeros(4), 0.9)


def test_levels_and_undefined_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.8, 1.8])
    assert list(levels_at(t, v, [0.1, 1.5], 1.8, "x")) == [0, 1]
    with pytest.raises(BenchError, match="neither level"):
        levels_at(t, v, [0.5], 1.8, "x")


def test_code_value_least_significant_first():
    assert list(code_value([np.array([1, 0]), np.array([0, 0]), np.array([0, 1])])) == [1, 4]


# EVENTS AND CHECKS

def ideal_run(steps, settle=1024, sync=2, total=None):
    """Cycles of a control block that does what the bench expects.

    steps: (clock, "reset", clocks) or (clock, "load", code).
    """
    total = total or max(clock for clock, _, _ in steps) + 1400
    rst_n = np.ones(total, int)
    load = np.zeros(total, int)
    code_in = np.zeros(total, int)
    for clock, kind, value in steps:
        if kind == "reset":
            rst_n[clock:clock + value] = 0
        else:
            load[clock] = 1
            code_in[clock] = value
    code = np.zeros(total, int)
    ready = np.zeros(total, int)
    state_code, count, state_ready, sync_left = 2, 0, 0, 0
    for clock in range(total):
        if not rst_n[clock]:
            state_code, count, state_ready, sync_left = 2, 0, 0, sync
        elif sync_left:
            sync_left -= 1
        elif load[clock] and code_in[clock] != state_code:
            state_code, count, state_ready = code_in[clock], 0, 0
        elif not state_ready:
            state_ready = int(count == settle - 1)
            count += 1
        code[clock] = state_code
        ready[clock] = state_ready
    return Cycles(np.arange(total) * PERIOD, rst_n, load, code_in, code, ready)


STEPS = [(0, "reset", 4), (1300, "load", 5), (2600, "load", 3), (3000, "load", 6),
         (4300, "load", 6)]


def exact_lag(cycles):
    def measure(start, end):
        clock = int(round(start / PERIOD))
        return LAGS[int(cycles.code[clock])]
    return measure


def test_ideal_run_passes():
    cycles = ideal_run(STEPS)
    events = find_events(cycles)
    assert [(event.kind, event.edge, event.code, event.changes) for event in events] == [
        ("reset", 0, 2, True), ("load", 1300, 5, True), ("load", 2600, 3, True),
        ("load", 3000, 6, True), ("load", 4300, 6, False)]
    assert events[0].release == 4
    result = check_run(cycles, events, LAGS, exact_lag(cycles), 2.0)
    assert result.failures == 0
    names = [(check.event.edge, check.name) for check in result.checks]
    assert (0, "lag") in names and (1300, "lag") in names and (2600, "lag") not in names


def test_reset_rise_counts_the_synchroniser():
    cycles = ideal_run(STEPS)
    assert cycles.ready[4 + 1024] == 0 and cycles.ready[4 + 1025] == 1


@pytest.mark.parametrize("settle, failures", [(1023, 3), (1025, 3), (1024, 0)])
def test_ready_one_clock_off_fails(settle, failures):
    cycles = ideal_run(STEPS, settle=settle)
    result = check_run(cycles, find_events(cycles), LAGS, exact_lag(cycles), 2.0)
    assert result.failures == failures
    assert {check.name for check in result.checks if not check.passed} <= {"rise"}


def test_code_one_clock_late_fails():
    cycles = ideal_run(STEPS)
    cycles.code[1300] = 2
    result = check_run(cycles, find_events(cycles), LAGS, exact_lag(cycles), 2.0)
    failed = [(check.event.edge, check.name) for check in result.checks if not check.passed]
    assert failed == [(1300, "code")]


def test_code_early_fails():
    cycles = ideal_run(STEPS)
    cycles.code[1299] = 5
    result = check_run(cycles, find_events(cycles), LAGS, exact_lag(cycles), 2.0)
    failed = [(check.event.edge, check.name) for check in result.checks if not check.passed]
    assert (1300, "code") in failed


def test_ready_that_stays_high_fails():
    cycles = ideal_run(STEPS)
    cycles.ready[2600] = 1
    result = check_run(cycles, find_events(cycles), LAGS, exact_lag(cycles), 2.0)
    failed = {(check.event.edge, check.name) for check in result.checks if not check.passed}
    assert (2600, "fall") in failed


def test_same_code_load_that_drops_ready_fails():
    cycles = ideal_run(STEPS)
    cycles.ready[4300:] = 0
    result = check_run(cycles, find_events(cycles), LAGS, exact_lag(cycles), 2.0)
    failed = {(check.event.edge, check.name) for check in result.checks if not check.passed}
    assert (4300, "fall") in failed


@pytest.mark.parametrize("offset, passed", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False),
                                            (-11.0, False)])
def test_lag_tolerance(offset, passed):
    cycles = ideal_run(STEPS)
    measure = exact_lag(cycles)

    def shifted(start, end):
        return measure(start, end) + offset

    result = check_run(cycles, find_events(cycles), LAGS, shifted, 2.0)
    lags = [check.passed for check in result.checks if check.name == "lag"]
    assert lags and all(lag == passed for lag in lags)


def test_short_window_fails():
    cycles = ideal_run(STEPS)
    result = check_run(cycles, find_events(cycles), LAGS, lambda start, end: None, 2.0)
    assert result.failures == sum(check.name == "lag" for check in result.checks) > 0


def test_load_in_synchroniser_window_is_refused():
    cycles = ideal_run([(0, "reset", 4), (5, "load", 3)])
    with pytest.raises(BenchError, match="synchroniser"):
        find_events(cycles)


def test_load_before_reset_is_refused():
    cycles = ideal_run([(3, "load", 3), (10, "reset", 4)])
    with pytest.raises(BenchError, match="before any reset"):
        find_events(cycles)


# COVERAGE

def full_sequence():
    steps = [(0, "reset", 4)]
    clock = 1300
    for code in [5, 0, 7, 3]:
        steps.append((clock, "load", code))
        clock += 1300
    steps.append((clock - 900, "load", 1))  # 400 clocks after code 3, ready low
    for code in [2, 4, 6]:
        steps.append((clock, "load", code))
        clock += 1300
    steps.append((clock, "reset", 5))
    return find_events(ideal_run(steps))


def test_full_sequence_is_covered():
    assert coverage(full_sequence(), LAGS, 2.0) == []


def test_missing_code_and_reset():
    events = [event for event in full_sequence() if event.code != 6 and event.edge < 10000]
    gaps = coverage(events, LAGS, 2.0)
    assert any("[6]" in gap for gap in gaps) and any("reset" in gap for gap in gaps)


def test_no_load_while_ready_low():
    events = [event for event in full_sequence() if not (event.kind == "load" and event.code == 1)]
    assert any("ready is low" in gap for gap in coverage(events, LAGS, 2.0))


@pytest.mark.parametrize("close", [0, 6])
def test_close_codes_fail_in_either_place(close):
    lags = dict(LAGS)
    lags[close + 1] = lags[close] - 2.9
    gaps = coverage(full_sequence(), lags, 2.0)
    assert len(gaps) == 1 and "2.90 deg apart" in gaps[0]


# PHASE LAG

TIME = np.arange(0, 12e-6, 2e-9)
SOURCE = 0.05 * np.sin(2 * np.pi * 1e6 * TIME)


@pytest.mark.parametrize("lag", [60.0, 150.0])
def test_lag_known_answer(lag):
    output = 0.05 * np.sin(2 * np.pi * 1e6 * TIME - np.radians(lag))
    assert lag_in_window(TIME, SOURCE, output, 4e-6, None, 3) == pytest.approx(lag, abs=0.01)


def test_lead_reads_as_large_lag():
    output = 0.05 * np.sin(2 * np.pi * 1e6 * TIME + np.radians(60))
    assert lag_in_window(TIME, SOURCE, output, 4e-6, None, 3) == pytest.approx(300, abs=0.01)


def test_window_past_next_event():
    assert lag_in_window(TIME, SOURCE, SOURCE, 4e-6, 6e-6, 3) is None


def test_window_past_record_fails():
    with pytest.raises(BenchError, match="outside the record"):
        lag_in_window(TIME, SOURCE, SOURCE, 10e-6, None, 3)


def test_event_defaults():
    event = Event("load", 10, 3)
    assert event.changes and event.release == -1


# RECORD READERS

def ac_point(lags, f=1e6, drop=None):
    vectors = {"frequency": np.array([f + 0j]),
               "v(sp)": np.array([0.5 + 0j]), "v(sn)": np.array([-0.5 + 0j])}
    for code, lag in lags.items():
        phasor = np.exp(-1j * np.radians(lag))
        vectors[f"v(outp{code})"] = np.array([0.5 * phasor])
        vectors[f"v(outn{code})"] = np.array([-0.5 * phasor])
    if drop:
        vectors.pop(drop)
    return [("AC Analysis", vectors)]


def test_ac_lags_known_answer(tmp_path, write_raw):
    path = write_raw(tmp_path / "ac.raw", ac_point(LAGS))
    lags = ac_lags(read_raw(path), 1e6)
    assert lags == pytest.approx(LAGS, abs=1e-9)


def test_ac_lags_sign(tmp_path, write_raw):
    path = write_raw(tmp_path / "ac.raw", ac_point({code: 10.0 for code in range(8)}))
    assert ac_lags(read_raw(path), 1e6)[3] == pytest.approx(10.0)
    path = write_raw(tmp_path / "lead.raw", ac_point({code: -10.0 for code in range(8)}))
    assert ac_lags(read_raw(path), 1e6)[3] == pytest.approx(350.0)


def test_ac_wrong_frequency(tmp_path, write_raw):
    path = write_raw(tmp_path / "ac.raw", ac_point(LAGS, f=2e6))
    with pytest.raises(BenchError, match="one point"):
        ac_lags(read_raw(path), 1e6)


def test_ac_missing_code(tmp_path, write_raw):
    path = write_raw(tmp_path / "ac.raw", ac_point(LAGS, drop="v(outn7)"))
    with pytest.raises(RawFileError, match="outn7"):
        ac_lags(read_raw(path), 1e6)


def test_ac_truncated(tmp_path, write_raw):
    path = write_raw(tmp_path / "ac.raw", ac_point(LAGS))
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawFileError):
        ac_lags(read_raw(path), 1e6)


def square(t, high_from, vdd=1.8, ramp=1e-9):
    """1 from each time in high_from on, 0 before, with linear ramps."""
    level = np.zeros_like(t)
    for start, stop in zip(high_from[::2], list(high_from[1::2]) + [np.inf]):
        level = np.maximum(level, np.clip((t - start) / ramp, 0, 1)
                           * np.clip((stop + ramp - t) / ramp, 0, 1))
    return vdd * level


def tran_record(clock_period=PERIOD, extra_edge=None):
    t = np.arange(0, 200e-9, 0.25e-9)
    rises = [10e-9 + k * clock_period for k in range(10) if 10e-9 + k * clock_period < 200e-9]
    clock_levels = []
    for rise in rises:
        clock_levels += [rise, rise + clock_period / 2]
    if extra_edge:
        clock_levels += [extra_edge, extra_edge + 2e-9]
        clock_levels = sorted(clock_levels)
    vectors = {"time": t, "v(clk)": square(t, clock_levels),
               "v(rst_n)": square(t, [42e-9]),
               "v(load)": square(t, [82e-9, 102e-9]),
               "v(ci0)": square(t, [62e-9]), "v(ci1)": np.zeros_like(t),
               "v(ci2)": square(t, [62e-9]),
               "v(code0)": square(t, [112e-9]), "v(code1)": square(t, [0, 112e-9]),
               "v(code2)": square(t, [112e-9]),
               "v(ready)": np.zeros_like(t)}
    return [("Transient Analysis", vectors)]


def test_record_cycles_known_answer(tmp_path, write_raw):
    path = write_raw(tmp_path / "tran.raw", tran_record())
    cycles = record_cycles(read_raw(path)[0], 1.8, PERIOD, 5e-9)
    assert cycles.edge_times[:3] == pytest.approx([10.5e-9, 30.5e-9, 50.5e-9])
    assert list(cycles.rst_n[:4]) == [0, 0, 1, 1]
    assert list(cycles.load[:6]) == [0, 0, 0, 0, 1, 0]
    assert list(cycles.code_in[:5]) == [0, 0, 0, 5, 5]
    assert list(cycles.code[:6]) == [2, 2, 2, 2, 2, 5]


def test_record_with_a_glitch_on_the_clock(tmp_path, write_raw):
    path = write_raw(tmp_path / "tran.raw", tran_record(extra_edge=133e-9))
    with pytest.raises(BenchError, match="clock period"):
        record_cycles(read_raw(path)[0], 1.8, PERIOD, 5e-9)


def test_record_at_the_wrong_period(tmp_path, write_raw):
    path = write_raw(tmp_path / "tran.raw", tran_record(clock_period=25e-9))
    with pytest.raises(BenchError, match="clock period"):
        record_cycles(read_raw(path)[0], 1.8, PERIOD, 5e-9)
