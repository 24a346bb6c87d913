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


def read_mode(folder: Path) -> str:
    # the deck writes "nominal", or "sample" in a mismatch sample
    path = folder / "ac_mode.txt"
    try:
        mode = path.read_text().strip()
    except OSError as error:
        raise RawFileError(f"{path}: cannot open ({error.strerror})") from None
    if mode not in ("nominal", "sample"):
        raise RawFileError(f"{path}: '{mode}' is neither nominal nor sample")
    return mode


def sample_codes(folder: Path):
    # a sample runs a contiguous walk of codes from code 2
    codes = [code for code in CODES if (folder / f"ac_code{code}.raw").is_file()]
    if 2 not in codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(
            f"a sample runs contiguous codes from code 2, found {codes or 'none'}")
    return codes


def passed_target(f0_by_code) -> bool:
    # the walk has passed 1 MHz, or ended at a code at the end of the range
    codes = sorted(f0_by_code)
    below = any(f0 <= TARGET_HZ for f0 in f0_by_code.values())
    above = any(f0 >= TARGET_HZ for f0 in f0_by_code.values())
    return (below and above) or (not below and codes[0] == 0) or (not above and codes[-1] == 7)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads ac_mode.txt (nominal or sample), ac_code0.raw to ac_code7.raw (complex "
        "vector h, the differential output over the differential source; in a sample the "
        "codes of its walk from code 2) and noise_codeN.raw at the code nearest 1 MHz "
        "(real vector vnin in V/rtHz; none in a sample) and prints the ac figures."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)
    status = 0
    try:
        mode = read_mode(folder)
        codes = list(CODES) if mode == "nominal" else sample_codes(folder)
    except (RawFileError, MeasurementError) as error:
        complain(f"code_near: {error}")
        return 1

    # F0 OF EVERY CODE RUN
    responses = {}
    f0_by_code = {}
    for code in codes:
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

    if len(f0_by_code) < len(codes):
        complain("code_near: needs f0 at every code run, no figure of code_near is printed")
        return 1
    if mode == "sample" and not passed_target(f0_by_code):
        complain(f"code_near: the codes run ({codes}) do not reach 1 MHz, "
                 "no figure of code_near is printed")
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
    if mode == "sample":
        # no row judges the noise over the samples, and a sample runs none
        figures = [figure for figure in figures if figure[0] != "noise_nv"]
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
