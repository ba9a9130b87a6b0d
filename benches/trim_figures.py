#!/usr/bin/env python3
"""Trim range and step figures"""
import math
import os
import sys
from pathlib import Path

CODES = 32
MID_CODE = 16
DATA_FILE = "trim_vout.txt"


class TrimDataError(Exception):
    pass


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise TrimDataError(f"{path} is missing; the trim deck did not write its codes")

    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimDataError(f"{path}:{number}: expected 'code vout', got {line.strip()!r}")
        try:
            code, vout = float(fields[0]), float(fields[1])
        except ValueError:
            raise TrimDataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if code != len(values):
            raise TrimDataError(f"{path}:{number}: code {fields[0]} out of order, expected {len(values)}")
        if not math.isfinite(vout) or vout <= 0:
            raise TrimDataError(f"{path}:{number}: output {fields[1]} V is not a positive number")
        values.append(vout)

    if len(values) != CODES:
        raise TrimDataError(f"{path}: {len(values)} codes, expected {CODES}")
    return values


def trim_figures(values):
    if len(values) != CODES:
        raise TrimDataError(f"{len(values)} codes, expected {CODES}")
    mid = values[MID_CODE]

    # take every step by its size, because a faulty selector can step down
    steps = [abs(upper - lower) / lower * 100 for lower, upper in zip(values, values[1:])]
    worst = max(range(len(steps)), key=steps.__getitem__)

    return {
        "range_up_pct": (values[-1] - mid) / mid * 100,
        "range_down_pct": (mid - values[0]) / mid * 100,
        "max_step_pct": steps[worst],
        "max_step_code": worst,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("trim_figures: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    path = Path(run_dir) / DATA_FILE

    # read the 32 outputs
    print(f"trim_figures: reading {path}", flush=True)
    try:
        values = read_codes(path)
    except TrimDataError as error:
        print(f"trim_figures: {error}", file=sys.stderr)
        return 1
    print(f"trim_figures: {len(values)} codes read, computing range and steps", flush=True)

    # print the figures
    figures = trim_figures(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
