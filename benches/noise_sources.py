#!/usr/bin/env python3
"""Noise sources of the divider from a .noise run."""
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(onoise_total\S*)(?: [^=]*)? = (\S+)$")
DIVIDER_UNIT = re.compile(r"^onoise_total_n\.xdut\.xdiv\.(x\w+)\.nr1$")
UNITS = 600


def read_sources(path):
    """Return the total and each divider unit's integrated output noise in V rms."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no noise listing")
    total = None
    units = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number {text!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: bad noise value {value}")
        if name == "onoise_total":
            total = value
            continue
        unit = DIVIDER_UNIT.match(name)
        if unit:
            units[unit.group(1)] = value
    if total is None:
        raise ValueError(f"{path}: no onoise_total")
    return total, units


def divider_figures(total, units):
    """Root-sum-square noise of the divider units and how many of them are noisy.

    The drawn divider adds dummy units with both ends on VSS, which are silent, so more than
    600 units may be found but exactly 600 must be noisy.
    """
    if len(units) < UNITS:
        raise ValueError(f"found {len(units)} divider units, expected at least {UNITS}")
    noisy = sum(1 for value in units.values() if value > 0)
    divider = math.sqrt(sum(value * value for value in units.values()))
    return {
        "divider_noise_uvrms": divider * 1e6,
        "divider_noisy_units": noisy,
        "divider_noise_share_pct": 100 * (divider / total) ** 2 if total > 0 else float("nan"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("noise_sources: SIGNOFF_DIR is not set")
    try:
        total, units = read_sources(Path(folder) / "noise_sources.txt")
        figures = divider_figures(total, units)
    except ValueError as error:
        sys.exit(f"noise_sources: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["divider_noisy_units"] != UNITS:
        sys.exit("noise_sources: some rppd units make no noise")


if __name__ == "__main__":
    main()
