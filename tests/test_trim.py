# Trim procedure tests

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.trim import pick_code, predict  # noqa: E402


def test_nominal_measurement_keeps_mid_code():
    print("checking V16 = 1.2 V")
    result = pick_code(1.2)
    assert result.code == 16
    assert not result.clamped
    assert result.predicted_volts == pytest.approx(1.2, abs=1e-12)


def test_one_percent_high_lowers_the_code():
    # 1.212 V x 400 = 484.8, and 484.8 / 1.2 = 404 units below the tap,
    # so code 416 - 404 = 12 gives 1.2000 V (code 11 gives 1.1970 V, code 13 gives 1.2030 V)
    print("checking V16 = 1.212 V")
    result = pick_code(1.212)
    assert result.code == 12
    assert not result.clamped
    assert result.predicted_volts == pytest.approx(1.2, abs=1e-9)


def test_low_measurement_raises_the_code():
    # 1.19 V x 400 = 476, 476 / 1.2 = 396.67, so the ideal code is 19.33;
    # code 19 gives 476 / 397 = 1.19899 V and code 20 gives 476 / 396 = 1.20202 V
    print("checking V16 = 1.19 V")
    result = pick_code(1.19)
    assert result.code == 19
    assert result.predicted_volts == pytest.approx(1.198992, abs=1e-6)


@pytest.mark.parametrize("v16, expected", [
    # 1.2078 V x 400 = 483.12, ideal code 13.4: code 13 is 1.7 mV nearer than code 14
    (1.2078, 13),
    # 1.2072 V x 400 = 482.88, ideal code 13.6: code 14 is 0.6 mV nearer than code 13
    (1.2072, 14),
])
def test_nearest_code_in_both_directions(v16, expected):
    print(f"checking V16 = {v16} V")
    assert pick_code(v16).code == expected


def test_predicted_range_ends():
    print("checking the predicted output at codes 0 and 31")
    assert predict(1.2, 0) == pytest.approx(1.153846, abs=1e-6)
    assert predict(1.2, 31) == pytest.approx(1.246753, abs=1e-6)


@pytest.mark.parametrize("v16, expected_code, expected_volts", [
    # 1.30 V needs code -17.3, so code 0 gives 1.30 x 400 / 416 = 1.25 V
    (1.30, 0, 1.25),
    # 1.10 V needs code 49.3, so code 31 gives 1.10 x 400 / 385 = 1.142857 V
    (1.10, 31, 1.142857),
])
def test_both_ends_clamp_and_say_so(v16, expected_code, expected_volts):
    print(f"checking clamp at V16 = {v16} V")
    result = pick_code(v16)
    assert result.code == expected_code
    assert result.clamped
    assert "clamped" in result.message
    assert result.predicted_volts == pytest.approx(expected_volts, abs=1e-6)


@pytest.mark.parametrize("v16, expected_code, clamped", [
    # ideal codes -0.2 and 0.2 (V16 = (416 - k) x 0.003)
    (1.2486, 0, True),
    (1.2474, 0, False),
    # ideal codes 31.2 and 30.8
    (1.1544, 31, True),
    (1.1556, 31, False),
])
def test_clamp_only_beyond_the_range(v16, expected_code, clamped):
    print(f"checking the range edge at V16 = {v16} V")
    result = pick_code(v16)
    assert result.code == expected_code
    assert result.clamped is clamped


@pytest.mark.parametrize("v16", [None, "1.2", "abc", True, math.nan, math.inf, 0.0, -1.2])
def test_bad_measurement_fails(v16):
    print(f"checking that {v16!r} is refused")
    with pytest.raises(ValueError, match="trim"):
        pick_code(v16)
