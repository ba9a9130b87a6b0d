# Trimmed output bench

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.trim import FIRST_CODE, LAST_CODE, MEASURED_CODE, UNITS_BELOW_TAP0, pick_code  # noqa: E402

TARGET_VOLTS = 1.2
TRIM_TEMP = 25.0
TRIM_VIN = 2.5
TRIM_LOAD = 1e-3
SETTLE_LIMIT = 20e-6

SWEEP_VIN = [round(1.6 + 0.1 * step, 1) for step in range(21)]
SWEEP_LOAD = [round(0.5e-3 * step, 7) for step in range(21)]
FIXED_VIN = (1.6, 2.5, 3.6)
FIXED_LOAD = (0.0, 1e-3, 10e-3)

# The sign-off sweep holds the corners and the middle of the VIN and load ranges. The dense sweep
# (TRIMMED_SWEEP=dense, make trimmed_dense) walks every 0.1 V and 0.5 mA and shows where the worst
# point lies; the design notes give how far the two worst points lie apart.
# The walk starts at the start-up's own point, 2.5 V and 1 mA, which is measured at the end of the
# start-up without a move.
SIGNOFF_POINTS = [
    (2.5, 1e-3), (2.5, 0.0), (1.6, 0.0), (1.6, 1e-3), (1.6, 10e-3), (2.5, 10e-3),
    (3.6, 10e-3), (3.6, 1e-3), (3.6, 0.0),
]
SWEEPS = ("signoff", "dense")

# Hold every sweep point as a plateau of one transient instead of a DC sweep. The whole circuit's
# operating point needs minutes of source stepping, and DC continuation stopped 40 uV short of it.
# VIN follows this schedule at every corner, so the corner's vdd is not used.
# VOUT is within 0.3 uV of its 100 us level 20 us after the start-up ramp.
START_RAMP = 20e-6
START_END = 40e-6
# The load comes on after the ramp, so it never drives the held output below VSS; at -0.75 V it
# stopped the start-up with timestep too small at the release.
LOAD_RISE = 2e-6
HOLD = 6e-6
# The sign-off sweep moves VIN at 0.4 V/us and the load at 2 mA/us between plateaus. The dense
# sweep's 6 us holds left 6 of 60 samples at 85 C moving by 22 to 30 uV at that pace, so it keeps
# 0.1 V/us and 0.5 mA/us.
EDGE = {"signoff": 0.25e-6, "dense": 1e-6}
# The sign-off sweep reaches its no-load points by steps of 1 mA, after which VOUT still moved by
# 21 uV on one mismatch sample after 6 us, so those plateaus are held twice as long.
NO_LOAD_HOLD = {"signoff": 12e-6, "dense": HOLD}
WINDOW = 1e-6
SETTLE_LOOKBACK = 3e-6

# Keep the time step at 0.2 us. At 1 us the start-up ramp stopped with timestep too small.
TIME_STEP = "0.2u"

VIN_STEP = 0.1
LOAD_STEP = 0.5e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FAULTS = re.compile(r"error|timestep too small|aborted|no simulations run|fatal", re.IGNORECASE)
TEMP_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class BenchError(Exception):
    pass


def sweep_schedule(kind="signoff"):
    """Sweep points as (VIN, load) in the order they are driven."""
    if kind == "signoff":
        return list(SIGNOFF_POINTS)
    if kind != "dense":
        raise BenchError(f"unknown sweep {kind!r}, expected one of {', '.join(SWEEPS)}")
    vin_up = list(SWEEP_VIN)
    vin_down = list(reversed(SWEEP_VIN))
    load_up = list(SWEEP_LOAD)
    load_down = list(reversed(SWEEP_LOAD))
    low, mid, high = FIXED_VIN
    none, light, full = FIXED_LOAD

    # walk the range without large jumps
    points = [(vin, none) for vin in vin_up]
    points += [(high, load) for load in load_up]
    points += [(vin, full) for vin in vin_down]
    points += [(low, load) for load in load_down]
    points += [(mid, load) for load in load_up]
    points += [(vin, light) for vin in vin_up]

    # drop repeats of the point just before
    unique = [points[0]]
    for point in points[1:]:
        if point != unique[-1]:
            unique.append(point)
    return unique


