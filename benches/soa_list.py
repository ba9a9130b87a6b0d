#!/usr/bin/env python3
"""Devices over their rating from the kit's SWSOA warnings."""
import re
import sys
from pathlib import Path

WARNING = re.compile(
    r"n\.(?P<device>\S+)\.n(?P<model>sg13_\w+): PSP103VA: "
    r"(?P<pair>V[dgsb]{2})=(?P<value>\S+) has exceeded V[dgsb]{2}_max=(?P<limit>\S+)")
CASE = re.compile(r"^soa case: (?P<name>\w+)$")
WHOLE_RUN = "run"


def read_cases(path, supply):
    """Return each case's worst value of each device and terminal pair, and its dropped count.

    The deck echoes "soa case: NAME" before each analysis, and every warning belongs to the
    case above it. A log without any mark is one case named "run".

    Newton iterations report voltages that no node can reach, so values beyond the supply by
    more than 50 mV are counted and dropped rather than listed. Each entry also keeps how many
    warnings it had, because a pair seen only a few times was most likely an iteration too.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no simulation log")
    cases = {}
    case = None
    unmarked = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("soa case"):
            mark = CASE.match(line.strip())
            if not mark:
                raise ValueError(f"{path}:{number}: unreadable case mark {line.strip()!r}")
            name = mark["name"]
            if name in cases:
                raise ValueError(f"{path}:{number}: case {name} marked twice")
            if unmarked:
                raise ValueError(f"{path}:{number}: warnings before the first case mark")
            case = cases[name] = {"worst": {}, "dropped": 0}
            continue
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
        if case is None:
            case = cases[WHOLE_RUN] = {"worst": {}, "dropped": 0}
            unmarked = True
        if abs(value) > supply + 0.05:
            case["dropped"] += 1
            continue
        key = (match["device"], match["model"], match["pair"], limit)
        value_now, count = case["worst"].get(key, (value, 0))
        case["worst"][key] = (value if abs(value) > abs(value_now) else value_now, count + 1)
    return {name: (case["worst"], case["dropped"]) for name, case in cases.items()}


def read_warnings(path, supply):
    """Return the worst value of each device and terminal pair over every case, and the dropped count."""
    worst = {}
    dropped = 0
    for case_worst, case_dropped in read_cases(path, supply).values():
        dropped += case_dropped
        for key, (value, count) in case_worst.items():
            value_now, count_now = worst.get(key, (value, 0))
            worst[key] = (value if abs(value) > abs(value_now) else value_now, count_now + count)
    return worst, dropped


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: soa_list.py RUN_LOG SUPPLY_V")
    try:
        cases = read_cases(sys.argv[1], float(sys.argv[2]))
    except ValueError as error:
        sys.exit(f"soa_list: {error}")
    if not cases:
        sys.exit(f"soa_list: {sys.argv[1]}: no case mark and no warning")

    # list each case in the order that the run met it
    print(f"{'case':14} {'device':32} {'model':14} {'pair':5} {'limit':>6} {'worst':>8} {'count':>7}")
    for name, (worst, dropped) in cases.items():
        for (device, model, pair, limit), (value, count) in sorted(worst.items()):
            print(f"{name:14} {device:32} {model:14} {pair:5} {limit:6.2f} {value:8.3f} {count:7d}")
        if not worst:
            print(f"{name:14} no device over its rating")
    for name, (worst, dropped) in cases.items():
        print(f"{name}: warnings beyond the supply, dropped as iteration values: {dropped}")


if __name__ == "__main__":
    main()
