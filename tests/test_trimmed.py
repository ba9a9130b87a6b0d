# Trimmed bench tests

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trimmed"

spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
trimmed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trimmed)
BenchError = trimmed.BenchError

SHORT_NAMES = ["sweep_000", "before_000", "sweep_001", "before_001", "sweep_002", "before_002"]


# parsing

def test_parse_reads_print_lines_and_skips_meas_lines():
    print("parsing trimmed_short.log")
    values = trimmed.parse_values((CASES / "trimmed_short.log").read_text(), SHORT_NAMES + ["v16_final"])
    assert values["v16_final"] == 1.200914009809
    assert values["sweep_000"] == 1.20391
    assert values["before_000"] == 1.203909
    assert values["sweep_002"] == 1.201448


def test_parse_fails_on_a_missing_name():
    print("parsing with a name that is not printed")
    with pytest.raises(BenchError, match="missing.*sweep_003"):
        trimmed.parse_values((CASES / "trimmed_short.log").read_text(), SHORT_NAMES + ["sweep_003"])


def test_parse_fails_on_empty_output():
    print("parsing an empty log")
    with pytest.raises(BenchError, match="missing"):
        trimmed.parse_values("", ["v16_final"])


def test_parse_fails_on_a_name_printed_twice():
    print("parsing a value printed twice")
    text = "v16_final = 1.2\nv16_final = 1.3\n"
    with pytest.raises(BenchError, match="twice"):
        trimmed.parse_values(text, ["v16_final"])


@pytest.mark.parametrize("value", ["1.2.3", "1.2e", "abc", "nan", "inf", "1,2"])
def test_parse_fails_on_a_garbled_value(value):
    print(f"parsing v16_final = {value}")
    with pytest.raises(BenchError, match="v16_final"):
        trimmed.parse_values(f"v16_final = {value}\n", ["v16_final"])


# log checks

def test_log_gives_the_temperature_of_each_analysis():
    print("reading the analysis temperatures of trimmed_short.log")
    temps = trimmed.check_log((CASES / "trimmed_short.log").read_text(), [25.0, -20.0])
    assert temps == [25.0, -20.0]


@pytest.mark.parametrize("expected", [[-20.0, 25.0], [25.0], [25.0, -20.0, 85.0], [25.0, 85.0]])
def test_log_fails_on_other_temperatures(expected):
    print(f"expecting {expected} C from trimmed_short.log")
    with pytest.raises(BenchError, match="analyses ran at"):
        trimmed.check_log((CASES / "trimmed_short.log").read_text(), expected)


@pytest.mark.parametrize("case, message", [
    ("trimmed_timestep.log", "Timestep too small"),
    ("trimmed_meas_failed.log", "Error: measure"),
])
def test_log_fails_on_an_ngspice_error(case, message):
    print(f"checking {case}")
    with pytest.raises(BenchError, match=message):
        trimmed.check_log((CASES / case).read_text(), [25.0, -20.0])


# worst point

def test_worst_point_known_answer():
    # 1.206 V is 6 mV over 1.2 V, which is 0.5%
    print("picking the worst of three points")
    points = [(1.6, 0.0, 1.206), (2.5, 1e-3, 1.2009), (3.6, 10e-3, 1.1994)]
    error, vin, load = trimmed.worst_point(points)
    assert error == pytest.approx(0.5, abs=1e-9)
    assert (vin, load) == (1.6, 0.0)


@pytest.mark.parametrize("points", [
    [(1.6, 0.0, 1.206), (3.6, 10e-3, 1.1928)],
    [(3.6, 10e-3, 1.1928), (1.6, 0.0, 1.206)],
])
def test_worst_point_low_side_in_both_orders(points):
    # 1.1928 V is 7.2 mV under 1.2 V (0.6%), worse than 6 mV over
    print(f"picking the worst of {points}")
    error, vin, load = trimmed.worst_point(points)
    assert error == pytest.approx(0.6, abs=1e-9)
    assert (vin, load) == (3.6, 10e-3)


@pytest.mark.parametrize("points", [
    [(1.6, 0.0, 1.2012), (2.5, 5e-3, 1.2030)],
    [(2.5, 5e-3, 1.2030), (1.6, 0.0, 1.2012)],
])
def test_worst_point_high_side_in_both_orders(points):
    print(f"picking the worst of {points}")
    error, vin, load = trimmed.worst_point(points)
    assert error == pytest.approx(0.25, abs=1e-9)
    assert (vin, load) == (2.5, 5e-3)


@pytest.mark.parametrize("points", [[], [(1.6, 0.0, math.nan)], [(1.6, None, 1.2)], [(1.6, 0.0, "1.2")]])
def test_worst_point_fails_on_bad_input(points):
    print(f"picking the worst of {points!r}")
    with pytest.raises(BenchError):
        trimmed.worst_point(points)


# settling checks