def waveforms(schedule, no_load_hold=HOLD, edge=EDGE["signoff"]):
    """PWL corners of VIN and load, and the end time of every plateau."""
    vin_corners = [(0.0, 0.0), (START_RAMP, TRIM_VIN)]
    load_corners = [(0.0, 0.0), (START_RAMP, 0.0), (START_RAMP + LOAD_RISE, TRIM_LOAD)]
    ends = []
    now = START_END
    vin, load = TRIM_VIN, TRIM_LOAD

    # ramp at a fixed slew between plateaus
    for next_vin, next_load in schedule:
        # a point equal to the one before, or to the start-up's, is measured where it stands
        if (next_vin, next_load) == (vin, load):
            ends.append(now)
            continue
        steps = max(abs(next_vin - vin) / VIN_STEP, abs(next_load - load) / LOAD_STEP, 1.0)
        vin_corners.append((now, vin))
        load_corners.append((now, load))
        now += edge * math.ceil(steps - 1e-9)
        vin_corners.append((now, next_vin))
        load_corners.append((now, next_load))
        now += no_load_hold if next_load == 0 else HOLD
        ends.append(now)
        vin, load = next_vin, next_load
    return vin_corners, load_corners, ends


def pwl(corners):
    return "pwl(" + " ".join(f"{time_point:.9g} {value:.9g}" for time_point, value in corners) + ")"


def netlist(header, cells, top, schedule, include_top, vcore, no_load_hold=HOLD, edge=EDGE["signoff"]):
    vin_corners, load_corners, _ = waveforms(schedule, no_load_hold, edge)
    lines = [
        "* sieldo trimmed output",
        f".include {header}",
        f".include {cells}",
    ]
    if include_top:
        lines.append(f".include {top}")
    lines += [
        "",
        "* supply and inputs through their source impedances",
        f"vin vin_src 0 {pwl(vin_corners)}",
        "rin vin_src vin 0.5",
        "vref ref_src 0 0.8",
        "rref ref_src ref 1k",
        "iib vin ibias 2u",
        "rib vin ibias 100meg",
        "",
        "* trim pins at code 16, one source each for alter",
        f"vtrim4 trim4_src 0 {vcore:.9g}",
        "rt4 trim4_src trim4 1k",
    ]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit} trim{bit}_src 0 0", f"rt{bit} trim{bit}_src trim{bit} 1k"]
    lines += [
        "",
        "xdut vin 0 vout ref ibias trim0 trim1 trim2 trim3 trim4 sieldo",
        "",
        "* core load",
        f"iload vout 0 {pwl(load_corners)}",
        "",
    ]
    return "\n".join(lines)


def trim_levels(code, vcore):
    """TRIM0 to TRIM4 levels of a code."""
    return [vcore if (code >> bit) & 1 else 0.0 for bit in range(5)]


def trim_settle_lines():
    # Take V16 from the last time point, because meas rounds to 7 digits.
    return [
        f"option temp={TRIM_TEMP:g}",
        f"tran {TIME_STEP} {START_END:.9g}",
        "let v16_final = v(vout)[length(v(vout)) - 1]",
        f"meas tran v16_before avg v(vout) from={START_END - SETTLE_LOOKBACK - WINDOW:.9g} to={START_END - SETTLE_LOOKBACK:.9g}",
        "print v16_final v16_before",
    ]


