"""Trim figures post script"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_figures.py"
CASES = ROOT / "tests" / "cases" / "trim_figures"

spec = importlib.util.spec_from_file_location("trim_figures", SCRIPT)
trim_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_figures)


def figures_of(case):
    print(f"case {case}")
    return trim_figures.trim_figures(trim_figures.read_codes(CASES / case / "trim_vout.txt"))


def run_script(run_dir):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# ideal divider, VOUT = 0.8 V x 600 / (416 - k)
def test_ideal_divider():
    figures = figures_of("ideal_divider")
    assert figures["range_up_pct"] == pytest.approx(3.8961, abs=1e-3)
    assert figures["range_down_pct"] == pytest.approx(3.8462, abs=1e-3)
    assert figures["max_step_pct"] == pytest.approx(0.25974, abs=1e-4)
    assert figures["max_step_code"] == 30


def test_largest_step_first():
    figures = figures_of("step_first")
    assert figures["max_step_pct"] == pytest.approx(1.0453, abs=1e-3)
    assert figures["max_step_code"] == 0
    assert figures["range_up_pct"] == pytest.approx(3.1315, abs=1e-3)
    assert figures["range_down_pct"] == pytest.approx(4.1336, abs=1e-3)


def test_largest_step_last():
    figures = figures_of("step_last")
    assert figures["max_step_pct"] == pytest.approx(0.97166, abs=1e-3)
    assert figures["max_step_code"] == 30
    assert figures["range_up_pct"] == pytest.approx(3.9167, abs=1e-3)
    assert figures["range_down_pct"] == pytest.approx(3.3333, abs=1e-3)


# a step down of 8 mV at code 19 among steps up of 1 mV
def test_step_down_counts_by_size():
    figures = figures_of("non_monotonic")
    assert figures["max_step_pct"] == pytest.approx(0.66500, abs=1e-3)
    assert figures["max_step_code"] == 19


# a selector wired backwards must read as negative range, never as range
def test_reversed_codes_give_negative_range():
    figures = figures_of("reversed")
    assert figures["range_up_pct"] == pytest.approx(-3.6058, abs=1e-3)
    assert figures["range_down_pct"] == pytest.approx(-4.1558, abs=1e-3)


def test_fewer_codes_fail():
    with pytest.raises(trim_figures.TrimDataError, match="31 codes, expected 32"):
        figures_of("short")


def test_garbled_line_fails():
    with pytest.raises(trim_figures.TrimDataError, match=":18: not a number"):
        figures_of("garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(trim_figures.TrimDataError, match="is missing"):
        trim_figures.read_codes(tmp_path / "trim_vout.txt")


def test_short_list_fails():
    with pytest.raises(trim_figures.TrimDataError, match="expected 32"):
        trim_figures.trim_figures([1.2] * 31)


# script as signoff runs it
def test_script_prints_figures():
    result = run_script(CASES / "ideal_divider")
    print(result.stdout)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(lines["range_up_pct"]) == pytest.approx(3.8961, abs=1e-3)
    assert float(lines["range_down_pct"]) == pytest.approx(3.8462, abs=1e-3)
    assert float(lines["max_step_pct"]) == pytest.approx(0.25974, abs=1e-4)


def test_script_fails_on_empty_run_folder(tmp_path):
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert " = " not in result.stdout


def test_script_fails_on_garbled_file():
    result = run_script(CASES / "garbled")
    print(result.stderr)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert " = " not in result.stdout


def test_script_fails_without_run_folder():
    result = run_script(None)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
