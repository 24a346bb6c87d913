#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from apftools.rawfile import RawFileError, read_raw
from apftools.response import MeasurementError, f0_from_response

CODES = range(8)
F_MIN, F_MAX = 10e3, 100e6
BAND = (100e3, 10e6)
FLATNESS_DB = 0.5


class PlotError(Exception):
    pass


def save(figure, output):
    # Render to a temporary file and rename it, so a failed run leaves no partial PNG
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=output.parent)
    os.close(handle)
    try:
        figure.savefig(temporary, format="png")
        # mkstemp leaves the file readable by its owner only
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, output)
    finally:
        plt.close(figure)
        if os.path.exists(temporary):
            os.remove(temporary)


# READ ONE CODE

def load_code(folder, code):
    path = folder / f"ac_code{code}.raw"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    plots = read_raw(path)
    if len(plots) != 1:
        raise PlotError(f"{path}: expected one ac plot, found {len(plots)}")
    plot = plots[0]
    if plot.scale_name.lower() != "frequency" or not plot.is_complex:
        raise PlotError(
            f"{path}: plot '{plot.plotname}' is not an ac sweep "
            f"(scale '{plot.scale_name}', flags {' '.join(plot.flags)})")
    freq = np.asarray(plot.scale, dtype=float)
    h = plot.vector("h")
    return freq, h, f0_from_response(freq, h)


def unwrapped_phase(h):
    # Start within half a turn of 0 deg, as f0_from_response does
    phase = np.degrees(np.unwrap(np.angle(h)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


# FIGURE

def draw(sweeps, output, title):
    figure, (gain_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(7, 6), dpi=90)
    colors = plt.cm.viridis(np.linspace(0.0, 0.9, len(sweeps)))

    gain_axis.fill_between(BAND, -FLATNESS_DB, FLATNESS_DB, color="0.9", zorder=0,
                           label="flatness band")
    phase_axis.axhline(-90.0, color="0.5", linewidth=0.8, linestyle="--")

    for (code, freq, h, f0), color in zip(sweeps, colors):
        label = f"code {code} (f0 = {f0 / 1e6:.2f} MHz)"
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(h)), color=color, linewidth=1.2)
        phase_axis.semilogx(freq, unwrapped_phase(h), color=color, linewidth=1.2,
                            label=label)

    gain_axis.set_xlim(F_MIN, F_MAX)
    gain_axis.set_ylim(-1.5, 0.5)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(loc="lower left", fontsize=8, frameon=False)
    phase_axis.set_ylim(-180.0, 0.0)
    phase_axis.set_yticks(np.arange(-180, 1, 45))
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.legend(loc="lower left", fontsize=7, ncol=2, frameon=False)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", color="0.85", linewidth=0.5)
    gain_axis.set_title(title, fontsize=11)
    figure.tight_layout()

    save(figure, output)


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plot_codes.py RUN_FOLDER OUTPUT.png TITLE")
    folder, output, title = Path(arguments[0]), Path(arguments[1]), arguments[2]
    if not folder.is_dir():
        sys.exit(f"plot_codes: run folder {folder} does not exist")

    sweeps = []
    for code in CODES:
        try:
            freq, h, f0 = load_code(folder, code)
        except (PlotError, RawFileError, MeasurementError) as error:
            sys.exit(f"plot_codes: code {code}: {error}; no plot written")
        sweeps.append((code, freq, h, f0))

    draw(sweeps, output, title)
    print(f"plot_codes: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
