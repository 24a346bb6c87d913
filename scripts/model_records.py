#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from apftools import MeasurementError, RawFileError, Window, flatness_db, thd_pct  # noqa: E402
from apftools.blocks import phase_crossing  # noqa: E402
from apftools.modelcard import figures_of, model_card, parameters_from  # noqa: E402
from model import RunError, model_ac, model_deck, ngspice, plot  # noqa: E402

TONE_HZ = 1e6
AMPLITUDES_MVPP = [10, 20, 50, 100, 150, 200]
SETTLE_PERIODS = 12
MEASURE_PERIODS = 8
SERVO_ERRORS = np.linspace(-0.05, 0.05, 11)
CODES = range(8)
BAND_HZ = (100e3, 10e6)


def record_thd(folder, header, card, code):
    # Vpp differential is four times the amplitude of Vsp, since sn mirrors sp
    source = "Vsp sp vcm dc 0 ac 0.5 sin(0 {amplitude} 1meg)"
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) / TONE_HZ
    rows = []
    for mvpp in AMPLITUDES_MVPP:
        name = f"thd_{mvpp}mvpp"
        analyses = [f"alterparam amplitude={mvpp * 1e-3 / 4:g}", "reset",
                    f"tran 1n {stop:g} 0 1n", "let vout = v(outp)-v(outn)",
                    f"write {name}.raw vout"]
        deck = model_deck(header, card, code, analyses, source)
        deck = deck.replace("Napf ", ".param amplitude=0\nNapf ", 1)
        ngspice(folder, name, deck)
        record = plot(folder, f"{name}.raw", "time")
        window = Window.last(record.scale, TONE_HZ, MEASURE_PERIODS)
        rows.append((mvpp, thd_pct(record.scale, record.vector("vout"), TONE_HZ, window)))
    return rows


def record_codes(folder, header, card, run):
    rows = []
    for code in CODES:
        transistors = plot(run, f"top_code{code}.raw", "frequency")
        f0_transistors = phase_crossing(transistors.scale, transistors.vector("h"))
        name = f"code{code}"
        ngspice(folder, name, model_deck(header, card, code, model_ac(name)))
        data = plot(folder, f"{name}.raw", "frequency")
        f0 = phase_crossing(data.scale, data.vector("h"))
        if f0 is None:
            raise MeasurementError(f"{name}.raw: no -90 deg point from 100 kHz to 10 MHz")
        phase = np.degrees(np.unwrap(np.angle(data.vector("h"))))
        phase_1mhz = float(np.interp(np.log(TONE_HZ), np.log(data.scale), phase))
        rows.append((code, f0, phase_1mhz, f0_transistors))
    return rows


def record_servo(folder, header, parameters, code):
    rows = []
    for index, error in enumerate(SERVO_ERRORS):
        name = f"servo{index}"
        card = model_card("apfm", {**parameters, "servo": 1, "serr": float(error)})
        ngspice(folder, name, model_deck(header, card, code, model_ac(name)))
        data = plot(folder, f"{name}.raw", "frequency")
        rows.append((float(error), flatness_db(data.scale, data.vector("h"), *BAND_HZ)))
    return rows


# FIGURES AND TABLE

