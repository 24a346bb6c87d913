#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import RawFileError, read_raw, show  # noqa: E402

RAW = "noise_devices.raw"

# The bench drives Vsp with sn mirrored, so the differential source is twice Vsp
SOURCE_GAIN = 2.0

# The device totals must add up to onoise_spectrum to this fraction
TOLERANCE = 5e-3

GROUPS = ["pair", "diode", "mirror", "source", "tail", "r3", "r4", "cm_loops",
          "replica_servo", "bias", "source_res", "load", "other"]

OTA_BODY = {"xm3": "diode", "xm4": "diode", "xm5": "mirror", "xm6": "mirror",
            "xm7": "source", "xm8": "source", "xmt": "tail", "xswt": "tail", "xsws": "tail",
            "xr3": "diode", "xr4": "diode", "xr5": "mirror", "xr6": "mirror"}
CORE = {"xr3": "r3", "xr4": "r4", "xrep": "replica_servo"}
TOP = {"xbias": "bias", "xservo": "replica_servo", "xcmb": "cm_loops",
       "xcmo": "cm_loops", "xcmr": "replica_servo"}
BENCH = {"rsp": "source_res", "rsn": "source_res", "xload": "load", "xlsw": "load",
         "xlref": "load", "xlcsw": "load", "xlc": "load"}

TRANSISTOR = re.compile(r"onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
TRANSISTOR_PART = re.compile(r"onoise\.m\..+\.msky130_fd_pr__\w+\.\w+$")
RESISTOR = re.compile(r"onoise_(r\.)?(?P<path>.+?)$")
RESISTOR_PART = re.compile(r"onoise_.+_(1overf|thermal)$")


def complain(message: str) -> None:
    print(f"noise_post: {message}", file=sys.stderr)


def group_of(path: str) -> str:
    names = path.split(".")
    if names[0] in BENCH:
        return BENCH[names[0]]
    if names[0] != "xdut" or len(names) < 3:
        return "other"
    if names[1] in TOP:
        return TOP[names[1]]
    if names[1] != "xcore":
        return "other"
    if names[2] in CORE:
        return CORE[names[2]]
    if names[2] in ("xota1", "xota2"):
        if "xb" in names:
            return OTA_BODY.get(names[names.index("xb") + 1], "other")
        return "pair" if names[-1] in ("xm1", "xm2") else "other"
    return "other"


def device_totals(names):
    """Each noise source's own total as {vector name: instance path}."""
    totals = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if TRANSISTOR_PART.match(name) or RESISTOR_PART.match(name):
            continue
        match = TRANSISTOR.match(name)
        if match is None and not name.startswith("onoise."):
            match = RESISTOR.match(name)
        if match is None:
            raise RawFileError(f"noise vector of an unknown kind: {name}")
        totals[name] = match.group("path")
    return totals


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        f"Reads {RAW} (the noise1 plot of one frequency with every device's "
        "contribution in V/rtHz) and prints each device group's share of the output "
        "noise power and its differential input-referred noise in nV/rtHz."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)
    path = folder / RAW

    try:
        plots = [plot for plot in read_raw(path) if plot.find("onoise_spectrum")]
        if len(plots) != 1:
            raise RawFileError(f"{path}: expected one noise plot, found {len(plots)}")
        plot = plots[0]
        if plot.scale.size != 1:
            raise RawFileError(f"{path}: expected one frequency, found {plot.scale.size}")
        totals = device_totals(plot.names)
    except (OSError, RawFileError) as error:
        complain(str(error))
        return 1
    if not totals:
        complain(f"{path}: no device contributions, was the noise run given points per summary?")
        return 1

    output = float(plot.vector("onoise_spectrum")[0])
    source = SOURCE_GAIN * float(plot.vector("inoise_spectrum")[0])

    # GROUP THE OUTPUT NOISE POWER
    power = dict.fromkeys(GROUPS, 0.0)
    for name, instance in totals.items():
        power[group_of(instance)] += float(plot.vector(name)[0]) ** 2
    counted = sum(power.values())
    if abs(counted - output ** 2) > TOLERANCE * output ** 2:
        complain(f"the devices add up to {math.sqrt(counted):.4g} V/rtHz, "
                 f"onoise_spectrum is {output:.4g} V/rtHz")
        return 1

    for group in GROUPS:
        share = power[group] / counted
        show(f"noise_pct_{group}", 100 * share)
        show(f"noise_nv_{group}", 1e9 * source * math.sqrt(share))
    show("noise_nv_total", 1e9 * source)
    show("noise_out_nv", 1e9 * output)
    print(f"noise_sources = {len(totals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
