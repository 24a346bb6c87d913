#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from apftools import RawFileError, read_raw  # noqa: E402

CODES = (0, 2, 7)
SUPPLY = "vdd"

# Blocks by instance path, first match wins, so the replica's own CM loop comes
# ahead of the replica
BLOCKS = [
    ("ota1", "xdut.xcore.xota1."),
    ("ota2", "xdut.xcore.xota2."),
    ("cm_rep", "xdut.xcmr."),
    ("replica", "xdut.xcore.xrep."),
    ("cm_b", "xdut.xcmb."),
    ("cm_out", "xdut.xcmo."),
    ("servo", "xdut.xservo."),
    ("bias", "xdut.xbias."),
    ("load", ""),
]

# The sum of the blocks must match i(vdd) to this fraction, else the netlist
# walk has missed a device
TOLERANCE = 1e-3


def complain(message: str) -> None:
    print(f"op_post: {message}", file=sys.stderr)


def show(name: str, value: float) -> None:
    print(f"{name} = {round(value, 6) + 0.0:.6g}")


# NETLIST

def logical_lines(path: Path):
    merged = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and merged:
            merged[-1] += " " + line[1:]
        else:
            merged.append(line.strip())
    return merged


def parse(paths):
    """Subcircuits as {name: (ports, instances)} and the top-level instances."""
    subckts = {}
    top = []
    for path in paths:
        current = None
        for line in logical_lines(path):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
                continue
            if tokens[0] == ".ends":
                if current is not None:
                    name, ports, body = current
                    if name in subckts and subckts[name] != (ports, body):
                        raise ValueError(f"{path}: two different definitions of {name}")
                    subckts[name] = (ports, body)
                current = None
                continue
            if not tokens[0].startswith("x"):
                continue
            words = [token for token in tokens if "=" not in token]
            instance = (words[0], words[1:-1], words[-1])
            if current is not None:
                current[2].append(instance)
            elif path.name == "run.sp":
                top.append(instance)
    return subckts, top


def transistors(subckts, instances, prefix="", netmap=None):
    """Every kit transistor as (path, model, drain, source), nets named from the top."""
    netmap = netmap or {}
    for name, nets, model in instances:
        mapped = [net if net == "0" else netmap.get(net, prefix + net) for net in nets]
        if model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(mapped):
                raise ValueError(f"{prefix}{name}: {len(mapped)} nets for {len(ports)} ports of {model}")
            yield from transistors(subckts, body, f"{prefix}{name}.", dict(zip(ports, mapped)))
        elif model.startswith("sky130_fd_pr__") and "fet" in model:
            yield prefix + name, model, mapped[0], mapped[2]


def block_of(path: str) -> str:
    for block, start in BLOCKS:
        if path.startswith(start):
            return block
    raise ValueError(f"no block for {path}")


# SUPPLY CURRENT BY BLOCK

def supply_by_block(raw: Path, devices):
    plots = [plot for plot in read_raw(raw) if plot.find("i(vdd)")]
    if len(plots) != 1:
        raise RawFileError(f"{raw}: expected one operating point with i(vdd)")
    plot = plots[0]
    currents = {block: 0.0 for block, _ in BLOCKS}
    for path, model, drain, source in devices:
        if SUPPLY not in (drain, source):
            continue
        name = f"i(@m.{path}.m{model}[id])"
        if not plot.find(name):
            raise RawFileError(f"{raw}: no current {name}")
        # ngspice gives id positive from source to drain in a PMOS and from
        # drain to source in an NMOS
        current = float(plot.vector(name)[0])
        into_device = current if ("pfet" in model) == (source == SUPPLY) else -current
        currents[block_of(path)] += into_device
    total = -float(plot.vector("i(vdd)")[0])
    return currents, total


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=(
        "Reads op_code0.raw, op_code2.raw and op_code7.raw (operating points saved with "
        "every device current) with run.sp and cells.spice, and prints the supply "
        "current of each block in uA."))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    folder = Path(parser.parse_args(argv).folder)

    try:
        subckts, top = parse([folder / "cells.spice", folder / "run.sp"])
        devices = list(transistors(subckts, top))
    except (OSError, ValueError) as error:
        complain(f"netlist: {error}")
        return 1

    status = 0
    for code in CODES:
        raw = folder / f"op_code{code}.raw"
        try:
            currents, total = supply_by_block(raw, devices)
        except (OSError, RawFileError, ValueError) as error:
            complain(f"code {code}: {error}")
            status = 1
            continue
        for block, current in currents.items():
            show(f"idd_ua_{block}_code{code}", current * 1e6)
        show(f"idd_ua_total_code{code}", total * 1e6)
        missing = total - sum(currents.values())
        if abs(missing) > TOLERANCE * abs(total):
            complain(f"code {code}: the blocks add up to {sum(currents.values()) * 1e6:.4g} uA, "
                     f"i(vdd) is {total * 1e6:.4g} uA")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
