#!/usr/bin/env python3
# Brown-out figures

import os
import sys

import numpy as np

DATA_FILE = "brownout.dat"
COLUMNS = ["time", "v(vin)", "v(vout)"]
MIN_ROWS = 20
SETTLED_S = 40e-6
SETTLED_SPREAD = 0.01
MIN_LEVEL_V = 0.5
MIN_DIP_V = 0.2
HOLD_BAND_V = 0.01
RETURN_TOLERANCE_V = 0.05
MIN_PASSAGE_POINTS = 4
HALF = 0.5
LOW = 0.1
HIGH = 0.9


class MeasurementError(Exception):
    pass


def read_record(path):
    """Read the deck's wrdata file: time, VIN at the pin and VOUT."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # check the header
    if lines[0] != COLUMNS:
        raise MeasurementError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(COLUMNS)!r}")

    # parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} time points, expected at least {MIN_ROWS}")
    time, vin, vout = data.T
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, vin, vout


def regulated_level(time, vout):
    """Mean VOUT over the settled start of the record."""
    window = vout[time <= time[0] + SETTLED_S]
    if len(window) < 2 or time[-1] <= time[0] + SETTLED_S:
        raise MeasurementError(f"the record is shorter than its {SETTLED_S * 1e6:.0f} us settled start")
    level = float(np.mean(window))
    if level < MIN_LEVEL_V:
        raise MeasurementError(f"VOUT is {level:.4g} V at the start, not regulating")
    spread = float(np.max(window) - np.min(window))
    if spread > SETTLED_SPREAD * level:
        raise MeasurementError(f"VOUT moves by {spread * 1000:.1f} mV over the first {SETTLED_S * 1e6:.0f} us, not settled")
    return level


def crossings(time, values, level):
    """Interpolated crossings of a level as (time, direction, index, share).

    direction is -1 falling and +1 rising; the crossing lies between samples
    index and index + 1, a share of the way along.
    """
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (values[index] - level) / (values[index] - values[index + 1])
        moment = time[index] + share * (time[index + 1] - time[index])
        found.append((float(moment), 1 if above[index + 1] else -1, int(index), float(share)))
    return found


def value_at(values, crossing):
    """Another signal at the moment of a crossing, interpolated alike."""
    _, _, index, share = crossing
    return float(values[index] + share * (values[index + 1] - values[index]))


def passages(time, values, low, high):
    """Every full passage between the low and the high level.

    Returns (direction, end, duration, points) for each, timed from the last
    exit from one level to the entry into the other at end; points counts
    the samples strictly inside.
    """
    found = []
    zone = "high" if values[0] >= high else "low" if values[0] <= low else None
    exit_time = None
    exit_index = None
    for index in range(1, len(values)):
        previous = values[index - 1]
        value = values[index]
        step = time[index] - time[index - 1]

        # take the levels in the order that the signal meets them
        levels = [("high", high), ("low", low)]
        if value > previous:
            levels.reverse()
        for name, level in levels:
            was_in = previous >= level if name == "high" else previous <= level
            is_in = value >= level if name == "high" else value <= level
            if was_in == is_in:
                continue
            moment = time[index - 1] + (previous - level) / (previous - value) * step
            if is_in:
                if zone is not None and zone != name and exit_time is not None:
                    direction = 1 if name == "high" else -1
                    found.append((direction, moment, moment - exit_time, index - exit_index))
                zone = name
                exit_time = None
            elif zone == name:
                exit_time = moment
                exit_index = index
    return found


def turning_point(time, vin):
    """Middle of the hold at the lowest VIN, which ends the way down."""
    lowest = float(np.min(vin))
    if vin[0] - lowest < MIN_DIP_V:
        raise MeasurementError(f"VIN falls only {(vin[0] - lowest) * 1000:.0f} mV from its start, the ramp is missing")
    if abs(vin[-1] - vin[0]) > RETURN_TOLERANCE_V:
        raise MeasurementError(f"the record ends at VIN {vin[-1]:.4g} V, before the supply returned to {vin[0]:.4g} V")
    hold = np.nonzero(vin <= lowest + HOLD_BAND_V)[0]
    return 0.5 * (time[hold[0]] + time[hold[-1]])


def measure(time, vin, vout):
    turn = turning_point(time, vin)
    level = regulated_level(time, vout)
    print(f"brownout: regulated level {level:.4f} V over the first {SETTLED_S * 1e6:.0f} us, "
          f"lowest VIN at {turn * 1e6:.0f} us", flush=True)

    # count falls through half on the way down and rises on the way up
    half = crossings(time, vout, HALF * level)
    if not half:
        raise MeasurementError(f"VOUT never crosses half of its {level:.4g} V level")
    falls = [entry for entry in half if entry[1] < 0 and entry[0] < turn]
    rises = [entry for entry in half if entry[1] > 0 and entry[0] > turn]
    if not falls:
        raise MeasurementError("VOUT never falls through half of its level on the way down")
    if not rises:
        raise MeasurementError("VOUT never rises through half of its level on the way up")

    # time the passages between 10% and 90%
    found = passages(time, vout, LOW * level, HIGH * level)
    for direction, _, duration, points in found:
        if points < MIN_PASSAGE_POINTS:
            way = "rise" if direction > 0 else "fall"
            raise MeasurementError(
                f"a {way} of {duration * 1e6:.3g} us holds {points} time points, fewer than {MIN_PASSAGE_POINTS}, "
                "so the step is too coarse to time it")
    downs = [duration for direction, end, duration, _ in found if direction < 0 and end < turn]
    ups = [duration for direction, end, duration, _ in found if direction > 0 and end > turn]
    if not downs:
        raise MeasurementError("VOUT never falls from 90% to 10% of its level on the way down")
    if not ups:
        raise MeasurementError("VOUT never rises from 10% to 90% of its level on the way up")
    print(f"brownout: {len(falls)} falls through half on the way down, {len(rises)} rises on the way up, "
          f"{len(downs)} and {len(ups)} passages between 10% and 90%", flush=True)

    return {
        "vin_cutoff_v": value_at(vin, falls[0]),
        "vin_release_v": value_at(vin, rises[-1]),
        "crossings_down": len(falls),
        "crossings_up": len(rises),
        "fall_us": max(downs) * 1e6,
        "rise_us": max(ups) * 1e6,
    }


def main(argv):
    if len(argv) > 1:
        directory = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        directory = os.environ["SIGNOFF_DIR"]
    else:
        print("brownout: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    path = os.path.join(directory, DATA_FILE)
    print(f"brownout: reading {path}", flush=True)
    try:
        figures = measure(*read_record(path))
    except MeasurementError as error:
        print(f"brownout: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
