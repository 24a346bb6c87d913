#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from apftools import RawFileError, read_raw  # noqa: E402
from apftools.ctrlbench import (BenchError, ac_lags, check_run, coverage,  # noqa: E402
                                find_events, lag_in_window, read_counts, record_cycles)

VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 10.5e-9          # mid-rise of the first clock edge in ctrl_tran.sp
INPUT_DELAY = 11.5e-9         # inputs change this long after a rising edge
OUTPUT_DELAY = 5e-9           # outputs are read this long after it
EDGE = 1e-9
TONE_HZ = 1e6
LAG_PERIODS = 3
LAG_TOLERANCE_DEG = 2.0
TOOLS = ("iverilog", "vvp", "ngspice", "openvaf")
HANG_SECONDS = 1200

# SEQUENCE
# Codes with the clocks to the next step. 400 and 300 clocks leave ready low
# at the next load and at the reset.
SETTLE_GAP = 1250
RESET_CLOCKS = 8
STEPS = [
    ("load", 5, SETTLE_GAP), ("load", 0, SETTLE_GAP), ("load", 7, SETTLE_GAP),
    ("load", 3, 400), ("load", 6, SETTLE_GAP), ("load", 1, SETTLE_GAP),
    ("load", 2, SETTLE_GAP), ("load", 4, 300), ("reset", 6, SETTLE_GAP),
    ("load", 7, SETTLE_GAP), ("load", 7, 200),
]


def complain(message: str) -> None:
    print(f"ctrl: {message}", file=sys.stderr)


def run(command, cwd: Path, log: Path) -> None:
    # A d_cosim run whose Verilog image can't be opened hangs, so a run that
    # outlasts HANG_SECONDS (a hundred times the usual) counts as failed.
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=HANG_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(map(str, command))} still running after "
                             f"{HANG_SECONDS} s, see {log}") from None
    if status != 0:
        raise BenchError(f"{' '.join(map(str, command))} stopped with status {status}, see {log}")


# STIMULUS

def input_cycles():
    """rst_n, load and code_in for every clock, from STEPS."""
    rst_n, load, code_in = [], [], []
    state = {"rst_n": 0, "load": 0, "code_in": 5}

    def hold(clocks):
        for _ in range(clocks):
            rst_n.append(state["rst_n"])
            load.append(state["load"])
            code_in.append(state["code_in"])

    hold(RESET_CLOCKS)
    state["rst_n"] = 1
    hold(SETTLE_GAP)
    for kind, value, gap in STEPS:
        if kind == "reset":
            state["rst_n"] = 0
            hold(value)
            state["rst_n"] = 1
            hold(gap)
            continue
        # code_in moves one bit a clock ahead of load, so skew would show on code
        for bit in range(3):
            state["code_in"] = (state["code_in"] & ~(1 << bit)) | (value & (1 << bit))
            hold(1)
        state["load"] = 1
        hold(1)
        state["load"] = 0
        hold(gap)
    return np.array(rst_n), np.array(load), np.array(code_in)


def pwl(name: str, node: str, levels) -> str:
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = FIRST_EDGE + (cycle - 1) * PERIOD + INPUT_DELAY
            points += [(change, levels[cycle - 1]), (change + EDGE, levels[cycle])]
    body = " ".join(f"{time * 1e9:.3f}n {level * VDD:g}" for time, level in points)
    return f"{name} {node} 0 pwl({body})\n"


def write_stimulus(path: Path, rst_n, load, code_in) -> float:
    stop = FIRST_EDGE + len(rst_n) * PERIOD
    with open(path, "w") as deck:
        deck.write(pwl("vrst", "rst_n", rst_n))
        deck.write(pwl("vload", "load", load))
        for bit in range(3):
            deck.write(pwl(f"vci{bit}", f"ci{bit}", (code_in >> bit) & 1))
        deck.write(f".csparam tstop = {stop:.6e}\n")
    return stop


# RECORDS

def spice(deck: str, folder: Path) -> None:
    log = folder / deck.replace(".sp", ".log")
    run(["ngspice", "-b", deck], folder, log)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "Unable to open" in line
              or "non-increasing PWL" in line]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()} (see {log})")


# RESET TEST

def reset_test(folder: Path) -> int:
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, ROOT / "benches/ctrl/reset_tb.sv", ROOT / "rtl/apf_ctrl.sv"],
        folder, folder / "reset_build.log")
    log = folder / "reset_tb.log"
    run(["vvp", "-n", image], folder, log)
    text = log.read_text(errors="replace")
    if "$finish called" not in text:
        raise BenchError(f"{log}: the reset test did not reach its end")
    counts = read_counts(text, ["samples", "ready_rises", "unknown_outputs"], str(log))
    if counts["samples"] == 0 or counts["ready_rises"] == 0:
        raise BenchError(f"{log}: the reset test sampled nothing or ready never rose")
    return counts["unknown_outputs"]


# MAIN

def main() -> int:
    parser = argparse.ArgumentParser(description="apf_ctrl: reset test and bench around the model")
    default = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "ctrl"
    parser.add_argument("--out", type=Path, default=default, help="run folder")
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not installed: {', '.join(missing)}")

        unknown = reset_test(folder)
        print(f"unknown_outputs = {unknown}", flush=True)

        # builds for the mixed run
        run(["openvaf", ROOT / "model/apf.va", "-o", folder / "apf.osdi"], folder, folder / "openvaf.log")
        run(["iverilog", "-g2012", "-o", folder / "apf_ctrl.vvp", ROOT / "rtl/apf_ctrl.sv"],
            folder, folder / "ctrl_build.log")
        for deck in ("ctrl_ac.sp", "ctrl_tran.sp"):
            shutil.copy(ROOT / "benches/ctrl" / deck, folder / deck)
        rst_n, load, code_in = input_cycles()
        write_stimulus(folder / "stimulus.inc", rst_n, load, code_in)

        spice("ctrl_ac.sp", folder)
        lag_at = ac_lags(read_raw(folder / "ctrl_ac.raw"), TONE_HZ)
        spice("ctrl_tran.sp", folder)
        plots = [plot for plot in read_raw(folder / "ctrl_tran.raw") if plot.scale_name.lower() == "time"]
        if len(plots) != 1:
            raise BenchError("expected one transient plot")
        plot = plots[0]
        cycles = record_cycles(plot, VDD, PERIOD, OUTPUT_DELAY)
        if len(cycles.edge_times) < len(rst_n) - 1:
            raise BenchError(f"record holds {len(cycles.edge_times)} clocks of {len(rst_n)}")

        events = find_events(cycles)
        source = plot.vector("sp") - plot.vector("sn")
        output = plot.vector("outp") - plot.vector("outn")

        def measure(start, end):
            return lag_in_window(plot.scale, source, output, start, end, LAG_PERIODS, TONE_HZ)

        result = check_run(cycles, events, lag_at, measure, LAG_TOLERANCE_DEG)
        gaps = coverage(events, lag_at, LAG_TOLERANCE_DEG)
    except (BenchError, RawFileError) as error:
        complain(str(error))
        return 1

    # REPORT
    for code in range(8):
        print(f"ctrl: ac lag at code {code}: {lag_at[code]:.2f} deg")
    for check in result.checks:
        event = check.event
        label = f"{event.kind} {event.code} at clock {event.edge}"
        print(f"ctrl: {'ok  ' if check.passed else 'FAIL'} {label:24s} {check.name:5s} {check.detail}")
    for gap in gaps:
        print(f"ctrl: FAIL coverage: {gap}")
    print(f"failures = {result.failures + len(gaps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
