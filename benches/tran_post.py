#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# Keep numpy's BLAS to one thread, since every corner runs its own post
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import (MeasurementError, RawFileError, Window, gain_lag,  # noqa: E402
                      harmonic_table, read_raw, settle_time, show, thd_pct)

TONE_HZ = 1e6
TONE_PERIODS = 8
FINAL_WINDOW = 4e-6
MIN_RECORD = 30e-6
START_TOLERANCE = 1e-9

# SETTLING BANDS
TOLERANCES = {"vc": 1e-3, "cm_b": 1e-3, "cm_out": 1e-3, "cm_rep": 5e-3}
AVERAGE_PERIODS = {"cm_b": 1 / TONE_HZ, "cm_out": 1 / TONE_HZ}  # the tone rides on these


def complain(message: str) -> None:
    print(f"tran_post: {message}", file=sys.stderr)


def record(path: Path, names):
    plots = [plot for plot in read_raw(path) if plot.scale_name.lower() == "time"]
    if len(plots) != 1:
        raise RawFileError(
            f"{path}: expected one plot with scale 'time', found {len(plots)}")
    plot = plots[0]
    t = plot.scale
    # A run with uic has no point at t = 0 and starts one hundredth of a step later
    if t.size < 2 or abs(t[0]) > START_TOLERANCE:
        raise RawFileError(f"{path}: record must start at t = 0, where settling is counted from")
    # The final value is the mean over the last 4 us, and a short record would take
    # a tail that still moves as final
    if t[-1] < MIN_RECORD:
        raise RawFileError(
            f"{path}: record ends at {t[-1] * 1e6:.3g} us, "
            f"at least {MIN_RECORD * 1e6:.0f} us is needed")
    return t, {name: plot.vector(name) for name in names}


def settle_us(path: Path) -> float:
    t, signals = record(path, TOLERANCES)
    try:
        return settle_time(t, signals, TOLERANCES, FINAL_WINDOW, AVERAGE_PERIODS) * 1e6
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None


def read_code(path: Path) -> int:
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot open ({error.strerror})") from None
    if text == "none":
        raise MeasurementError(
            f"{path}: no code has its -90 deg point within the deck's code search")
    if not (text.isdigit() and 0 <= int(text) <= 7):
        raise MeasurementError(f"{path}: expected one code from 0 to 7, found '{text[:30]}'")
    return int(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads tran_near.raw, tran_code0.raw and tran_code7.raw (real vectors vsrc, vout, "
        "vc, cm_b, cm_out and cm_rep, from t = 0 for 40 us, at least 30 us) and "
        "code_near.txt, and prints the tran figures. Settling uses the mean of the last "
        "4 us as the final value, and the tone figures the last 8 periods of 1 MHz."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)
    status = 0

    def attempt(name, measure):
        nonlocal status
        try:
            return measure()
        except (RawFileError, MeasurementError) as error:
            complain(f"{name}: {error}")
            status = 1
            return None

    code = attempt("code_near", lambda: read_code(folder / "code_near.txt"))
    if code is not None:
        show("code_near", code)

    # TONE AT THE 1 MHZ CODE
    near = folder / "tran_near.raw"
    settled = attempt("settle_us", lambda: settle_us(near))
    if settled is not None:
        show("settle_us", settled)

    loaded = attempt("tone figures", lambda: record(near, ["vsrc", "vout"]))
    if loaded is not None:
        t, waves = loaded
        window = Window.last(t, TONE_HZ, TONE_PERIODS)
        measured = attempt("gain_db and lag_deg",
                           lambda: gain_lag(t, waves["vsrc"], waves["vout"], TONE_HZ, window))
        if measured is not None:
            show("gain_db", measured[0])
            show("lag_deg", measured[1])
        thd = attempt("thd_pct", lambda: thd_pct(t, waves["vout"], TONE_HZ, window))
        if thd is not None:
            show("thd_pct", thd)
        table = attempt("hd_dbc", lambda: harmonic_table(t, waves["vout"], TONE_HZ, window))
        for k, level in (table or {}).items():
            show(f"hd{k}_dbc", level)

    # SETTLING AT THE END CODES
    for end_code in (0, 7):
        print(f"* code {end_code}")
        settled = attempt("settle_us", lambda: settle_us(folder / f"tran_code{end_code}.raw"))
        if settled is not None:
            show("settle_us", settled)
    return status


if __name__ == "__main__":
    sys.exit(main())
