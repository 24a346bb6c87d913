from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated or cannot be parsed."""


@dataclass
class Plot:
    source: str
    title: str
    plotname: str
    flags: tuple[str, ...]
    names: list[str]
    types: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.names[0]]

    def find(self, name: str) -> str | None:
        """Stored name matching `name`, or None."""
        wanted = [name.lower()]
        # ngspice writes a `let` vector of a single voltage or current as v(name) or i(name)
        match = re.fullmatch(r"[vi]\((.*)\)", wanted[0])
        wanted += [match.group(1)] if match else [f"v({wanted[0]})", f"i({wanted[0]})"]
        for candidate in wanted:
            for stored in self.names:
                if stored.lower() == candidate:
                    return stored
        return None

    def vector(self, name: str) -> np.ndarray:
        stored = self.find(name)
        if stored is None:
            raise RawFileError(
                f"{self.source}: plot '{self.plotname}' has no vector '{name}' "
                f"(it holds {', '.join(self.names)})")
        return self.vectors[stored]


# HEADER PARSING

_REQUIRED = ("flags", "no. variables", "no. points")


def _next_line(data: bytes, position: int) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("utf-8", errors="replace").rstrip("\r")
    return line, end + 1


def _count(path: str, header: dict[str, str], key: str) -> int:
    text = header.get(key)
    if text is None:
        raise RawFileError(f"{path}: header has no '{key.title()}:' line")
    try:
        value = int(text.split()[0])
    except (ValueError, IndexError):
        raise RawFileError(f"{path}: cannot read '{key.title()}: {text}'") from None
    if value < 0:
        raise RawFileError(f"{path}: negative count in '{key.title()}: {text}'")
    return value


def _parse_header(path: str, data: bytes, position: int):
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    while True:
        if position >= len(data):
            raise RawFileError(
                f"{path}: header ends without a 'Binary:' or 'Values:' line")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if colon and key in ("binary", "values"):
            if "variables" not in header:
                raise RawFileError(f"{path}: header has no 'Variables:' line")
            return header, names, types, key == "binary", position
        if "variables" in header:
            raise RawFileError(
                f"{path}: expected 'Binary:' or 'Values:' after the {len(names)} "
                f"variables, found '{line.strip()[:60]}'")
        if not colon or not key:
            raise RawFileError(f"{path}: unparsed header line '{line.strip()[:60]}'")
        if key in header:
            raise RawFileError(f"{path}: header line '{key.title()}:' given twice")
        header[key] = value
        if key != "variables":
            continue

        for required in _REQUIRED:
            if required not in header:
                raise RawFileError(
                    f"{path}: header has no '{required.title()}:' line "
                    "before 'Variables:'")
        if value:
            raise RawFileError(f"{path}: unparsed header line '{line.strip()[:60]}'")
        count = _count(path, header, "no. variables")
        while len(names) < count:
            if position >= len(data):
                raise RawFileError(f"{path}: file ends in the list of {count} variables")
            text, position = _next_line(data, position)
            if not text.strip():
                continue
            fields = text.split()
            if (len(fields) < 3 or not fields[0].isdigit()
                    or int(fields[0]) != len(names)):
                raise RawFileError(
                    f"{path}: variable {len(names)} of {count} is unreadable: "
                    f"'{text.strip()[:60]}'")
            names.append(fields[1])
            types.append(fields[2])


# DATA

_TOKEN = re.compile(rb"\S+")


def _read_binary(path, data, position, points, variables, is_complex):
    width = 2 if is_complex else 1
    needed = points * variables * width * 8
    available = len(data) - position
    if available < needed:
        raise RawFileError(
            f"{path}: binary data truncated, {points} points x {variables} "
            f"variables need {needed} bytes and {available} remain")
    values = np.frombuffer(data, dtype="<f8", count=points * variables * width,
                           offset=position)
    values = values.reshape(points, variables, width)
    if is_complex:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0].copy()
    return values, position + needed


def _read_ascii(path, data, position, points, variables, is_complex):
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    tokens = _TOKEN.finditer(data, position)
    end = position

    def take(what):
        nonlocal end
        token = next(tokens, None)
        if token is None:
            raise RawFileError(f"{path}: ascii data truncated at {what}")
        end = token.end()
        return token.group().decode("ascii", errors="replace")

    for point in range(points):
        index = take(f"point {point} of {points}")
        if index != str(point):
            raise RawFileError(
                f"{path}: expected index {point} in the values, found '{index[:30]}'")
        for variable in range(variables):
            text = take(f"point {point}, variable {variable}")
            try:
                if is_complex:
                    real, imag = text.split(",")
                    values[point, variable] = complex(float(real), float(imag))
                else:
                    values[point, variable] = float(text)
            except ValueError:
                raise RawFileError(
                    f"{path}: cannot read value '{text[:30]}' at point {point}, "
                    f"variable {variable}") from None
    return values, end


# FILE

def _parse_plot(path: str, data: bytes, position: int) -> tuple[Plot, int]:
    header, names, types, binary, position = _parse_header(path, data, position)
    variables = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if variables < 1:
        raise RawFileError(f"{path}: plot has no variables")
    flags = tuple(header["flags"].lower().split())
    if ("complex" in flags) == ("real" in flags):
        raise RawFileError(f"{path}: flags '{header['flags']}' name neither real nor complex")
    is_complex = "complex" in flags

    reader = _read_binary if binary else _read_ascii
    values, position = reader(path, data, position, points, variables, is_complex)

    vectors: dict[str, np.ndarray] = {}
    for column, name in enumerate(names):
        if name.lower() in (stored.lower() for stored in vectors):
            raise RawFileError(f"{path}: vector '{name}' appears twice in one plot")
        vectors[name] = np.ascontiguousarray(values[:, column])
    # ngspice stores the frequency scale of an ac plot as complex with zero imaginary part
    scale = vectors[names[0]]
    if np.iscomplexobj(scale) and not np.any(scale.imag):
        vectors[names[0]] = scale.real.copy()

    plot = Plot(source=path, title=header.get("title", ""),
                plotname=header.get("plotname", ""), flags=flags,
                names=names, types=types, vectors=vectors)
    return plot, position


def read_raw(path: str | Path) -> list[Plot]:
    """Every plot in an ngspice raw file, in file order."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot open ({error.strerror})") from None

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
        if position >= len(data):
            break
        if plots and not data.startswith((b"Title:", b"Plotname:"), position):
            raise RawFileError(
                f"{path}: unexpected data after plot {len(plots)} at byte {position}, "
                "the file may be garbled or 'No. Points' wrong")
        plot, position = _parse_plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: file holds no plot")
    return plots


def vector(plots: list[Plot], name: str) -> np.ndarray:
    """The vector `name` (case-insensitive) from the one plot that holds it."""
    holders = [plot for plot in plots if plot.find(name) is not None]
    source = plots[0].source if plots else "(no plots)"
    if not holders:
        raise RawFileError(f"{source}: no plot holds a vector '{name}'")
    if len(holders) > 1:
        titles = ", ".join(f"'{plot.plotname}'" for plot in holders)
        raise RawFileError(
            f"{source}: vector '{name}' is in {len(holders)} plots ({titles}), "
            "pick one plot")
    return holders[0].vector(name)
