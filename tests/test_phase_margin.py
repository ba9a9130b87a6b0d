# Phase-margin measurement tests

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "phase_margin.py"
CASES = ROOT / "tests" / "cases" / "phase_margin"

spec = importlib.util.spec_from_file_location("phase_margin", SCRIPT)
phase_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phase_margin)

FREQUENCY = np.logspace(0, 9, 451)


def poles(frequency, gain, *corners):
    ratio = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        ratio = ratio / (1 + 1j * frequency / corner)
    return ratio


def piecewise(frequency, magnitude_points, phase_points):
    """Return ratio with |T| in dB and phase in degrees linear in log f."""
    log_frequency = np.log10(frequency)
    magnitude_db = np.interp(log_frequency, *zip(*magnitude_points))
    phase_deg = np.interp(log_frequency, *zip(*phase_points))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


def probe_response(ratio, amp_admittance=1.0, pass_admittance=1.0):
    """Probe voltages and current of a unilateral loop with return ratio T.

    The amplifier side has admittance Ya and sinks gm times the pass-side
    voltage, the pass side has admittance Yb, so T = gm / (Ya + Yb). The
    nodal equations are solved for both injections at every frequency.
    """
    count = len(ratio)
    amp_admittance = np.broadcast_to(amp_admittance, (count,))
    pass_admittance = np.broadcast_to(pass_admittance, (count,))
    gm = ratio * (amp_admittance + pass_admittance)
    v_amp = np.empty(count, dtype=complex)
    v_pass = np.empty(count, dtype=complex)
    i_probe = np.empty(count, dtype=complex)
    for k in range(count):
        # unknowns: v_amp, v_pass, current from the amplifier side into the pass side
        matrix = np.array([
            [amp_admittance[k], gm[k], 1.0],
            [0.0, pass_admittance[k], -1.0],
            [1.0, -1.0, 0.0],
        ], dtype=complex)
        v_amp[k], v_pass[k], _ = np.linalg.solve(matrix, [0.0, 0.0, 1.0])
        _, _, i_probe[k] = np.linalg.solve(matrix, [0.0, 1.0, 0.0])
    return v_amp, v_pass, i_probe


def write_sweep(path, frequency, columns):
    with open(path, "w") as handle:
        names = [name for name, _ in columns for _ in range(2)]
        handle.write(" ".join(["frequency"] + names) + "\n")
        for k, value in enumerate(frequency):
            fields = [f"{value:.10e}"]
            for _, vector in columns:
                fields += [f"{vector[k].real:.10e}", f"{vector[k].imag:.10e}"]
            handle.write(" ".join(fields) + "\n")


def write_run(directory, load, ratio, frequency=FREQUENCY, swap=False, output=1.2):
    (directory / f"tian_{load}_op.txt").write_text(f"vout_{load} = {output:.10e}\n")
    v_amp, v_pass, i_probe = probe_response(ratio, 1.0 + 1j * frequency / 1e6, 0.3)
    if swap:
        v_amp, v_pass = v_pass, v_amp
    write_sweep(directory / f"tian_{load}_voltage.dat", frequency, [("v(gate_amp)", v_amp), ("v(gate)", v_pass)])
    write_sweep(directory / f"tian_{load}_current.dat", frequency, [("i(vprobe)", i_probe)])


def write_cases(directory, *cases):
    (directory / "tian_cases.txt").write_text(" ".join(cases) + "\n")


def forty_five_degree_loop():
    """One pole at 100 Hz and a second pole placed exactly at the 1 MHz crossing."""
    crossing = 1e6
    gain = math.sqrt(2) * math.hypot(1, crossing / 100)
    return poles(FREQUENCY, gain, 100, crossing), crossing


def run_script(directory, env=None):
    return subprocess.run([sys.executable, str(SCRIPT)] + ([str(directory)] if directory else []),
                          capture_output=True, text=True, cwd=ROOT, env=env)


# check the return ratio from the probe

def test_return_ratio_of_known_network():
    amp_admittance = 1e-4 + 2j * np.pi * FREQUENCY * 2e-12
    pass_admittance = 5e-5 + 2j * np.pi * FREQUENCY * 20e-12
    gm = 3e-3 / (1 + 1j * FREQUENCY / 1e5)
    expected = gm / (amp_admittance + pass_admittance)
    measured = phase_margin.return_ratio(*probe_response(expected, amp_admittance, pass_admittance))
    assert np.allclose(measured, expected, rtol=1e-9)


# check margins with a known answer

def test_second_pole_at_crossing_gives_45_degrees():
    ratio, crossing = forty_five_degree_loop()
    margin, ugf, notes = phase_margin.phase_margin(FREQUENCY, ratio)
    assert margin == pytest.approx(45.0, abs=1.0)
    assert ugf == pytest.approx(crossing, rel=0.01)
    assert notes == []


