#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import MeasurementError, RawFileError, read_raw, settle_time, show  # noqa: E402

CODES = (0, 2, 7)
FINAL_WINDOW = 4e-6
MIN_RECORD = 30e-6
TOLERANCES = {"vc": 1e-3, "cm_b": 1e-3, "cm_out": 1e-3, "cm_rep": 5e-3}


def complain(message: str) -> None:
    print(f"startvc_post: {message}", file=sys.stderr)


def record(path: Path):
    plots = [plot for plot in read_raw(path) if plot.scale_name.lower() == "time"]
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot with scale 'time', found {len(plots)}")
    plot = plots[0]
    t = plot.scale
    if t.size < 2 or abs(t[0]) > 1e-12:
        raise RawFileError(f"{path}: record must start at t = 0, the release of VC")
    # Allow for the last step landing a hair short of the stop time
    if t[-1] < MIN_RECORD * (1 - 1e-6):
        raise RawFileError(f"{path}: record ends at {t[-1] * 1e6:.3g} us, "
                           f"{MIN_RECORD * 1e6:.0f} us is needed")
    return t, {name: plot.vector(name) for name in TOLERANCES}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads startvc_code0.raw, startvc_code2.raw and startvc_code7.raw (real vectors "
        "vc, cm_b, cm_out and cm_rep from the release of VC at t = 0 for 30 us) and "
        "prints when VC and when the three common modes last left their bands "
        "around the mean of the last 4 us, and the largest excursion of each common mode "
        "from that mean."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)

    status = 0
    for code in CODES:
        path = folder / f"startvc_code{code}.raw"
        try:
            t, signals = record(path)
            modes = {name: signals[name] for name in ("cm_b", "cm_out", "cm_rep")}
            vc_us = settle_time(t, {"vc": signals["vc"]}, {"vc": TOLERANCES["vc"]},
                                FINAL_WINDOW) * 1e6
            modes_us = settle_time(t, modes, {name: TOLERANCES[name] for name in modes},
                                   FINAL_WINDOW) * 1e6
        except (OSError, RawFileError, MeasurementError) as error:
            complain(f"code {code}: {error}")
            status = 1
            continue
        show(f"vc_start_v_code{code}", float(signals["vc"][0]))
        show(f"vc_settle_us_code{code}", vc_us)
        show(f"cm_settle_us_code{code}", modes_us)
        show(f"vc_end_v_code{code}", float(signals["vc"][-1]))
        final = t >= t[-1] - FINAL_WINDOW
        for name in ("cm_b", "cm_out", "cm_rep"):
            excursion = signals[name] - signals[name][final].mean()
            show(f"{name}_peak_mv_code{code}", 1e3 * float(excursion[abs(excursion).argmax()]))
    return status


if __name__ == "__main__":
    sys.exit(main())
