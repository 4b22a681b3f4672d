"""Figures that a bench prints as 'name = number' lines."""
import math
import os
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, prefix=""):
    """Every 'name = number' line whose name starts with prefix; a garbled number, or none, fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith(prefix):
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    if not figures:
        raise ValueError(f"no {prefix or 'bench '}figures in the log")
    return figures


def read_bench(folder, bench, corner):
    """The figures of one bench at one corner from a signoff sim folder."""
    with open(os.path.join(folder, bench, corner, "run.log")) as handle:
        return parse_figures(handle.read())
