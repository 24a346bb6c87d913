#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>[-+0-9.eE]+)\s*$")
CODES = (0, 2, 7)
DV_CORNERS = ("tt", "ss_cold", "ff_hot")
DV_STEPS = range(6)
MISMATCH_SAMPLES = 30

# A unit whose tail carries less than this is switched off
OFF_UA = 0.01


class Figures:
    """The figures of one bench at one corner, from its run.log and post.log."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.values = {}
        self.missing = []
        for log in ("run.log", "post.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    self.values[match["name"]] = float(match["value"])

    def get(self, name: str):
        if name not in self.values:
            self.missing.append(f"{self.folder}: {name}")
            return None
        return self.values[name]

    def text(self, name: str, digits: int) -> str:
        value = self.get(name)
        return "missing" if value is None else f"{value:.{digits}f}"


def table(header, rows) -> str:
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


# OPERATING POINT

def op_tables(op: Figures) -> list[str]:
    quantities = [
        ("CM of b minus vcm (mV)", "cm_b_mv", 2),
        ("CM of out minus vcm (mV)", "cm_out_mv", 2),
        ("CM of rep minus vcm (mV)", "cm_rep_mv", 2),
        ("R3 mid-point minus vcm (mV)", "m3_mv", 2),
        ("R4 mid-point minus vcm (mV)", "m4_mv", 2),
        ("VC (V)", "vc_v", 4),
        ("dv (mV)", "dv_mv", 2),
        ("rep differential (mV)", "rep_mv", 2),
        ("R3, small-signal (kOhm)", "r3_kohm", 2),
        ("R4, small-signal (kOhm)", "r4_kohm", 2),
        ("Rrep, small-signal (kOhm)", "rrep_kohm", 2),
        ("Rrep, chord (kOhm)", "rrep_chord_kohm", 2),
        ("(k + 2) R3 / Rrep", "r3_norm", 4),
        ("(k + 2) R4 / Rrep", "r4_norm", 4),
    ]
    header = ["Quantity"] + [f"Code {code}" for code in CODES]
    settled = table(header, [[label] + [op.text(f"{name}_code{code}", digits) for code in CODES]
                             for label, name, digits in quantities])

    units = [("OTA1 XU0, weight 2", "xu0"), ("OTA1 XU2, weight 1", "xu2"),
             ("OTA1 XU3, weight 2", "xu3"), ("OTA1 XU5, weight 4", "xu5")]
    rows = []
    for label, unit in units + [("Replica XU0", "rep")]:
        row = [label]
        tails = [op.get(f"tail_ua_{unit}_code{code}") for code in CODES]
        row += ["missing" if tail is None else f"{tail:.3f}" for tail in tails]
        for code, tail in zip(CODES, tails):
            if unit == "rep":
                row.append("")
            elif tail is not None and tail < OFF_UA:
                row.append("off")
            else:
                row.append(op.text(f"gmid_{unit}_code{code}", 2))
        rows.append(row)
    header = (["Unit"] + [f"Tail, code {code} (uA)" for code in CODES]
              + [f"gm/ID, code {code} (1/V)" for code in CODES])
    currents = table(header, rows)

    blocks = [("OTA1", "ota1"), ("OTA2", "ota2"), ("Replica", "replica"),
              ("b CM loop", "cm_b"), ("out CM loop", "cm_out"), ("rep CM loop", "cm_rep"),
              ("Servo and string", "servo"), ("Bias and code buffers", "bias"),
              ("Bench load (copy of apf_ota1)", "load")]
    rows = [[label] + [op.text(f"idd_ua_{block}_code{code}", 2) for code in CODES]
            for label, block in blocks]
    design = ["Design (all but the bench load)"]
    for code in CODES:
        parts = [op.values.get(f"idd_ua_{block}_code{code}") for _, block in blocks[:-1]]
        design.append("missing" if None in parts else f"{sum(parts):.2f}")
    rows.append(design)
    rows.append(["Total i(vdd)"] + [op.text(f"idd_ua_total_code{code}", 2) for code in CODES])
    supply = table(["Block"] + [f"Code {code} (uA)" for code in CODES], rows)
    return [settled, currents, supply]


# STRING VOLTAGE SWEEP

def dv_table(dv: Figures) -> str:
    quantities = [("Extra string current (uA)", "extra_ua", 3), ("dv (mV)", "dv_mv", 2),
                  ("Replica chord gain", "chord", 4), ("VC (V)", "vc_v", 4),
                  ("Gain at 100 kHz (dB)", "gain_lf_db", 3), ("e (%)", "e_pct", 2)]
    header = ["Quantity", "Design"] + [f"Step {step}" for step in DV_STEPS if step > 0]
    return table(header, [[label] + [dv.text(f"{name}_step{step}", digits) for step in DV_STEPS]
                          for label, name, digits in quantities])


# POLES

def poles_table(poles: Figures) -> str:
    quantities = [("Out resistance, differential (kOhm)", "out_res_kohm", 2),
                  ("Out pole (MHz)", "out_pole_mhz", 1), ("Slice mirror pole (MHz)", "mirror_pole_mhz", 1)]
    header = ["Quantity"] + [f"Code {code}" for code in CODES]
    return table(header, [[label] + [poles.text(f"{name}_code{code}", digits) for code in CODES]
                          for label, name, digits in quantities])


# NOISE

def noise_table(noise: Figures) -> str:
    groups = [("Input pair", "pair"), ("NMOS diode with Rs", "diode"), ("Mirror output with Rs", "mirror"),
              ("Output source", "source"), ("Tail and switch", "tail"),
              ("Triodes R3", "r3"), ("Triodes R4", "r4"), ("CM loops", "cm_loops"),
              ("Replica and servo", "replica_servo"), ("Bias", "bias"),
              ("Source resistors", "source_res"), ("Load", "load"), ("Other (code pins)", "other")]
    rows = [[label, noise.text(f"noise_pct_{group}", 2), noise.text(f"noise_nv_{group}", 2)]
            for label, group in groups]
    rows.append(["Total", "100.00", noise.text("noise_nv_total", 2)])
    return table(["Group", "Share of output power (%)", "Input-referred (nV/rtHz)"], rows)


# START FROM VC AT VDD

def start_table(start: Figures) -> str:
    rows = [[str(code), start.text(f"vc_start_v_code{code}", 3),
             start.text(f"vc_settle_us_code{code}", 2), start.text(f"cm_settle_us_code{code}", 2),
             start.text(f"vc_end_v_code{code}", 4)]
            + [start.text(f"{name}_peak_mv_code{code}", 1) for name in ("cm_b", "cm_out", "cm_rep")]
            for code in CODES]
    return table(["Code", "VC at release (V)", "VC settled (us)", "CMs settled (us)",
                  "VC at 30 us (V)", "Peak of b CM (mV)", "Peak of out CM (mV)",
                  "Peak of rep CM (mV)"], rows)


# MISMATCH SAMPLES

MISMATCH = [("Comparison error (%)", "comp_err_pct", 3), ("dv (mV)", "dv_mv", 2),
            ("VC (V)", "vc_v", 4), ("b CM (mV)", "cm_b_mv", 2), ("out CM (mV)", "cm_out_mv", 2),
            ("rep CM (mV)", "cm_rep_mv", 2), ("b x - y (mV)", "x_b_mv", 1),
            ("out x - y (mV)", "x_out_mv", 1), ("rep x - y (mV)", "x_rep_mv", 1),
            ("b offset (mV)", "off_b_mv", 2), ("out offset (mV)", "off_out_mv", 2),
            ("Gain at 100 kHz (%)", "gain_100k_err_pct", 2),
            ("Gain at 10 MHz (%)", "gain_10m_err_pct", 2)]


def mismatch_table(samples: list[Figures]) -> str:
    rows, columns = [], {name: [] for _, name, _ in MISMATCH}
    for number, sample in enumerate(samples, 1):
        rows.append([str(number)] + [sample.text(name, digits) for _, name, digits in MISMATCH])
        for _, name, _ in MISMATCH:
            if name in sample.values:
                columns[name].append(sample.values[name])
    for label, statistic in (("Mean", lambda v: sum(v) / len(v)),
                             ("Sigma", lambda v: (sum((x - sum(v) / len(v)) ** 2 for x in v)
                                                  / (len(v) - 1)) ** 0.5)):
        rows.append([label] + [f"{statistic(columns[name]):.{digits}f}"
                               if len(columns[name]) > 1 else "missing"
                               for _, name, digits in MISMATCH])
    return table(["Sample"] + [label for label, _, _ in MISMATCH], rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads the run logs that 'make review' leaves in FOLDER/CORNER/spec/BENCH/CORNER "
        "and prints the review tables as reStructuredText."))
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args(argv).folder

    def figures(bench: str, corner: str) -> Figures:
        return Figures(folder / corner / "spec" / bench / corner)

    op = figures("op", "tt")
    noise = figures("noisetable", "tt")
    start = figures("startvc", "tt")
    sweeps = {corner: figures("dvsweep", corner) for corner in DV_CORNERS}
    poles = figures("poles", "ff_hot")

    settled, currents, supply = op_tables(op)
    sections = [("Operating point, tt", settled), ("Unit currents, tt", currents),
                ("Supply current by block, tt", supply)]
    sections += [(f"String voltage sweep, code 2, {corner}", dv_table(sweep))
                 for corner, sweep in sweeps.items()]
    sections.append(("Out and slice mirror poles, ff_hot", poles_table(poles)))
    sections += [("Noise at 1 MHz by group, code 2, tt", noise_table(noise)),
                 ("Release from VC at VDD, tt", start_table(start))]
    samples = [Figures(folder / "mismatch" / "spec" / "mismatch" / f"tt_sample_{number}")
               for number in range(1, MISMATCH_SAMPLES + 1)]
    sections.append(("Mismatch samples, code 2, tt", mismatch_table(samples)))
    for title, text in sections:
        print(f"{title}\n\n{text}\n")

    missing = [item for source in [op, poles, noise, start, *sweeps.values(), *samples]
               for item in source.missing]
    for item in missing:
        print(f"tables: missing figure {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