def test_two_pole_loop_matches_hand_calculation():
    # A = 1000, poles at 1 kHz and 2 MHz: (f / 1 MHz)^2 = 2 (sqrt 2 - 1) gives
    # f = 0.910 MHz, and 180 - atan(910) - atan(0.455) = 65.6 deg
    ratio = poles(FREQUENCY, 1000, 1e3, 2e6)
    margin, ugf, _ = phase_margin.phase_margin(FREQUENCY, ratio)
    assert margin == pytest.approx(65.6, abs=0.3)
    assert ugf == pytest.approx(0.910e6, rel=0.01)


@pytest.mark.parametrize("order, expected", [("first_worse", 30.0), ("later_worse", 15.0)])
def test_worst_of_several_crossings(order, expected):
    magnitude = [(0, 60), (4, 10), (5.5, -10), (6.5, 10), (9, -60)]
    phases = {
        "first_worse": [(0, 0), (4.5, -150), (5, -150), (5.5, -100), (9, -100)],
        "later_worse": [(0, 0), (4.5, -100), (5, -100), (5.5, -165), (9, -165)],
    }
    ratio = piecewise(FREQUENCY, magnitude, phases[order])
    margin, ugf, notes = phase_margin.phase_margin(FREQUENCY, ratio)
    assert margin == pytest.approx(expected, abs=0.2)
    assert ugf == pytest.approx(10 ** 4.75, rel=0.01)
    assert notes == []


# check loops that must never read as a large margin

def test_right_half_plane_pole_fails():
    ratio = 3e3 / (1 - 1j * FREQUENCY / 300) / (1 + 1j * FREQUENCY / 3e6)
    margin, _, notes = phase_margin.phase_margin(FREQUENCY, ratio)
    assert margin < 0
    assert any("rises" in note for note in notes)


def test_unstable_complex_pair_fails():
    # a right-half-plane pole pair at 2 MHz with Q = 2, as from an unstable local loop
    normalized = 1j * FREQUENCY / 2e6
    ratio = poles(FREQUENCY, 1e4, 1e3) / (1 - normalized / 2 + normalized ** 2)
    margin, _, _ = phase_margin.phase_margin(FREQUENCY, ratio)
    assert margin < 0


def test_swapped_sign_fails():
    ratio, _ = forty_five_degree_loop()
    margin, _, notes = phase_margin.phase_margin(FREQUENCY, -ratio)
    assert margin <= 0
    assert any("not negative feedback" in note for note in notes)


def test_conjugated_phase_fails():
    ratio, _ = forty_five_degree_loop()
    margin, _, _ = phase_margin.phase_margin(FREQUENCY, np.conj(ratio))
    assert margin <= 0


# check inputs the measurement cannot judge

def test_no_crossing_is_an_error():
    ratio = poles(FREQUENCY, 1e3, 1e3) + 2.0
    with pytest.raises(phase_margin.MeasurementError, match="never crosses"):
        phase_margin.phase_margin(FREQUENCY, ratio)


def test_below_unity_at_low_frequency_is_an_error():
    ratio = poles(FREQUENCY, 0.5, 1e3)
    with pytest.raises(phase_margin.MeasurementError, match="below unity"):
        phase_margin.phase_margin(FREQUENCY, ratio)


def test_magnitude_back_above_unity_at_sweep_end_is_an_error():
    ratio = piecewise(FREQUENCY, [(0, 60), (5, -10), (8, 10), (9, 10)], [(0, 0), (9, -90)])
    with pytest.raises(phase_margin.MeasurementError, match="back above unity"):
        phase_margin.phase_margin(FREQUENCY, ratio)


# run the script on run folders

@pytest.fixture
def run_folder(tmp_path):
    # A = 1000 and a pole at 1 kHz, second pole at 1, 2 and 4 MHz: with x = f / 1 MHz,
    # x^2 (1 + x^2 / p^2) = 1 gives x = 0.786, 0.910 and 0.972, so the margins are
    # 90 - atan(0.786) = 51.9, 90 - atan(0.455) = 65.6 and 90 - atan(0.243) = 76.4 deg
    ratio, _ = forty_five_degree_loop()
    write_cases(tmp_path, "no_load", "light_load", "mid_load", "full_load")
    write_run(tmp_path, "no_load", ratio)
    write_run(tmp_path, "light_load", poles(FREQUENCY, 1000, 1e3, 1e6))
    write_run(tmp_path, "mid_load", poles(FREQUENCY, 1000, 1e3, 4e6))
    write_run(tmp_path, "full_load", poles(FREQUENCY, 1000, 1e3, 2e6))
    return tmp_path


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_script_prints_every_listed_case(run_folder):
    result = run_script(run_folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["pm_no_load_deg"]) == pytest.approx(45.0, abs=1.0)
    assert float(figures["pm_light_load_deg"]) == pytest.approx(51.9, abs=0.3)
    assert float(figures["pm_mid_load_deg"]) == pytest.approx(76.4, abs=0.3)
    assert float(figures["pm_full_load_deg"]) == pytest.approx(65.6, abs=0.3)
    assert float(figures["ugf_no_load_hz"]) == pytest.approx(1e6, rel=0.01)
    assert float(figures["ugf_light_load_hz"]) == pytest.approx(0.786e6, rel=0.01)
    assert float(figures["ugf_mid_load_hz"]) == pytest.approx(0.972e6, rel=0.01)
    assert float(figures["ugf_full_load_hz"]) == pytest.approx(0.910e6, rel=0.01)


