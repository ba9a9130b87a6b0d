# Crossings report

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

import report  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_reads_figures(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ncrossing_pm_no_load,ss_hot_low,51.5,deg,extracted\n")
    print("reading one figure of 51.5 deg")
    assert report.read_values(path) == [("crossing_pm_no_load", "ss_hot_low", 51.5, "deg", "extracted")]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value\ncrossing_pm_no_load,ss_hot_low,51.5\n",
    "row,where,value,unit,netlist\ncrossing_pm_no_load,ss_hot_low,n/a,deg,extracted\n",
])
def test_garbled_input_fails(tmp_path, text):
    print(f"reading {text!r}")
    with pytest.raises(report.ReportError):
        report.read_values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("value, expected", [(44.9, "missed"), (45.1, "met")])
def test_min_limit(value, expected):
    assert report.status(value, {"min": 45}) == expected


@pytest.mark.parametrize("value, expected", [(40.1, "missed"), (39.9, "met"), (-80.0, "met")])
def test_max_limit(value, expected):
    assert report.status(value, {"max": 40}) == expected


def test_limit_text():
    assert report.limit_text({"min": 2}) == "at least 2"
    assert report.limit_text({"max": 0.5}) == "at most 0.5"