@pytest.mark.parametrize("pairs", [
    [(1.2, 1.2000015), (1.2, 1.2000050)],
    [(1.2, 1.2000050), (1.2, 1.2000015)],
])
def test_settled_reports_the_largest_change_in_both_orders(pairs):
    print(f"checking settling of {pairs}")
    assert trimmed.check_settled(pairs) == pytest.approx(5e-6, abs=1e-12)


@pytest.mark.parametrize("pairs", [
    [(1.2, 1.2000015), (1.2, 1.20003)],
    [(1.20003, 1.2), (1.2, 1.2000015)],
])
def test_settled_fails_on_a_moving_plateau(pairs):
    print(f"checking settling of {pairs}")
    with pytest.raises(BenchError, match="still moving"):
        trimmed.check_settled(pairs)


def test_settled_fails_without_plateaus():
    print("checking settling of nothing")
    with pytest.raises(BenchError):
        trimmed.check_settled([])


# the code applied in ngspice against the trim procedure

@pytest.mark.parametrize("v16, code", [(1.201247, 16), (1.1953, 18), (1.2200, 9)])
def test_code_agrees_with_the_procedure(v16, code):
    # 1.1953 V needs 416 - 1.1953 * 400 / 1.2 = 17.57, and code 18 lands nearer 1.2 V than 17
    print(f"checking code {code} for V16 {v16} V")
    assert trimmed.check_code(float(code), v16).code == code


@pytest.mark.parametrize("v16, printed", [(1.1953, 17.0), (1.1953, 19.0), (1.201247, 15.0)])
def test_code_other_than_the_procedure_fails(v16, printed):
    print(f"checking code {printed} for V16 {v16} V")
    with pytest.raises(BenchError, match="trim procedure picks"):
        trimmed.check_code(printed, v16)


def test_code_that_is_no_whole_number_fails():
    print("checking code 16.5")
    with pytest.raises(BenchError, match="no whole number"):
        trimmed.check_code(16.5, 1.201247)


def pick_in_ngspice(tmp_path, v16, vcore):
    """Run the bench's pick lines in ngspice on TRIM sources alone, return the code and the levels."""
    lines = ["* pick lines"]
    lines += [f"vtrim{bit} trim{bit} 0 0\nrt{bit} trim{bit} 0 1k" for bit in range(5)]
    lines += [".control", "set numdgt=12", f"let v16_final = {v16!r}", *trimmed.pick_lines(vcore)]
    lines += [f"print @vtrim{bit}[dc]" for bit in range(5)]
    # one analysis, so that batch mode exits 0
    lines.append("op")
    lines += [".endc", ".end", ""]
    deck = tmp_path / "pick.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code = trimmed.parse_values(result.stdout, ["picked_code"])["picked_code"]
    levels = []
    for bit in range(5):
        match = re.search(rf"^@vtrim{bit}\[dc\] = (\S+)$", result.stdout, re.MULTILINE)
        assert match, result.stdout
        levels.append(float(match.group(1)))
    return code, levels


# V16 values at tie-free points across the range, both clamps, and each side of the 17/18 boundary
@pytest.mark.parametrize("v16", [1.1953, 1.19527, 1.19537, 1.2012, 1.2212, 1.1400, 1.2600, 1.17, 1.23])
def test_pick_lines_apply_the_procedure_code_in_ngspice(tmp_path, v16):
    print(f"running the pick lines for V16 {v16} V")
    code, levels = pick_in_ngspice(tmp_path, v16, 1.08)
    expected = trimmed.pick_code(v16).code
    assert code == expected
    assert levels == [pytest.approx(level, abs=1e-12) for level in trimmed.trim_levels(expected, 1.08)]


def test_pick_lines_clamp_at_both_ends(tmp_path):
    print("running the pick lines for V16 far under and far over the range")
    assert pick_in_ngspice(tmp_path, 1.0, 1.2)[0] == 31
    assert pick_in_ngspice(tmp_path, 1.4, 1.2)[0] == 0


# sweep schedule and deck

def test_dense_schedule_covers_the_range():
    print("checking the dense sweep schedule")
    schedule = trimmed.sweep_schedule("dense")
    for load in (0.0, 1e-3, 10e-3):
        assert {vin for vin, point_load in schedule if point_load == load} >= set(trimmed.SWEEP_VIN)
    for vin in (1.6, 2.5, 3.6):
        assert {load for point_vin, load in schedule if point_vin == vin} >= set(trimmed.SWEEP_LOAD)
    assert min(vin for vin, _ in schedule) == 1.6
    assert max(vin for vin, _ in schedule) == 3.6
    assert min(load for _, load in schedule) == 0.0
    assert max(load for _, load in schedule) == 10e-3
    assert all(first != second for first, second in zip(schedule, schedule[1:]))


def test_signoff_schedule_holds_the_range_ends_inside_the_dense_grid():
    print("checking the sign-off sweep schedule")
    schedule = trimmed.sweep_schedule()
    assert {(vin, load) for vin in (1.6, 2.5, 3.6) for load in (0.0, 1e-3, 10e-3)} == set(schedule)
    assert set(schedule) <= set(trimmed.sweep_schedule("dense"))
    assert schedule[0] == (trimmed.TRIM_VIN, trimmed.TRIM_LOAD)
    assert all(first != second for first, second in zip(schedule, schedule[1:]))


