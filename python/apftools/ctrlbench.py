from __future__ import annotations

import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field

import numpy as np

from .response import MeasurementError
from .tone import Window, gain_lag

RESET_CODE = 2
SETTLE_CLOCKS = 1024
SYNC_CLOCKS = 2         # reset synchroniser stages
SEPARATION = 1.5        # least lag between adjacent codes, in tolerances
CODES = range(8)


class BenchError(ValueError):
    """A bench log or record that is missing, truncated or cannot be read."""


# LOG READER

def read_counts(text: str, names: Sequence[str], source: str) -> dict[str, int]:
    """Counts printed once each as 'name = N' in a simulator's log."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source}: expected one line '{name} = N', found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{source}: '{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    return counts


# DIGITAL VIEW OF ANALOG NODES

def rising_crossings(t, v, level: float) -> np.ndarray:
    """Times at which v rises through level, interpolated between points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("time and waveform must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BenchError("time must increase and every value be finite")
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def levels_at(t, v, times, vdd: float, what: str) -> np.ndarray:
    """Logic levels of v at the given times; a level between 30 and 70 % of vdd is an error."""
    samples = np.interp(np.asarray(times, dtype=float), np.asarray(t, dtype=float),
                        np.asarray(v, dtype=float))
    unsure = (samples > 0.3 * vdd) & (samples < 0.7 * vdd)
    if np.any(unsure):
        first = int(np.nonzero(unsure)[0][0])
        raise BenchError(f"{what}: {samples[first]:.3f} V at {times[first]:.4g} s is neither level")
    return (samples >= 0.5 * vdd).astype(int)


def code_value(bits: Sequence[np.ndarray]) -> np.ndarray:
    """Code from its bits, least significant first."""
    return sum(np.asarray(bit, dtype=int) << position for position, bit in enumerate(bits))


@dataclass
class Cycles:
    """Every clock cycle of a run: inputs at the rising edge, outputs just after it."""

    edge_times: np.ndarray
    rst_n: np.ndarray
    load: np.ndarray
    code_in: np.ndarray
    code: np.ndarray
    ready: np.ndarray


def ac_lags(plots, f: float, codes=CODES) -> dict[int, float]:
    """Lag of outpK - outnK behind sp - sn at f, for every code K, from one ac point."""
    if len(plots) != 1 or not plots[0].is_complex:
        raise BenchError("expected one complex ac plot")
    plot = plots[0]
    if plot.scale.size != 1 or abs(plot.scale[0].real - f) > 1e-6 * f:
        raise BenchError(f"expected one point at {f:g} Hz")
    source = plot.vector("sp")[0] - plot.vector("sn")[0]
    lags = {}
    for code in codes:
        output = plot.vector(f"outp{code}")[0] - plot.vector(f"outn{code}")[0]
        if not (np.isfinite(output) and np.isfinite(source)) or output == 0 or source == 0:
            raise BenchError(f"no response at code {code}")
        lags[code] = float(np.degrees(np.angle(source) - np.angle(output)) % 360.0)
    return lags


def record_cycles(plot, vdd: float, period: float, output_delay: float) -> Cycles:
    """Inputs at each rising clock edge and outputs output_delay after it."""
    t = plot.scale
    edges = rising_crossings(t, plot.vector("clk"), vdd / 2)
    if edges.size < 2:
        raise BenchError("fewer than two clock edges in the record")
    periods = np.diff(edges)
    if np.max(np.abs(periods - period)) > 0.01 * period:
        raise BenchError(f"clock period {np.min(periods):.4g} to {np.max(periods):.4g} s, "
                         f"not {period:g}")
    edges = edges[edges + output_delay < t[-1]]

    def level(name, times):
        return levels_at(t, plot.vector(name), times, vdd, name)

    after = edges + output_delay
    return Cycles(
        edge_times=edges,
        rst_n=level("rst_n", edges),
        load=level("load", edges),
        code_in=code_value([level(f"ci{bit}", edges) for bit in range(3)]),
        code=code_value([level(f"code{bit}", after) for bit in range(3)]),
        ready=level("ready", after))


# EVENTS AND CHECKS

@dataclass
class Event:
    kind: str               # "reset" or "load"
    edge: int               # first clock of reset, or the load's clock
    code: int               # code expected from this event on
    release: int = -1       # reset: first clock with rst_n high again
    changes: bool = True    # load: the code differs from the one before


@dataclass
class Check:
    event: Event
    name: str
    passed: bool
    detail: str


@dataclass
class Result:
    checks: list[Check] = field(default_factory=list)
    lags: dict[int, list[float]] = field(default_factory=dict)

    @property
    def failures(self) -> int:
        return sum(not check.passed for check in self.checks)


def find_events(cycles: Cycles) -> list[Event]:
    """Resets and loads, in order, from the inputs seen at each clock."""
    events: list[Event] = []
    code = None
    in_reset = False
    sync_left = 0
    for edge in range(len(cycles.edge_times)):
        if not cycles.rst_n[edge]:
            if not in_reset:
                events.append(Event("reset", edge, RESET_CODE))
                in_reset = True
            code = RESET_CODE
            continue
        if in_reset:
            events[-1].release = edge
            in_reset = False
            sync_left = SYNC_CLOCKS
        if sync_left:
            sync_left -= 1
            if cycles.load[edge]:
                raise BenchError(f"load at clock {edge} falls inside the reset synchroniser's window")
            continue
        if cycles.load[edge]:
            if code is None:
                raise BenchError(f"load at clock {edge} before any reset")
            value = int(cycles.code_in[edge])
            events.append(Event("load", edge, value, changes=value != code))
            code = value
    if in_reset:
        raise BenchError("the run ends in reset")
    return events


def expected_rise(event: Event) -> int | None:
    """Clock after which ready must first read high, counted from the event."""
    if event.kind == "reset":
        return event.release + SYNC_CLOCKS - 1 + SETTLE_CLOCKS
    return event.edge + SETTLE_CLOCKS if event.changes else None


def check_run(cycles: Cycles, events: list[Event], lag_at: Mapping[int, float],
              measure_lag, tolerance_deg: float) -> Result:
    """Code, ready and lag after every event.

    measure_lag(start_time, end_time) gives the model's lag in the settled window,
    or None when the window is too short for it.
    """
    result = Result()
    count = len(cycles.edge_times)
    for index, event in enumerate(events):
        end = events[index + 1].edge if index + 1 < len(events) else count

        # code
        if event.kind == "reset":
            wrong = [edge for edge in range(event.edge, end) if cycles.code[edge] != RESET_CODE]
            detail = f"code {RESET_CODE} from clock {event.edge}"
        else:
            before = events[index - 1].code
            wrong = [edge for edge in range(event.edge, end) if cycles.code[edge] != event.code]
            if event.edge > 0 and cycles.code[event.edge - 1] != before:
                wrong.insert(0, event.edge - 1)
            detail = f"code {before} until clock {event.edge}, then {event.code}"
        if wrong:
            detail += f", but {cycles.code[wrong[0]]} after clock {wrong[0]}"
        result.checks.append(Check(event, "code", not wrong, detail))

        # ready falls
        if event.kind == "reset":
            fall_end = event.release
            low = all(cycles.ready[edge] == 0 for edge in range(event.edge, fall_end))
            result.checks.append(Check(event, "fall", low, "ready low while in reset"))
        elif event.changes:
            low = cycles.ready[event.edge] == 0
            result.checks.append(Check(event, "fall", bool(low), f"ready low after clock {event.edge}"))
        else:
            kept = event.edge == 0 or cycles.ready[event.edge] == cycles.ready[event.edge - 1]
            result.checks.append(Check(event, "fall", bool(kept),
                                       f"ready unchanged at clock {event.edge}, same code"))

        # ready rises
        rise = expected_rise(event)
        if rise is None:
            continue
        start = event.edge
        high = [edge for edge in range(start, end) if cycles.ready[edge]]
        if rise < end:
            wanted = list(range(rise, end))
            passed = high == wanted
            seen = high[0] - (event.release if event.kind == "reset" else event.edge) if high else None
            counted = rise - (event.release if event.kind == "reset" else event.edge)
            detail = f"ready high from clock {rise} ({counted} clocks)"
            if not passed:
                detail += f", but first high {seen} clocks after" if high else ", but it never rose"
            result.checks.append(Check(event, "rise", passed, detail))
        else:
            passed = not high
            detail = f"ready low until the next event at clock {end}"
            if high:
                detail += f", but high after clock {high[0]}"
            result.checks.append(Check(event, "rise", passed, detail))
            continue

        # phase lag once ready
        lag = measure_lag(float(cycles.edge_times[rise]),
                          float(cycles.edge_times[end - 1]) if end < count else None)
        expected = lag_at[event.code]
        if lag is None:
            result.checks.append(Check(event, "lag", False, "window too short to measure the lag"))
            continue
        error = (lag - expected + 180.0) % 360.0 - 180.0
        result.lags.setdefault(event.code, []).append(lag)
        result.checks.append(Check(
            event, "lag", abs(error) <= tolerance_deg,
            f"lag {lag:.2f} deg, ac {expected:.2f} deg at code {event.code}"))
    return result


def coverage(events: list[Event], lag_at: Mapping[int, float], tolerance_deg: float) -> list[str]:
    """What the sequence or the tolerance fails to exercise; empty when complete."""
    missing = []
    loaded = {event.code for event in events if event.kind == "load" and event.changes}
    if set(CODES) - loaded:
        missing.append(f"codes never loaded: {sorted(set(CODES) - loaded)}")
    interrupted = [later for earlier, later in zip(events, events[1:])
                   if later.kind == "load" and later.changes
                   and expected_rise(earlier) is not None and later.edge < expected_rise(earlier)]
    if not interrupted:
        missing.append("no load while ready is low")
    if not any(event.kind == "reset" and event.edge > 0 for event in events):
        missing.append("no reset after the first")
    if sorted(lag_at) != list(CODES):
        missing.append(f"ac lags for codes {sorted(lag_at)}, not 0 to 7")
    else:
        # A code off by one must miss the tolerance by half of it again
        gaps = [abs(lag_at[code + 1] - lag_at[code]) for code in range(7)]
        if min(gaps) < SEPARATION * tolerance_deg:
            missing.append(f"adjacent codes only {min(gaps):.2f} deg apart, under {SEPARATION} "
                           f"times the tolerance of {tolerance_deg} deg")
    return missing


# PHASE LAG

def lag_in_window(t, source, output, start: float, end: float | None, periods: int,
                  f: float = 1e6) -> float | None:
    """Lag of output behind source over whole periods from start, or None if they don't fit."""
    if end is not None and start + periods / f > end:
        return None
    try:
        _, lag = gain_lag(t, source, output, f, Window(start, periods))
    except MeasurementError as error:
        raise BenchError(f"lag from {start:.4g} s: {error}") from None
    return lag
