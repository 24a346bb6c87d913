"""Printing of figures in the form the benches' logs carry: ``name = value``."""
from __future__ import annotations


def figure_line(name: str, value) -> str:
    """An integer prints as it is; a float prints to 6 significant digits.

    The value is first rounded to 6 decimals, so that a residue such as 1e-16 dB
    reads as 0 and not as a figure that lost its prefix.
    """
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {round(value, 6) + 0.0:.6g}"


def show(name: str, value) -> None:
    print(figure_line(name, value))
