#!/usr/bin/env python3
# Loop phase margin from Tian's probe

import math
import os
import re
import sys

import numpy as np

CASES_FILE = "tian_cases.txt"
CASE_NAME = re.compile(r"[a-z][a-z0-9_]*")
VOLTAGE_COLUMNS = ("v(gate_amp)", "v(gate)")
CURRENT_COLUMNS = ("i(vprobe)",)
MIN_POINTS_PER_DECADE = 20
INJECTION_TOLERANCE = 1e-6
RISE_TOLERANCE_DEG = 5.0
NOMINAL_OUTPUT_V = 1.2
OUTPUT_WINDOW = 0.1
LOW_FREQUENCY_PHASE_LIMIT_DEG = 20.0


class MeasurementError(Exception):
    pass


def read_sweep(path, columns):
    """Read a wrdata file with one frequency column and complex vectors."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # check the header against the expected vectors
    expected = ["frequency"] + [name for name in columns for _ in range(2)]
    if lines[0] != expected:
        raise MeasurementError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(expected)!r}")

    # parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number") from None
    data = np.array(rows)
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")

    # check the frequency grid
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not positive and rising")
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < MIN_POINTS_PER_DECADE * decades:
        raise MeasurementError(f"{path}: fewer than {MIN_POINTS_PER_DECADE} points per decade")

    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(columns))]
    return frequency, vectors


def read_cases(directory):
    """Read the case names that the deck listed, in its order."""
    path = os.path.join(directory, CASES_FILE)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        cases = handle.read().split()
    if not cases:
        raise MeasurementError(f"{path} lists no case")
    for case in cases:
        if not CASE_NAME.fullmatch(case):
            raise MeasurementError(f"{path}: {case!r} is not a case name")
    repeated = sorted({case for case in cases if cases.count(case) > 1})
    if repeated:
        raise MeasurementError(f"{path}: {' '.join(repeated)} listed twice")
    return cases


def read_operating_point(path, name):
    """Read the 'name = value' line that the deck printed at the operating point."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 3 or fields[0] != name or fields[1] != "=":
        raise MeasurementError(f"{path}: expected one line '{name} = value'")
    try:
        value = float(fields[2])
    except ValueError:
        raise MeasurementError(f"{path}: {fields[2]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is not finite")
    return value


def return_ratio(v_amp, v_pass, i_probe):
    """Middlebrook's double-injection return ratio at the probe.

    v_amp and v_pass are the probe's two sides with 1 V injected in series
    (v_amp - v_pass = 1), i_probe is the current from the amplifier side
    into the pass side with 1 A injected into the pass side.
    """
    voltage_ratio = -v_amp / v_pass
    current_ratio = -i_probe / (i_probe + 1.0)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def unity_crossings(frequency, magnitude):
    """Frequencies where |T| passes through 1, interpolated in log-log."""
    crossings = []
    level = np.log(magnitude)
    for k in range(len(frequency) - 1):
        if level[k] == 0.0:
            crossings.append((k, frequency[k]))
        elif level[k] * level[k + 1] < 0.0:
            share = level[k] / (level[k] - level[k + 1])
            crossing = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
            crossings.append((k, crossing))
    return crossings


def phase_margin(frequency, ratio, label="loop"):
    """Phase margin and unity-gain frequency of a negative-feedback return ratio.

    Returns (margin_deg, ugf_hz, notes). A negative margin marks a loop
    that failed a sanity check, and the notes say which.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    if not np.all(magnitude > 0):
        raise MeasurementError(f"{label}: return ratio is zero at some frequency")
    if magnitude[0] < 1.0:
        raise MeasurementError(f"{label}: |T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity at low frequency")
    crossings = unity_crossings(frequency, magnitude)
    if not crossings:
        raise MeasurementError(f"{label}: |T| never crosses unity up to {frequency[-1]:.3g} Hz")
    if magnitude[-1] >= 1.0:
        raise MeasurementError(f"{label}: |T| is back above unity at {frequency[-1]:.3g} Hz, the end of the sweep")

    # unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = phase[0]
    log_frequency = np.log(frequency)

    # take the margin at every crossing, the first one gives the UGF
    margins = []
    for index, crossing in crossings:
        crossing_phase = np.interp(math.log(crossing), log_frequency[index:index + 2], phase[index:index + 2])
        margins.append(180.0 - (start - crossing_phase))
    margin = min(margins)
    ugf = crossings[0][1]
    notes = []

    # reject a loop that is not negative feedback at the start of the sweep
    if abs(start) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        notes.append(f"{label}: phase is {start:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback there")
        margin = min(margin, -abs(start))

    # reject a phase that climbs above its start, the mark of a right-half-plane pole
    last = crossings[-1][0] + 1
    rise = float(np.max(phase[:last + 1] - start))
    if rise > RISE_TOLERANCE_DEG:
        notes.append(f"{label}: phase rises {rise:.1f} deg above its low-frequency value below crossover")
        margin = min(margin, -rise)

    return margin, ugf, notes


def measure(directory, case):
    voltage_path = os.path.join(directory, f"tian_{case}_voltage.dat")
    current_path = os.path.join(directory, f"tian_{case}_current.dat")
    operating_path = os.path.join(directory, f"tian_{case}_op.txt")
    print(f"phase_margin: reading the {case} runs in {directory}", flush=True)

    # check that the operating point is the regulating one
    output = read_operating_point(operating_path, f"vout_{case}")
    if abs(output - NOMINAL_OUTPUT_V) > OUTPUT_WINDOW * NOMINAL_OUTPUT_V:
        raise MeasurementError(f"{case}: VOUT is {output:.4g} V at the operating point, the loop is not regulating")

    frequency, (v_amp, v_pass) = read_sweep(voltage_path, VOLTAGE_COLUMNS)
    current_frequency, (i_probe,) = read_sweep(current_path, CURRENT_COLUMNS)

    # check that both runs share the grid and the voltage run holds 1 V across the probe
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9, atol=0):
        raise MeasurementError(f"{case}: voltage and current runs differ in frequency")
    error = float(np.max(np.abs(v_amp - v_pass - 1.0)))
    if error > INJECTION_TOLERANCE:
        raise MeasurementError(f"{case}: v(gate_amp) - v(gate) misses the 1 V injection by {error:.3g} V")

    return phase_margin(frequency, return_ratio(v_amp, v_pass, i_probe), label=case)


def main(argv):
    if len(argv) > 1:
        directory = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        directory = os.environ["SIGNOFF_DIR"]
    else:
        print("phase_margin: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # measure every case before printing, so a bad file prints no figure
    results = {}
    try:
        for case in read_cases(directory):
            results[case] = measure(directory, case)
    except MeasurementError as error:
        print(f"phase_margin: error: {error}", file=sys.stderr)
        return 1

    for case, (margin, ugf, notes) in results.items():
        for note in notes:
            print(f"phase_margin: {note}")
        print(f"pm_{case}_deg = {margin:.2f}")
        print(f"ugf_{case}_hz = {ugf:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
