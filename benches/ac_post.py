#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# Keep numpy's BLAS to one thread, since every corner runs its own post
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import (MeasurementError, RawFileError, f0_from_response,  # noqa: E402
                      flatness_db, gain_db_at, nearest_code, noise_at, read_raw,
                      show)

CODES = range(8)
TARGET_HZ = 1e6
NOISE_HZ = 1e6
BAND_HZ = (100e3, 10e6)


def complain(message: str) -> None:
    print(f"ac_post: {message}", file=sys.stderr)


def sweep(path: Path, name: str, is_complex: bool):
    plots = [plot for plot in read_raw(path)
             if plot.scale_name.lower() == "frequency" and plot.find(name)]
    if len(plots) != 1:
        raise RawFileError(
            f"{path}: expected one plot with scale 'frequency' and vector '{name}', "
            f"found {len(plots)}")
    data = plots[0].vector(name)
    if np.iscomplexobj(data) != is_complex:
        kind = "complex" if is_complex else "real"
        raise RawFileError(f"{path}: vector '{name}' must be {kind}")
    return plots[0].scale, data


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads ac_code0.raw to ac_code7.raw (complex vector h, the differential output "
        "over the differential source) and noise_code0.raw to noise_code7.raw (real "
        "vector vnin in V/rtHz) and prints the ac figures."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)
    status = 0

    # F0 OF EVERY CODE
    responses = {}
    f0_by_code = {}
    for code in CODES:
        path = folder / f"ac_code{code}.raw"
        try:
            freq, h = sweep(path, "h", is_complex=True)
            f0_by_code[code] = f0_from_response(freq, h)
        except (RawFileError, MeasurementError) as error:
            complain(f"f0_code{code}_mhz: {path.name}: {error}")
            status = 1
            continue
        responses[code] = (freq, h)
        show(f"f0_code{code}_mhz", f0_by_code[code] / 1e6)

    if len(f0_by_code) < len(CODES):
        complain("code_near: needs f0 at every code, no figure of code_near is printed")
        return 1

    # THE CODE NEAREST 1 MHZ
    code = nearest_code(f0_by_code, TARGET_HZ)
    show("code_near", code)
    show("f0_near_mhz", f0_by_code[code] / 1e6)
    freq, h = responses[code]

    def noise_nv():
        path = folder / f"noise_code{code}.raw"
        noise_freq, vnin = sweep(path, "vnin", is_complex=False)
        try:
            return noise_at(noise_freq, vnin, NOISE_HZ) * 1e9
        except MeasurementError as error:
            raise MeasurementError(f"{path.name}: {error}") from None

    figures = [
        ("flat_db", lambda: flatness_db(freq, h, *BAND_HZ)),
        ("noise_nv", noise_nv),
        ("gain_lf_db", lambda: gain_db_at(freq, h, BAND_HZ[0])),
        ("gain_10mhz_db", lambda: gain_db_at(freq, h, BAND_HZ[1])),
    ]
    for name, measure in figures:
        try:
            value = measure()
        except (RawFileError, MeasurementError) as error:
            complain(f"{name}: {error}")
            status = 1
            continue
        show(name, value)
    return status


if __name__ == "__main__":
    sys.exit(main())
