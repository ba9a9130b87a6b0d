#!/usr/bin/env python3
"""Devices over their rating from the kit's SWSOA warnings."""
import re
import sys
from pathlib import Path

WARNING = re.compile(
    r"n\.(?P<device>\S+)\.n(?P<model>sg13_\w+): PSP103VA: "
    r"(?P<pair>V[dgsb]{2})=(?P<value>\S+) has exceeded V[dgsb]{2}_max=(?P<limit>\S+)")


def read_warnings(path, supply):
    """Return the worst value of each device and terminal pair, and how many warnings were dropped.

    Newton iterations report voltages that no node can reach, so values beyond the supply by
    more than 50 mV are counted and dropped rather than listed. Each entry also keeps how many
    warnings it had, because a pair seen only a few times was most likely an iteration too.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no simulation log")
    worst = {}
    dropped = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if "has exceeded" not in line:
            continue
        match = WARNING.search(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable warning {line.strip()!r}")
        try:
            value = float(match["value"])
            limit = float(match["limit"])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if abs(value) > supply + 0.05:
            dropped += 1
            continue
        key = (match["device"], match["model"], match["pair"], limit)
        value_now, count = worst.get(key, (value, 0))
        worst[key] = (value if abs(value) > abs(value_now) else value_now, count + 1)
    return worst, dropped


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: soa_list.py RUN_LOG SUPPLY_V")
    try:
        worst, dropped = read_warnings(sys.argv[1], float(sys.argv[2]))
    except ValueError as error:
        sys.exit(f"soa_list: {error}")
    print(f"{'device':32} {'model':14} {'pair':5} {'limit':>6} {'worst':>8} {'count':>7}")
    for (device, model, pair, limit), (value, count) in sorted(worst.items()):
        print(f"{device:32} {model:14} {pair:5} {limit:6.2f} {value:8.3f} {count:7d}")
    print(f"warnings beyond the supply, dropped as iteration values: {dropped}")


if __name__ == "__main__":
    main()
