"""SWSOA warning listing."""
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import soa_list  # noqa: E402

CASES = Path(__file__).parent / "cases" / "soa_list"
CASE = CASES / "run.log"
MARKED = CASES / "cases.log"


def test_worst_of_each_pair():
    worst, dropped = soa_list.read_warnings(CASE, 3.6)
    assert worst[("xdut.xamp.xm4", "sg13_hv_nmos", "Vdb", 1.6)] == (pytest.approx(3.29), 3)
    assert worst[("xdut.xdiv.xipt0", "sg13_lv_pmos", "Vgd", 1.6)] == (pytest.approx(-1.68), 2)
    assert len(worst) == 2


def test_iteration_values_dropped():
    worst, dropped = soa_list.read_warnings(CASE, 3.6)
    assert dropped == 1
    assert not any(device == "xdut.xamp.xmb2" for device, *_ in worst)


def test_lower_supply_drops_more():
    worst, dropped = soa_list.read_warnings(CASE, 2.5)
    assert dropped == 3
    assert worst[("xdut.xamp.xm4", "sg13_hv_nmos", "Vdb", 1.6)] == (pytest.approx(2.5), 1)


def test_unmarked_log_is_one_case():
    cases = soa_list.read_cases(CASE, 3.6)
    assert list(cases) == ["run"]
    assert cases["run"] == soa_list.read_warnings(CASE, 3.6)


def test_cases_in_order_of_the_run():
    cases = soa_list.read_cases(MARKED, 3.6)
    assert list(cases) == ["regulation", "ibias_zero", "ibias_late"]


def test_each_case_keeps_its_own_worst():
    cases = soa_list.read_cases(MARKED, 3.6)
    xm4 = ("xdut.xamp.xm4", "sg13_hv_nmos", "Vdb", 1.6)
    regulation, _ = cases["regulation"]
    zero, _ = cases["ibias_zero"]
    assert regulation[xm4] == (pytest.approx(3.1), 2)
    assert zero[xm4] == (pytest.approx(3.5), 2)
    assert zero[("xdut.xpass.xp1", "sg13_hv_pmos", "Vds", 3.0)] == (pytest.approx(-3.55), 2)
    assert len(regulation) == 1
    assert len(zero) == 2


def test_each_case_counts_its_own_drops():
    cases = soa_list.read_cases(MARKED, 3.6)
    assert [dropped for _, dropped in cases.values()] == [1, 2, 0]
    assert cases["ibias_late"] == ({}, 0)


def test_whole_log_merges_the_cases():
    worst, dropped = soa_list.read_warnings(MARKED, 3.6)
    assert worst[("xdut.xamp.xm4", "sg13_hv_nmos", "Vdb", 1.6)] == (pytest.approx(3.5), 4)
    assert dropped == 3


def test_listing_names_the_case():
    result = subprocess.run([sys.executable, str(BENCHES / "soa_list.py"), str(MARKED), "3.6"],
                            capture_output=True, text=True, check=True)
    rows = [line.split() for line in result.stdout.splitlines()]
    assert ["ibias_zero", "xdut.xpass.xp1", "sg13_hv_pmos", "Vds", "3.00", "-3.550", "2"] in rows
    assert ["regulation", "xdut.xamp.xm4", "sg13_hv_nmos", "Vdb", "1.60", "3.100", "2"] in rows
    assert "ibias_late no device over its rating".split() in rows


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no simulation log"):
        soa_list.read_warnings(tmp_path / "run.log", 3.6)


def test_garbled_warning_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("OSDI(debug) n.xdut.xamp.xm4.nsg13_hv_nmos: PSP103VA: Vdb=2,5 has exceeded Vdb_max=1.6\n")
    with pytest.raises(ValueError):
        soa_list.read_warnings(log, 3.6)


def test_garbled_case_mark_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("soa case: ibias zero\n")
    with pytest.raises(ValueError, match="unreadable case mark"):
        soa_list.read_cases(log, 3.6)


def test_repeated_case_mark_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("soa case: ibias_zero\nsoa case: ibias_zero\n")
    with pytest.raises(ValueError, match="marked twice"):
        soa_list.read_cases(log, 3.6)


def test_warning_before_the_first_mark_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(MARKED.read_text().replace("soa case: regulation\n", "", 1)
                   .replace("vend ", "soa case: regulation\nvend ", 1))
    with pytest.raises(ValueError, match="before the first case mark"):
        soa_list.read_cases(log, 3.6)


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at ff, 3.6 v, 85 c\n")
    result = subprocess.run([sys.executable, str(BENCHES / "soa_list.py"), str(log), "3.6"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
