#!/usr/bin/env python3
"""Print one results table from the values.csv files that `signoff sim` leaves."""
import csv
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "apf.limits.toml"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def verdict(row, value):
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    met = low <= value <= high
    if row.get("stretch"):
        return "stretch met" if met else "stretch missed"
    return "met" if met else "MISSED"


def main(argv):
    benches, paths = argv[:argv.index("--")], argv[argv.index("--") + 1:]
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    found = []
    for path in map(Path, paths):
        if not path.exists():
            sys.exit(f"results: {path} is missing; the bench did not finish")
        with path.open() as handle:
            found += list(csv.DictReader(handle))

    # every tt row of these benches must have a figure
    expected = {name for name, row in rows.items()
                if row["figure"].split(".")[0] in benches and "samples" not in row
                and "tt" in row.get("corners", ["tt"])}
    missing = sorted(expected - {entry["row"] for entry in found if entry["where"] == "tt"})
    print(f"{'row':<26} {'figure':<20} {'corner':<8} {'value':>10} {'unit':<8} {'limit':<22} verdict")
    for entry in found:
        row = rows[entry["row"]]
        value = float(entry["value"])
        print(f"{entry['row']:<26} {row['figure']:<20} {entry['where']:<8} {value:>10.4g} "
              f"{entry['unit']:<8} {limit_text(row):<22} {verdict(row, value)} ({entry['netlist']})")
    if missing:
        sys.exit(f"results: no figure at tt for {', '.join(missing)}; see build/typical/*.log")


if __name__ == "__main__":
    main(sys.argv[1:])
