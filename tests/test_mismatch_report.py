# Mismatch listing tests

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "tests" / "cases" / "mismatch" / "runs"

spec = importlib.util.spec_from_file_location("mismatch_report", ROOT / "mismatch" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def test_listing_marks_every_miss():
    print("four samples: one clean, one failed run, one clamped and over 1%, one failed model run")
    samples = report.collect(BUILD, 4)
    assert [bool(sample.misses) for sample in samples] == [False, True, True, True]
    assert "failed: trimmed: ngspice reported: timestep too small" in samples[1].misses[0]
    assert any("1.200% at 85 C" in miss for miss in samples[2].misses)
    assert any("clamped" in miss for miss in samples[2].misses)
    assert "model run failed" in samples[3].misses[0]


def test_worst_is_picked_from_either_temperature():
    print("sample 1 is worst at 85 C, sample 4 at -20 C")
    samples = report.collect(BUILD, 4)
    assert report.worst_of(samples[0].trimmed) == (0.35117, "85", 1.6, 10.0)
    assert report.worst_of(samples[3].trimmed) == (0.6, "-20", 3.6, 5.0)


def test_rendered_listing_names_runs_spread_and_worst():
    print("rendering the four samples")
    text = report.render(BUILD, report.collect(BUILD, 4))
    assert "commit 864b39b with uncommitted changes to Makefile, exit code 1" in text
    assert "--samples 4" in text
    assert "1.200% (sample 3, 85 C, VIN 1.6 V, 10.0 mA)" in text
    assert "3 of 4 samples missed" in text
    assert "3.0 uV over 3 samples" in text
    assert "25.693 mV" in text


def test_a_sample_without_a_folder_is_a_miss():
    print("asking for five samples where four ran")
    samples = report.collect(BUILD, 5)
    assert any("no run folder" in miss for miss in samples[4].misses)


def test_missing_build_folder_fails(tmp_path):
    print("reading an empty folder")
    with pytest.raises(report.ReportError, match="missing"):
        report.collect(tmp_path, 4)


def test_garbled_figure_fails(tmp_path):
    print("a v16 that is not a number")
    shutil.copytree(BUILD, tmp_path / "runs")
    log = tmp_path / "runs" / "trimmed" / "spec" / "trimmed" / "typical_temp_85_sample_1" / "command.log"
    log.write_text(log.read_text().replace("v16 = 1.203070208", "v16 = 1.2O3"))
    with pytest.raises(report.ReportError, match="v16 is not a number"):
        report.collect(tmp_path / "runs", 4)


def test_missing_commit_record_fails(tmp_path):
    print("a run with no commit record")
    shutil.copytree(BUILD, tmp_path / "runs")
    (tmp_path / "runs" / "model.commit").unlink()
    with pytest.raises(report.ReportError, match="model.commit is missing"):
        report.render(tmp_path / "runs", report.collect(tmp_path / "runs", 4))


def test_bad_sample_count_exits_with_two():
    print("sample count 'ten'")
    done = subprocess.run([sys.executable, str(ROOT / "mismatch" / "report.py"), str(BUILD), "ten"],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "whole number" in done.stderr
