#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from apftools.flowmetrics import FlowReportError, flow_figures  # noqa: E402

CONFIG = ROOT / "flow" / "apf_ctrl" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "apf_ctrl"
CORES = "2"


def complain(message: str) -> None:
    print(f"flow: {message}", file=sys.stderr)


def main() -> int:
    parser = argparse.ArgumentParser(description="apf_ctrl through the stock OpenROAD flow")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="work folder of the flow")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        complain("FLOW_HOME does not point at the OpenROAD flow")
        return 1
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            complain(f"{tool} is not installed")
            return 1

    # FRESH RUN
    work = args.work.resolve()
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs where TMPDIR is long and TERM unset
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environ_without_make(environment),
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        complain(f"the flow stopped with status {status}, see {work / 'make.log'}")
        return 1

    # FIGURES
    try:
        figures = flow_figures(work / "logs" / PLATFORM / DESIGN / "base")
    except FlowReportError as error:
        complain(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def environ_without_make(environment: dict) -> dict:
    # A parent make's flags would reach the flow's own make
    return {key: value for key, value in environment.items()
            if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}


if __name__ == "__main__":
    sys.exit(main())