def test_script_follows_the_listed_order(run_folder):
    write_cases(run_folder, "full_load", "no_load")
    result = run_script(run_folder)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if line.startswith("pm_")]
    assert names == ["pm_full_load_deg", "pm_no_load_deg"]


def test_script_reads_any_case_name(tmp_path):
    write_cases(tmp_path, "cload_0p3n_no_load", "cload_3n_full_load")
    write_run(tmp_path, "cload_0p3n_no_load", poles(FREQUENCY, 1000, 1e3, 1e6))
    write_run(tmp_path, "cload_3n_full_load", poles(FREQUENCY, 1000, 1e3, 4e6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert float(figures["pm_cload_0p3n_no_load_deg"]) == pytest.approx(51.9, abs=0.3)
    assert float(figures["pm_cload_3n_full_load_deg"]) == pytest.approx(76.4, abs=0.3)


def test_script_reads_signoff_dir(run_folder):
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    result = run_script(None, env=env)
    assert result.returncode == 0, result.stderr
    assert "pm_full_load_deg = " in result.stdout


def test_script_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(None, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("name", ["tian_cases.txt", "tian_no_load_op.txt", "tian_no_load_voltage.dat",
                                  "tian_mid_load_op.txt", "tian_light_load_current.dat", "tian_full_load_current.dat"])
def test_missing_file_fails(run_folder, name):
    (run_folder / name).unlink()
    result = run_script(run_folder)
    assert result.returncode != 0
    assert f"{name} is missing" in result.stderr
    assert "pm_" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("", "lists no case"),
    ("no_load light_load no_load\n", "no_load listed twice"),
    ("no_load Light_load\n", "'Light_load' is not a case name"),
    ("no_load light-load\n", "'light-load' is not a case name"),
    ("no_load cload_0.3n_no_load\n", "is not a case name"),
])
def test_garbled_case_list_fails(run_folder, text, message):
    (run_folder / "tian_cases.txt").write_text(text)
    result = run_script(run_folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_" not in result.stdout


def test_listed_case_without_runs_fails(run_folder):
    write_cases(run_folder, "no_load", "light_load", "mid_load", "full_load", "half_load")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "tian_half_load_op.txt is missing" in result.stderr
    assert "pm_" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("garbled_text.dat", "header"),
    ("empty.dat", "empty"),
    ("short_row.dat", "line 3"),
    ("nan_value.dat", "not finite"),
    ("swapped_header.dat", "header"),
    ("sparse_grid.dat", "points per decade"),
])
def test_garbled_file_fails(run_folder, case, message):
    shutil.copy(CASES / case, run_folder / "tian_no_load_voltage.dat")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_" not in result.stdout


@pytest.mark.parametrize("output", [0.0, 1.0, 1.4, 3.6])
def test_operating_point_off_regulation_fails(tmp_path, output):
    ratio, _ = forty_five_degree_loop()
    write_cases(tmp_path, "no_load", "full_load")
    write_run(tmp_path, "no_load", ratio)
    write_run(tmp_path, "full_load", ratio, output=output)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not regulating" in result.stderr
    assert "pm_" not in result.stdout


@pytest.mark.parametrize("text", ["", "vout_no_load = \n", "vout_full_load = 1.2\n", "vout_no_load = 1.2V\n"])
def test_garbled_operating_point_fails(run_folder, text):
    (run_folder / "tian_no_load_op.txt").write_text(text)
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "tian_no_load_op.txt" in result.stderr


def test_swapped_probe_sides_fail(tmp_path):
    ratio, _ = forty_five_degree_loop()
    write_cases(tmp_path, "no_load", "full_load")
    write_run(tmp_path, "no_load", ratio, swap=True)
    write_run(tmp_path, "full_load", ratio)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "1 V injection" in result.stderr


def test_mismatched_frequency_grids_fail(run_folder):
    ratio, _ = forty_five_degree_loop()
    shifted = FREQUENCY * 1.01
    _, _, i_probe = probe_response(ratio)
    write_sweep(run_folder / "tian_no_load_current.dat", shifted, [("i(vprobe)", i_probe)])
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "differ in frequency" in result.stderr
