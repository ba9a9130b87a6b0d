# Brown-out figures

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "brownout.py"
CASES = ROOT / "tests" / "cases" / "brownout"

spec = importlib.util.spec_from_file_location("brownout", SCRIPT)
brownout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(brownout)

LEVEL = 1.19
STEP = 0.1e-6
CELL_OHMS = 5.0
LOAD_OHMS = 120.0
SOURCE = ([0.0, 250e-6, 2.25e-3, 2.45e-3, 4.45e-3, 4.6e-3], [2.0, 2.0, 1.2, 1.2, 2.0, 2.0])


def source_at(moment):
    return float(np.interp(moment, *SOURCE))


def record(vout_points, end=4.6e-3):
    """The deck's ramp with VOUT through the given (time, fraction of LEVEL) points.

    VIN at the pin is the source less the load's drop across the cell.
    """
    time = np.arange(200e-6, end + STEP / 2, STEP)
    moments, fractions = zip(*vout_points)
    vout = LEVEL * np.interp(time, moments, fractions)
    vin = np.interp(time, *SOURCE) - CELL_OHMS * vout / LOAD_OHMS
    return time, vin, vout


def pin_at(moment):
    """VIN at the pin when VOUT is at half of LEVEL."""
    return source_at(moment) - CELL_OHMS * 0.5 * LEVEL / LOAD_OHMS


def write_record(directory, time, vin, vout):
    with open(directory / brownout.DATA_FILE, "w") as handle:
        handle.write("time v(vin) v(vout)\n")
        for row in zip(time, vin, vout):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_script(directory):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


# cut-off in 10 us at 1.400 ms, release in 20 us at 3.200 ms
CLEAN = [(0, 1), (1.400e-3, 1), (1.410e-3, 0), (3.200e-3, 0), (3.220e-3, 1), (4.6e-3, 1)]

# three falls on the way down, two rises on the way up
CHOPPING = [
    (0, 1), (1.400e-3, 1), (1.402e-3, 0), (1.420e-3, 0), (1.424e-3, 1), (1.440e-3, 1), (1.442e-3, 0),
    (1.460e-3, 0), (1.464e-3, 1), (1.480e-3, 1), (1.482e-3, 0),
    (3.200e-3, 0), (3.204e-3, 1), (3.220e-3, 1), (3.222e-3, 0), (3.240e-3, 0), (3.244e-3, 1), (4.6e-3, 1),
]

# VOUT slides to nothing over 250 us and back over 125 us
SLIDE = [(0, 1), (1.400e-3, 1), (1.650e-3, 0), (3.100e-3, 0), (3.225e-3, 1), (4.6e-3, 1)]


def chopped(first_fall, second_fall, first_rise, second_rise):
    """Two falls on the way down and two rises on the way up, each 0 to 100% in the time given."""
    down = 1.400e-3
    up = 3.100e-3
    return [
        (0, 1), (down, 1), (down + first_fall, 0), (down + 60e-6, 0), (down + 62e-6, 1),
        (down + 100e-6, 1), (down + 100e-6 + second_fall, 0),
        (up, 0), (up + first_rise, 1), (up + 60e-6, 1), (up + 62e-6, 0),
        (up + 100e-6, 0), (up + 100e-6 + second_rise, 1), (4.6e-3, 1),
    ]


