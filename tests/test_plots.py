# Datasheet plot readers

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

NOISE_COLUMNS = ("frequency", "onoise_spectrum")


def fails(reader, *arguments, match):
    print(f"reading {arguments[0]}, expecting {match!r}")
    with pytest.raises(plots.PlotError, match=match):
        reader(*arguments)


# missing, empty and garbled files
def test_missing_table(tmp_path):
    fails(plots.read_table, tmp_path / "noise_spectrum.dat", NOISE_COLUMNS, match="is missing")


def test_missing_psr(tmp_path):
    fails(plots.read_psr, tmp_path / "psr_vout.dat", match="is missing")


def test_empty_table():
    fails(plots.read_table, CASES / "empty.dat", NOISE_COLUMNS, match="is empty")


def test_empty_psr():
    fails(plots.read_psr, CASES / "empty.dat", match="is empty")


def test_garbled_column():
    fails(plots.read_table, CASES / "garbled_column.dat", NOISE_COLUMNS, match=":4: onoise_spectrum is not a number")


def test_wrong_header():
    fails(plots.read_table, CASES / "garbled_column.dat", ("frequency", "inoise_spectrum"), match="header")


def test_short_row(tmp_path):
    path = tmp_path / "startup_10us.dat"
    path.write_text(" time v(vin) v(vout)\n 0 0 0\n 1e-6 0.25\n")
    fails(plots.read_table, path, ("time", "v(vin)", "v(vout)"), match=":3: 2 fields, the header has 3")


def test_falling_scale(tmp_path):
    path = tmp_path / "load_step.dat"
    path.write_text(" time v(vout)\n 0 1.2\n 2e-9 1.2\n 1e-9 1.2\n")
    fails(plots.read_table, path, ("time", "v(vout)"), match="not rising")


def test_span_short_of_band():
    frequency = np.logspace(1, 4, 61)
    with pytest.raises(plots.PlotError, match="the plot needs"):
        plots.require_span(frequency, *plots.NOISE_BAND, "noise_spectrum.dat")


# known answer, |v(vout)| of 0.01 with 1 V on VIN
def test_psr_sign():
    frequency, psr = plots.read_psr(CASES / "psr_40db.dat")
    print(f"psr from {frequency[0]:g} to {frequency[-1]:g} Hz: {psr.min():.6f} to {psr.max():.6f} dB")
    assert len(frequency) == 21
    assert psr == pytest.approx(np.full(21, 40.0), abs=1e-9)


# run folders must hold the extracted blocks
def test_schematic_block_refused(tmp_path, monkeypatch):
    folder = tmp_path / "psr" / "spec" / "psr" / "typical_vdd_1.8"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 25 C\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(
        "* error_amp, extracted by Magic\n* comp_cap, extracted by Magic\n* trim_divider\n")
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    fails(plots.run_folders, "psr", match="trim_divider is not the extracted netlist")


def test_run_folders_by_vin(tmp_path, monkeypatch):
    blocks = "".join(f"* {block}, extracted by Magic\n" for block in plots.DRAWN_BLOCKS)
    for vdd in ("1.6", "3.6"):
        folder = tmp_path / "stability" / "spec" / "stability" / f"typical_vdd_{vdd}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f".param vdd={vdd}\n")
        (folder / "cells.spice").write_text(blocks)
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    folders = plots.run_folders("stability")
    print(f"found {sorted(folders)}")
    assert sorted(folders) == [1.6, 3.6]
    assert folders[3.6].name == "typical_vdd_3.6"
    fails(plots.only_folder, "stability", match="expected one run")
