# Dense sweep against the sign-off points

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sweep_density  # noqa: E402
import trimmed  # noqa: E402
from trimmed import BenchError  # noqa: E402

DENSE = trimmed.sweep_schedule("dense")


def log_of(levels):
    return "\n".join(f"sweep_{index:03d} = {value:.9f}" for index, value in enumerate(levels)) + "\n"


def flat_levels(volts=1.2):
    return [volts] * len(DENSE)


def test_worst_on_a_sign_off_point_leaves_no_gap():
    print("checking a worst point at 1.6 V, no load")
    levels = flat_levels()
    levels[DENSE.index((1.6, 0.0))] = 1.206
    dense, signoff = sweep_density.compare(sweep_density.plateau_values(log_of(levels), DENSE),
                                           trimmed.sweep_schedule())
    assert dense == signoff
    assert dense[0] == pytest.approx(0.5, abs=1e-9)
    assert dense[1:] == (1.6, 0.0)


@pytest.mark.parametrize("inner, edge, gap", [(1.194, 1.197, 0.25), (1.197, 1.194, 0.0)])
def test_worst_between_sign_off_points_shows_the_gap(inner, edge, gap):
    # an inner point at 2.0 V against an edge point at 3.6 V, each the worse one in turn
    print(f"checking an inner point at {inner} V against an edge point at {edge} V")
    levels = flat_levels()
    levels[DENSE.index((2.0, 0.0))] = inner
    levels[DENSE.index((3.6, 0.0))] = edge
    dense, signoff = sweep_density.compare(sweep_density.plateau_values(log_of(levels), DENSE),
                                           trimmed.sweep_schedule())
    assert signoff[1:] == (3.6, 0.0)
    assert dense[1:] == ((2.0, 0.0) if gap else (3.6, 0.0))
    assert dense[0] - signoff[0] == pytest.approx(gap, abs=1e-9)


def test_short_log_fails():
    print("checking a log of the sign-off sweep")
    with pytest.raises(BenchError, match="missing"):
        sweep_density.plateau_values(log_of(flat_levels()[:9]), DENSE)


def test_long_log_fails():
    print("checking a log with one plateau too many")
    with pytest.raises(BenchError, match="more than"):
        sweep_density.plateau_values(log_of(flat_levels() + [1.2]), DENSE)


def test_garbled_value_fails():
    print("checking a garbled value")
    text = log_of(flat_levels()).replace("sweep_010 = 1.200000000", "sweep_010 = 1.2x")
    with pytest.raises(BenchError, match="not a number"):
        sweep_density.plateau_values(text, DENSE)


def test_folder_without_runs_fails(tmp_path):
    print("checking an empty folder")
    with pytest.raises(BenchError, match="no trimmed.log"):
        sweep_density.main(["sweep_density.py", str(tmp_path)])


def test_whole_folder_known_answer(tmp_path, capsys):
    print("checking a folder of two runs")
    first = flat_levels()
    first[DENSE.index((1.6, 10e-3))] = 1.194
    second = flat_levels()
    second[DENSE.index((1.7, 0.0))] = 1.2036
    second[DENSE.index((1.6, 0.0))] = 1.2030
    for name, levels in (("typical_temp_85", first), ("typical_temp_85_sample_1", second)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "trimmed.log").write_text(log_of(levels))
    assert sweep_density.main(["sweep_density.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "largest gap 0.0500 percentage points, over 0.01 pp" in out