def test_clean_cut_off_and_release():
    figures = brownout.measure(*record(CLEAN))
    assert figures["vin_cutoff_v"] == pytest.approx(pin_at(1.405e-3), abs=1e-4)
    assert figures["vin_release_v"] == pytest.approx(pin_at(3.210e-3), abs=1e-4)
    assert figures["vin_cutoff_v"] == pytest.approx(1.5130, abs=1e-3)
    assert figures["vin_release_v"] == pytest.approx(1.4792, abs=1e-3)
    assert figures["crossings_down"] == 1
    assert figures["crossings_up"] == 1
    assert figures["fall_us"] == pytest.approx(8.0, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(16.0, rel=1e-3)


def test_script_prints_the_figures(tmp_path):
    write_record(tmp_path, *record(CLEAN))
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = printed(result.stdout)
    assert sorted(figures) == sorted(
        ["vin_cutoff_v", "vin_release_v", "crossings_down", "crossings_up", "fall_us", "rise_us"])
    assert figures["fall_us"] == pytest.approx(8.0, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(16.0, rel=1e-3)
    assert figures["vin_cutoff_v"] == pytest.approx(pin_at(1.405e-3), abs=1e-4)


def test_regulated_level_from_the_start():
    time, vin, vout = record(CLEAN)
    assert brownout.regulated_level(time, vout) == pytest.approx(LEVEL, abs=1e-9)


def test_chopping_counts():
    figures = brownout.measure(*record(CHOPPING))
    assert figures["crossings_down"] == 3
    assert figures["crossings_up"] == 2
    assert figures["vin_cutoff_v"] == pytest.approx(pin_at(1.401e-3), abs=1e-4)
    assert figures["vin_release_v"] == pytest.approx(pin_at(3.242e-3), abs=1e-4)
    assert figures["fall_us"] == pytest.approx(1.6, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(3.2, rel=1e-3)


def test_slow_slide():
    figures = brownout.measure(*record(SLIDE))
    assert figures["crossings_down"] == 1
    assert figures["crossings_up"] == 1
    assert figures["fall_us"] == pytest.approx(200.0, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vin_cutoff_v"] == pytest.approx(pin_at(1.525e-3), abs=1e-4)


# the longest passage first on the way down and last on the way up, then the other way round
@pytest.mark.parametrize("times, fall_us, rise_us", [
    ((20e-6, 5e-6, 10e-6, 25e-6), 16.0, 20.0),
    ((5e-6, 20e-6, 25e-6, 10e-6), 16.0, 20.0),
])
def test_longest_passage(times, fall_us, rise_us):
    print(f"passages {times}")
    figures = brownout.measure(*record(chopped(*times)))
    assert figures["crossings_down"] == 2
    assert figures["crossings_up"] == 2
    assert figures["fall_us"] == pytest.approx(fall_us, rel=1e-3)
    assert figures["rise_us"] == pytest.approx(rise_us, rel=1e-3)


# a fall not reaching 10% is no passage
def test_partial_dip_is_no_passage():
    points = [(0, 1), (1.200e-3, 1), (1.250e-3, 0.3), (1.300e-3, 1)] + CLEAN[1:]
    figures = brownout.measure(*record(points))
    assert figures["crossings_down"] == 2
    assert figures["vin_cutoff_v"] == pytest.approx(pin_at(1.200e-3 + 50e-6 * 0.5 / 0.7), abs=1e-4)
    assert figures["fall_us"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("empty.dat", "is empty"),
    ("garbled_text.dat", "not a number"),
    ("short_row.dat", "2 fields"),
    ("nan_value.dat", "not finite"),
    ("swapped_header.dat", "header"),
    ("few_rows.dat", "time points"),
])
def test_bad_file_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / brownout.DATA_FILE)
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_no_run_folder_fails():
    result = run_script(None)
    assert result.returncode != 0


@pytest.mark.parametrize("points, message", [
    ([(0, 1), (4.6e-3, 1)], "never crosses"),
    (CLEAN[:4] + [(4.6e-3, 0)], "never rises"),
    ([(0, 1), (2.4e-3, 1), (2.45e-3, 0), (3.200e-3, 0), (3.220e-3, 1), (4.6e-3, 1)], "never falls"),
    ([(0, 0.2), (4.6e-3, 0.2)], "not regulating"),
    ([(0, 0.6), (240e-6, 1)] + CLEAN[1:], "not settled"),
])
def test_bad_waveform_fails(tmp_path, points, message):
    write_record(tmp_path, *record(points))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr


def test_record_cut_short_fails(tmp_path):
    write_record(tmp_path, *record(CLEAN, end=3.0e-3))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "before the supply returned" in result.stderr


def test_coarse_step_fails():
    time, vin, vout = record(CLEAN)
    keep = (time < 1.399e-3) | (time > 1.412e-3) | np.isclose(time, 1.4055e-3)
    with pytest.raises(brownout.MeasurementError, match="too coarse"):
        brownout.measure(time[keep], vin[keep], vout[keep])