def test_unknown_sweep_fails(monkeypatch):
    print("checking an unknown sweep name")
    with pytest.raises(BenchError, match="unknown sweep"):
        trimmed.sweep_schedule("sparse")
    monkeypatch.setenv("TRIMMED_SWEEP", "sparse")
    with pytest.raises(BenchError, match="TRIMMED_SWEEP"):
        trimmed.sweep_kind()


def test_waveforms_known_plateau():
    # from 2.5 V, 1 mA to 1.6 V, 0 mA is 9 VIN steps, so 2.25 us of edge and 6 us of hold after 40 us
    print("checking the first plateau")
    vin_corners, load_corners, ends = trimmed.waveforms([(1.6, 0.0), (1.7, 0.0)])
    assert ends[0] == pytest.approx(48.25e-6, abs=1e-12)
    assert ends[1] == pytest.approx(54.5e-6, abs=1e-12)
    assert vin_corners[2:4] == [(pytest.approx(40e-6), 2.5), (pytest.approx(42.25e-6), 1.6)]
    assert load_corners[3:5] == [(pytest.approx(40e-6), 1e-3), (pytest.approx(42.25e-6), 0.0)]
    times = [time_point for time_point, _ in vin_corners]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_load_comes_on_after_the_start_up_ramp():
    print("checking that the load waits for VIN")
    _, load_corners, _ = trimmed.waveforms([(1.6, 0.0)])
    assert load_corners[:3] == [(0.0, 0.0), (pytest.approx(20e-6), 0.0), (pytest.approx(22e-6), 1e-3)]


def test_waveforms_measure_the_start_up_point_where_it_stands():
    print("checking a schedule that starts at the start-up's point")
    vin_corners, load_corners, ends = trimmed.waveforms([(2.5, 1e-3), (2.5, 0.0)])
    assert ends == [pytest.approx(40e-6, abs=1e-12), pytest.approx(46.5e-6, abs=1e-12)]
    assert vin_corners[:2] == [(0.0, 0.0), (trimmed.START_RAMP, 2.5)]


def test_control_runs_25_C_then_the_pick_then_the_sweep():
    print("checking the order of the control lines")
    control = trimmed.control(1.08, -20.0, [(1.6, 0.0)])
    assert control.index("option temp=25") < control.index("print v16_final") < control.index("print picked_code")
    assert control.index("print picked_code") < control.index("alter vtrim0") < control.index("option temp=-20")
    assert len(re.findall(r"^tran ", control, re.MULTILINE)) == 2
    assert "alter vtrim4 dc = trim_level" in control


def test_netlist_drives_code_16():
    print("checking the trim sources of the netlist")
    text = trimmed.netlist("h.spice", "c.spice", "top.spice", [(1.6, 0.0)], True, 1.2)
    assert "vtrim4 trim4_src 0 1.2\n" in text
    for bit in range(4):
        assert f"vtrim{bit} trim{bit}_src 0 0\n" in text
    assert ".include top.spice" in text
    assert ".include top.spice" not in trimmed.netlist("h.spice", "c.spice", "top.spice", [(1.6, 0.0)], False, 1.2)


# environment

def test_bench_without_signoff_environment_fails(tmp_path):
    print("running the bench with no SIGNOFF variables")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trimmed.py")], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_bench_with_a_garbled_temperature_fails(monkeypatch, tmp_path):
    print("checking a garbled SIGNOFF_TEMP")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VCORE", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is not a number"):
        trimmed.environment()


def test_no_load_plateaus_hold_longer_in_the_sign_off_sweep():
    # the start-up's point at 40 us, then 0.5 us to 0 mA and a 12 us hold, then 2.25 us to 1.6 V
    # and a 12 us hold, then 0.5 us to 1 mA and the plain 6 us hold
    print("checking the no-load hold")
    _, _, ends = trimmed.waveforms(trimmed.sweep_schedule()[:4], trimmed.NO_LOAD_HOLD["signoff"])
    assert ends == [pytest.approx(value, abs=1e-12) for value in (40e-6, 52.5e-6, 66.75e-6, 73.25e-6)]


def test_dense_sweep_keeps_its_slower_edges():
    # 9 VIN steps of 1 us and a 6 us hold after 40 us, then one step and a hold
    print("checking the dense sweep's edges")
    _, _, dense_ends = trimmed.waveforms([(1.6, 0.0), (1.7, 0.0)], trimmed.NO_LOAD_HOLD["dense"],
                                         trimmed.EDGE["dense"])
    assert dense_ends == [pytest.approx(55e-6, abs=1e-12), pytest.approx(62e-6, abs=1e-12)]
    control = trimmed.control(1.2, 85.0, [(1.6, 0.0), (1.7, 0.0)], trimmed.NO_LOAD_HOLD["dense"],
                              trimmed.EDGE["dense"])
    assert "tran 0.2u 6.2e-05\n" in control