def figure(path, x, y, xlabel, ylabel, title, marker="o-", log=False):
    # matplotlib only where a figure is drawn, so that the checks of the
    # arguments and of the runs do not need it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axis.plot(x, y, marker)
    if log:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(line.rstrip() for line in lines + [rule])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Model records at the typical corner")
    parser.add_argument("run", type=Path, help="run folder of the model bench at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model-records")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model_records.rst")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc" / "figures")
    args = parser.parse_args(argv)

    try:
        log = (args.run / "command.log").read_text()
        figures = figures_of(log)
        parameters = parameters_from(figures)
        if "code_near" not in figures:
            raise MeasurementError("code_near is missing from the run's figures")
        code = int(figures["code_near"])
    except (OSError, MeasurementError) as error:
        print(f"model_records: {args.run}: {error}", file=sys.stderr)
        return 1

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "schematic.spice"):
        shutil.copy(args.run / name, folder / name)
    header = folder / "header.spice"
    card = model_card("apfm", {**parameters, "servo": 0})
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    run = args.run.resolve()
    run_name = str(run.relative_to(ROOT)) if run.is_relative_to(ROOT) else str(run)

    records = {}
    failures = []
    for key, work in (("thd", lambda: record_thd(folder, header, card, code)),
                      ("codes", lambda: record_codes(folder, header, card, args.run)),
                      ("servo", lambda: record_servo(folder, header, parameters, code))):
        try:
            records[key] = work()
        except (RunError, RawFileError, MeasurementError) as error:
            failures.append(f"{key}: {error}")
            print(f"model_records: {key}: {error}", file=sys.stderr)

    # DOCUMENT
    args.figures.mkdir(parents=True, exist_ok=True)
    text = ["Model records", "=============", "",
            "Generated by ``scripts/model_records.py`` (``make model-records``) "
            f"at commit {commit}.",
            "Every figure here is of the Verilog-A model, not of transistors. It takes the "
            f"parameters that the model bench printed at tt (run folder ``{run_name}``) and sits "
            "in the ac bench's source, code drive and load. The code is the one nearest 1 MHz "
            f"at tt (code {code}) unless a record sweeps it.", "",
            table(["Parameter", "Value"],
                  [(name, f"{value:.5g}") for name, value in parameters.items()]), ""]
    if "thd" in records:
        rows = records["thd"]
        figure(args.figures / "model_thd.png", [r[0] for r in rows], [r[1] for r in rows],
               "input, mVpp differential", "THD, %",
               f"THD at 1 MHz\nmodel, tt parameters of {run_name}")
        text += ["THD at 1 MHz", "------------", "",
                 "Transient from the operating point, 1 kOhm a side, "
                 f"{SETTLE_PERIODS} periods of settling and {MEASURE_PERIODS} measured.", "",
                 table(["Input (mVpp)", "THD (%)"], [(a, f"{t:.3f}") for a, t in rows]), "",
                 ".. image:: figures/model_thd.png", ""]
    if "codes" in records:
        rows = records["codes"]
        figure(args.figures / "model_codes.png", [r[0] for r in rows],
               [r[1] / 1e6 for r in rows], "code", "f0, MHz",
               f"f0 against code\nmodel, tt parameters of {run_name}")
        text += ["Code range", "----------", "",
                 "The transistors' f0 is the bench's code sweep of the whole circuit with the "
                 "extracted core (0.3 to 3 MHz, so a code outside reads as a dash). The model's "
                 f"cb and cout are those of code {code}, so it carries that code's gate and "
                 "drain loading at every code.", "",
                 table(["Code", "f0 (MHz)", "Phase at 1 MHz (deg)", "f0, transistors (MHz)"],
                       [(c, f"{f / 1e6:.4f}", f"{p:.1f}", "-" if t is None else f"{t / 1e6:.4f}")
                        for c, f, p, t in rows]), "",
                 ".. image:: figures/model_codes.png", ""]
    if "servo" in records:
        rows = records["servo"]
        figure(args.figures / "model_servo.png", [100 * r[0] for r in rows],
               [r[1] for r in rows], "servo error, %", "flatness, dB",
               f"flatness against servo error\nmodel, tt parameters of {run_name}")
        text += ["Flatness against servo error", "----------------------------", "",
                 "The servo is ideal (servo = 1) and sets R_u = (1 + serr)/(2 g_u).", "",
                 table(["serr (%)", "Flatness (dB)"],
                       [(f"{100 * e:+.0f}", f"{f:.3f}") for e, f in rows]), "",
                 ".. image:: figures/model_servo.png", ""]
    if failures:
        text += ["Failed records", "--------------", ""] + [f"- {line}" for line in failures] + [""]
    wrapped = []
    for block in text:
        plain = block and not block.startswith(("=", "-", ".. ", "- ")) and "\n" not in block
        wrapped.append(textwrap.fill(block, 78) if plain and len(block) > 78 else block)
    args.doc.write_text("\n".join(wrapped))
    print(f"model_records: wrote {args.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
