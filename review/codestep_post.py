#!/usr/bin/env python3
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import (MeasurementError, RawFileError, Window, gain_lag,  # noqa: E402
                      read_raw, settle_time, show)

TONE_HZ = 1e6
TONE_PERIODS = 8
FINAL_WINDOW = 4e-6

# SEGMENTS: code held from start to end (s)
SEGMENTS = [("code2", 2, 0.0, 30e-6), ("code7", 7, 30e-6, 60e-6), ("code0", 0, 60e-6, 90e-6)]

# SETTLING BANDS, as in the tran bench
TOLERANCES = {"vc": 1e-3, "cm_b": 1e-3, "cm_out": 1e-3, "cm_rep": 5e-3}
AVERAGE_PERIODS = {"cm_b": 1 / TONE_HZ, "cm_out": 1 / TONE_HZ}


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    path = folder / "codestep.raw"
    try:
        plots = [plot for plot in read_raw(path) if plot.scale_name.lower() == "time"]
        if len(plots) != 1:
            raise RawFileError(f"{path}: expected one plot with scale 'time'")
        t = plots[0].scale
        signals = {name: plots[0].vector(name) for name in
                   ("vsrc", "vout", "vc", "cm_b", "cm_out", "cm_rep")}
        if t[-1] < SEGMENTS[-1][3] * (1 - 1e-6):
            raise RawFileError(f"{path}: record ends at {t[-1] * 1e6:.3g} us")
    except (RawFileError, OSError) as error:
        print(f"codestep_post: {error}", file=sys.stderr)
        return 1

    status = 0
    vc_before = None
    for name, _code, start, end in SEGMENTS:
        inside = (t >= start) & (t <= end)
        ts = t[inside] - start
        try:
            settled = settle_time(ts, {key: signals[key][inside] for key in TOLERANCES},
                                  TOLERANCES, FINAL_WINDOW, AVERAGE_PERIODS)
            window = Window.last(ts, TONE_HZ, TONE_PERIODS)
            gain, lag = gain_lag(ts, signals["vsrc"][inside], signals["vout"][inside],
                                 TONE_HZ, window)
        except MeasurementError as error:
            print(f"codestep_post: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        vc = signals["vc"][inside]
        show(f"{name}_settle_us", settled * 1e6)
        show(f"{name}_gain_db", gain)
        show(f"{name}_lag_deg", lag)
        if vc_before is not None:
            # Largest excursion of VC from its level before the step
            excursion = vc - vc_before
            show(f"{name}_vc_step_mv", excursion[np.argmax(np.abs(excursion))] * 1e3)
        final = ts >= ts[-1] - FINAL_WINDOW
        vc_before = float(np.mean(vc[final]))
        show(f"{name}_vc_v", vc_before)
    return status


if __name__ == "__main__":
    sys.exit(main())
