#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import RawFileError, read_raw, show  # noqa: E402

CODES = (0, 2, 7)


def response(path: Path, name: str):
    plots = [plot for plot in read_raw(path) if plot.scale_name.lower() == "frequency"]
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one ac plot, found {len(plots)}")
    plot = plots[0]
    return np.real(plot.scale), plot.vector(name)


def corner_3db(freq, h):
    """First frequency where |h| falls 3 dB below its value at the lowest point."""
    level = np.abs(h) / abs(h[0])
    below = np.nonzero(level < 10 ** (-3 / 20))[0]
    if below.size == 0:
        raise RawFileError(f"no -3 dB point below {freq[-1]:.3g} Hz")
    i = below[0]
    # log-linear interpolation between the two points around the crossing
    a, b = 20 * np.log10(level[i - 1:i + 1])
    fa, fb = np.log10(freq[i - 1:i + 1])
    return 10 ** (fa + (-3 - a) * (fb - fa) / (b - a))


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for code in CODES:
            freq, z_out = response(folder / f"poles_out_code{code}.raw", "z_out")
            freq_m, z_mir = response(folder / f"poles_mir_code{code}.raw", "z_mir")
            if freq.shape != freq_m.shape or not np.allclose(freq, freq_m):
                raise RawFileError(f"code {code}: the two sweeps differ in frequency")
            show(f"out_pole_mhz_code{code}", corner_3db(freq, z_out) / 1e6)
            show(f"out_res_kohm_code{code}", abs(z_out[0]) / 1e3)
            show(f"mirror_pole_mhz_code{code}", corner_3db(freq, z_mir / z_out) / 1e6)
    except (RawFileError, OSError, KeyError) as error:
        print(f"poles_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