def pick_lines(vcore, target=TARGET_VOLTS):
    """ngspice lines that pick the code from v16_final and set the TRIM sources to it.

    They take the code whose predicted output, V16 (UNITS - 16) / (UNITS - k), lies nearest the
    target, the lower one on a tie, as model/trim.pick_code does; the bench checks the two agree.
    The predicted output rises with k, so the nearest code is one of the two around the ideal one.
    """
    scale = UNITS_BELOW_TAP0 - MEASURED_CODE
    return [
        f"let ideal_code = {UNITS_BELOW_TAP0} - v16_final * {scale} / {target:.9g}",
        "let low_code = floor(ideal_code)",
        f"if low_code < {FIRST_CODE}",
        f"  let low_code = {FIRST_CODE}",
        "end",
        f"if low_code > {LAST_CODE - 1}",
        f"  let low_code = {LAST_CODE - 1}",
        "end",
        f"let low_error = abs(v16_final * {scale} / ({UNITS_BELOW_TAP0} - low_code) - {target:.9g})",
        f"let high_error = abs(v16_final * {scale} / ({UNITS_BELOW_TAP0} - low_code - 1) - {target:.9g})",
        "let picked_code = low_code",
        "if high_error < low_error",
        "  let picked_code = low_code + 1",
        "end",
        "print picked_code",
        # TRIM0 is the lowest bit
        "let code_rest = picked_code",
        *[line for bit in range(5) for line in (
            f"let trim_level = (code_rest - 2 * floor(code_rest / 2)) * {vcore:.9g}",
            f"alter vtrim{bit} dc = trim_level",
            "let code_rest = floor(code_rest / 2)",
        )],
    ]


