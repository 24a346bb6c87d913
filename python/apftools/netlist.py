from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .response import MeasurementError


# CAPACITORS OF A NETLIST

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    """A SPICE number: 1.2e-15, 12.5f, 3meg, 2.0pF."""
    match = _VALUE.match(text.strip())
    if not match:
        raise MeasurementError(f"cannot read the number '{text}'")
    suffix = match.group(2).lower()
    if not suffix:
        return float(match.group(1))
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[0] not in _SCALE:
        raise MeasurementError(f"cannot read the suffix of '{text}'")
    return float(match.group(1)) * _SCALE[suffix[0]]


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict


def subckt_lines(text: str, name: str) -> list[str]:
    """Lines of .subckt name (continuations joined), without its header and .ends."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    body = None
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None or found:
                raise MeasurementError(f"subckt {name} is defined twice")
            body = []
            continue
        if body is None:
            continue
        if keyword == ".ends":
            found = body
            body = None
            continue
        if keyword.startswith("*"):
            continue
        body.append(line)
    if body is not None:
        raise MeasurementError(f"subckt {name} has no .ends")
    if not found:
        raise MeasurementError(f"no subckt {name} in the netlist")
    return found


def read_elements(lines: list[str]) -> tuple[list[Capacitor], list[Device]]:
    """Plain capacitors and subcircuit instances of a subckt body."""
    capacitors, devices = [], []
    for line in lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "c":
            if len(words) < 4:
                raise MeasurementError(f"capacitor line unreadable: '{line[:60]}'")
            value = words[3]
            if value.lower().startswith("c="):
                value = value[2:]
            capacitors.append(Capacitor(words[0], words[1], words[2], spice_number(value)))
        elif letter == "x":
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            if len(nodes) < 2:
                raise MeasurementError(f"instance line unreadable: '{line[:60]}'")
            devices.append(Device(words[0], tuple(nodes[:-1]), nodes[-1], params))
    return capacitors, devices


def wiring_capacitance(capacitors: list[Capacitor], net: str, partner: str) -> float:
    """Capacitance of net to every other net, a differential partner counted twice.

    The partner swings in antiphase, so a capacitor to it carries twice the
    current of one to ground.
    """
    total = 0.0
    seen = False
    for capacitor in capacitors:
        ends = (capacitor.a.lower(), capacitor.b.lower())
        if net.lower() not in ends or ends[0] == ends[1]:
            continue
        seen = True
        other = ends[1] if ends[0] == net.lower() else ends[0]
        total += capacitor.value * (2 if other == partner.lower() else 1)
    if not seen:
        raise MeasurementError(f"no capacitor on net {net}")
    return total


def mim_instances(devices: list[Device], net: str, model: str) -> list[tuple[float, float]]:
    """(w, l) in um of every instance of model with a terminal on net."""
    sizes = []
    for device in devices:
        if device.model.lower() != model.lower():
            continue
        if net.lower() not in (node.lower() for node in device.nodes):
            continue
        try:
            sizes.append((spice_number(device.params["w"]), spice_number(device.params["l"])))
        except KeyError:
            raise MeasurementError(f"{device.name}: no w or l") from None
    return sizes


# SCHEMATIC CELLS BESIDE A NETLIST

def subckt_names(text: str) -> set[str]:
    return {line.split()[1].lower() for line in text.splitlines()
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}


def inline_schematic(path: str | Path, defined: set[str], seen: set[str] | None = None) -> str:
    """A schematic file with its .include chain inlined, less the subckts in defined.

    Subckts already in the simulated netlist are left out, so a listed cell
    keeps its extracted view and each other cell is defined once.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot open ({error.strerror})") from None
    seen.add(str(path.resolve()))

    out: list[str] = []
    skipping = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping is not None:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".include":
            if len(words) != 2:
                raise MeasurementError(f"{path}: unreadable include '{line.strip()}'")
            child = (path.parent / words[1].strip("'\"")).resolve()
            if str(child) not in seen:
                out.append(inline_schematic(child, defined, seen))
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"{path}: unreadable subckt line '{line.strip()}'")
            name = words[1].lower()
            if name in defined:
                skipping = name
                continue
            defined.add(name)
        out.append(line)
    if skipping is not None:
        raise MeasurementError(f"{path}: subckt {skipping} has no .ends")
    return "\n".join(out)
