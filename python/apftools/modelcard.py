from __future__ import annotations

import re
import tomllib
from pathlib import Path

from .response import MeasurementError

# MODEL PARAMETERS AS PRINTED
# parameter of apf_model: (printed figure, scale of the figure)
PRINTED = {
    "gu": ("gu_us", 1e-6),
    "iu": ("iu_ua", 1e-6),
    "fpl": ("fpl_mhz", 1e6),
    "fpd": ("fpd_mhz", 1e6),
    "gou": ("gou_ns", 1e-9),
    "kr": ("kr_us_per_v", 1e-6),
    "vtr": ("vtr_v", 1.0),
    "vc": ("vc_v", 1.0),
    "c": ("c_pf", 1e-12),
    "cb": ("cb_pf", 1e-12),
    "cout": ("cout_ff", 1e-15),
}

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures_of(text: str) -> dict[str, float]:
    """Every 'name = number' line of a log; a name printed twice must agree."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        name = match.group(1)
        if name in figures and figures[name] != value:
            raise MeasurementError(f"figure {name} printed twice with different values")
        figures[name] = value
    return figures


def parameters_from(figures: dict[str, float]) -> dict[str, float]:
    """apf_model parameters from the printed figures; every one must be there."""
    missing = [printed for printed, _ in PRINTED.values() if printed not in figures]
    if missing:
        raise MeasurementError(f"figures missing: {', '.join(missing)}")
    return {name: figures[printed] * scale for name, (printed, scale) in PRINTED.items()}


def model_card(name: str, parameters: dict[str, float]) -> str:
    fields = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} apf_model {fields}"


# KIT HEADER FOR ANOTHER CORNER

def limits_corner(path: str | Path, name: str) -> dict:
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return corner
    raise MeasurementError(f"{path}: no corner named {name}")


_RES = {None: ("nom", "typical"), "typ": ("nom", "typical"), "typical": ("nom", "typical"),
        "high": ("high", "high"), "low": ("low", "low")}


def corner_header(template: str, process: str, vdd: float, temp: float,
                  res: str | None = None, cap: str | None = None) -> str:
    """The kit header of a corner, made from another corner's header.

    The include lines name the process, res and cap in their file names, and
    each is replaced; every line that reads otherwise is kept as it is.
    """
    try:
        res_words, cap_words = _RES[res], _RES[cap]
    except KeyError:
        raise MeasurementError(f"unknown res or cap setting {res!r}, {cap!r}") from None
    rules = [
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{res_words[0]}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap_words[0]}.spice"),
        (r"corners/\w+\.spice", f"corners/{process}.spice"),
        (r"corners/\w+/specialized_cells\.spice", f"corners/{process}/specialized_cells.spice"),
        (r"rescap/res_\w+?__cap_[a-z]+(__lin)?\.spice",
         lambda m: f"rescap/res_{res_words[1]}__cap_{cap_words[1]}{m.group(1) or ''}.spice"),
    ]
    out, seen_temp, seen_vdd, hits = [], False, False, 0
    for line in template.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("*"):
            continue
        if keyword == ".temp":
            line, seen_temp = f".temp {temp:g}", True
        elif keyword == ".param" and re.fullmatch(r"vdd=\S+", " ".join(words[1:]).lower()):
            line, seen_vdd = f".param vdd={vdd:g}", True
        elif keyword == ".include":
            for pattern, replacement in rules:
                line, count = re.subn(pattern, replacement, line)
                hits += count
            path = line.split(None, 1)[1].strip().strip("'\"")
            if not Path(path).is_file():
                raise MeasurementError(f"corner header: no file {path}")
        out.append(line)
    if not (seen_temp and seen_vdd):
        raise MeasurementError("corner header: the template has no .temp or .param vdd line")
    if hits < 7:
        raise MeasurementError(f"corner header: only {hits} kit includes recognised")
    return "\n".join(out) + "\n"


def same_header(a: str, b: str) -> bool:
    def lines(text):
        return [" ".join(line.split()) for line in text.splitlines()
                if line.strip() and not line.strip().startswith("*")]
    return lines(a) == lines(b)