def control(vcore, temp, schedule, no_load_hold=HOLD, edge=EDGE["signoff"]):
    """One ngspice run: code 16 at 25 C, the code picked from it, then the sweep at the run's temperature.

    Both analyses run in one process, so the sweep sees the mismatch draw that was trimmed.
    """
    _, _, ends = waveforms(schedule, no_load_hold, edge)
    lines = [".control", "set numdgt=12", "save v(vout)"]

    # code 16 at 25 C
    lines += trim_settle_lines()

    # apply the picked code and the run's temperature
    lines += pick_lines(vcore)
    lines.append(f"option temp={temp:g}")
    lines.append(f"tran {TIME_STEP} {ends[-1]:.9g}")

    # measure every plateau and its settling
    names = []
    for index, end in enumerate(ends):
        lines.append(f"meas tran sweep_{index:03d} avg v(vout) from={end - WINDOW:.9g} to={end:.9g}")
        lines.append(f"meas tran before_{index:03d} avg v(vout) from={end - SETTLE_LOOKBACK - WINDOW:.9g} "
                     f"to={end - SETTLE_LOOKBACK:.9g}")
        names += [f"sweep_{index:03d}", f"before_{index:03d}"]
    for first in range(0, len(names), 20):
        lines.append("print " + " ".join(names[first:first + 20]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_values(text, names):
    """Values printed by ngspice as 'name = number', each exactly once."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in wanted:
            continue
        name, value = fields[0], fields[2]
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing from the ngspice output: {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found


def check_log(text, expected_temps):
    """Fail on any ngspice error, and return the temperature of every analysis."""
    for line in text.splitlines():
        if LOG_FAULTS.search(line):
            raise BenchError(f"ngspice reported: {line.strip()}")
    temps = [float(value) for value in TEMP_LINE.findall(text)]
    if len(temps) != len(expected_temps) or any(abs(a - b) > 1e-6 for a, b in zip(temps, expected_temps)):
        raise BenchError(f"analyses ran at {temps} C, expected {list(expected_temps)} C")
    return temps


def check_settled(pairs, limit=SETTLE_LIMIT):
    """Largest change over the settling look-back; fails above the limit."""
    if not pairs:
        raise BenchError("no plateau to check for settling")
    worst = max(abs(final - before) for final, before in pairs)
    if worst > limit:
        raise BenchError(f"output still moving by {worst * 1e6:.1f} uV at a plateau end (limit {limit * 1e6:.0f} uV)")
    return worst


def check_code(printed, v16):
    """The code that the ngspice lines applied, against the trim procedure's pick from the same V16."""
    if printed != round(printed):
        raise BenchError(f"ngspice picked a code that is no whole number: {printed!r}")
    result = pick_code(v16)
    if int(round(printed)) != result.code:
        raise BenchError(f"ngspice applied code {int(round(printed))}, the trim procedure picks code {result.code} "
                         f"from V16 {v16:.9f} V")
    return result


def worst_point(points, target=TARGET_VOLTS):
    """(error in %, VIN, load) of the point farthest from the target."""
    if not points:
        raise BenchError("the sweep has no points")
    worst = None
    for vin, load, vout in points:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (vin, load, vout)):
            raise BenchError(f"garbled sweep point: {(vin, load, vout)!r}")
        error = abs(vout - target) / target * 100
        if worst is None or error > worst[0]:
            worst = (error, vin, load)
    return worst


def sweep_kind():
    kind = os.environ.get("TRIMMED_SWEEP", "").strip() or "signoff"
    if kind not in SWEEPS:
        raise BenchError(f"TRIMMED_SWEEP is {kind!r}, expected one of {', '.join(SWEEPS)}")
    return kind


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VCORE"):
        value = os.environ.get(key, "").strip()
        if not value:
            raise BenchError(f"{key} is not set; run this bench through signoff")
        values[key] = value
    for key in ("SIGNOFF_TEMP", "SIGNOFF_VCORE"):
        if not re.fullmatch(NUMBER, values[key]):
            raise BenchError(f"{key} is not a number: {values[key]!r}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} names no file: {values[key]}")
    return values


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    print(f"{name}: ngspice used {cpu:.1f} s of CPU, log in {log}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    return log.read_text(errors="replace")


def header_temp(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    return match.group(1) if match else "none"


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    cells = Path(env["SIGNOFF_NETLIST"])
    top = ROOT / "cells" / "sieldo.spice"
    temp = float(env["SIGNOFF_TEMP"])
    vcore = float(env["SIGNOFF_VCORE"])
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, run temperature {temp:g} C, "
          f"header .temp {header_temp(header)}, vcore {vcore:g} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
          flush=True)

    # include the top cell unless the netlist already has it
    include_top = not re.search(r"^\s*\.subckt\s+sieldo\s", cells.read_text(), re.MULTILINE | re.IGNORECASE)
    kind = sweep_kind()
    schedule = sweep_schedule(kind)
    print(f"{kind} sweep of {len(schedule)} plateaus", flush=True)
    circuit = netlist(header, cells, top, schedule, include_top, vcore, NO_LOAD_HOLD[kind], EDGE[kind])

    # code 16 at 25 C, 2.5 V, 1 mA, the code picked from it, then the sweep at the run's temperature
    print(f"code {MEASURED_CODE} at {TRIM_TEMP:g} C, {TRIM_VIN} V, {TRIM_LOAD * 1e3:g} mA, then the picked code over "
          f"{len(schedule)} plateaus at {temp:g} C", flush=True)
    text = run_ngspice(circuit + control(vcore, temp, schedule, NO_LOAD_HOLD[kind], EDGE[kind]), folder, "trimmed")
    temps = check_log(text, [TRIM_TEMP, temp])
    print(f"analyses at {temps[0]:g} C and {temps[1]:g} C", flush=True)
    values = parse_values(text, ["v16_final", "v16_before", "picked_code"])
    check_settled([(values["v16_final"], values["v16_before"])])
    v16 = values["v16_final"]
    result = check_code(values["picked_code"], v16)
    print(result.message, flush=True)
    if result.clamped:
        print(f"note: {result.message}", flush=True)

    names = [f"{prefix}_{index:03d}" for index in range(len(schedule)) for prefix in ("sweep", "before")]
    sweep = parse_values(text, names)
    settled = check_settled([(sweep[f"sweep_{index:03d}"], sweep[f"before_{index:03d}"])
                             for index in range(len(schedule))])
    print(f"every plateau settled within {settled * 1e6:.1f} uV", flush=True)
    points = [(vin, load, sweep[f"sweep_{index:03d}"]) for index, (vin, load) in enumerate(schedule)]
    error, worst_vin, worst_load = worst_point(points)

    # figures
    print(f"trim_code = {result.code}")
    print(f"v16 = {v16:.9f}")
    print(f"vout_error_pct = {error:.5f}")
    print(f"worst_vin = {worst_vin:.2f}")
    print(f"worst_load_ma = {worst_load * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"trimmed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
