"""SWSOA warning listing."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import soa_list  # noqa: E402

CASE = Path(__file__).parent / "cases" / "soa_list" / "run.log"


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


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no simulation log"):
        soa_list.read_warnings(tmp_path / "run.log", 3.6)


def test_garbled_warning_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("OSDI(debug) n.xdut.xamp.xm4.nsg13_hv_nmos: PSP103VA: Vdb=2,5 has exceeded Vdb_max=1.6\n")
    with pytest.raises(ValueError):
        soa_list.read_warnings(log, 3.6)
