"""Divider noise from a .noise listing."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_sources  # noqa: E402


def listing(tmp_path, unit_value=5.0e-7, total="5.0e-05", skip=None, silent=None, prefix="xr", dummies=0):
    """Write a listing with 600 equal divider units in the layout ngspice prints."""
    lines = ["inoise_total = 1e-05", f"onoise_total = {total}",
             "onoise_total_n.xdut.xamp.xm1.nsg13_lv_nmos = 2.0e-05",
             "onoise_total_n.xdut.xamp.xm1.nsg13_lv_nmos_flicker = 1.9e-05"]
    for k in range(600):
        if k == skip:
            continue
        value = 0.0 if k == silent else unit_value
        lines.append(f"onoise_total_n.xdut.xdiv.{prefix}{k}.nr1 = {value:.10e}")
        lines.append(f"onoise_total_n.xdut.xdiv.{prefix}{k}.nr1_body thermal noise = 4.0e-07")
    for k in range(600, 600 + dummies):
        lines.append(f"onoise_total_n.xdut.xdiv.{prefix}{k}.nr1 = 0.0000000000e+00")
    path = tmp_path / "noise_sources.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_listing(tmp_path):
    # 600 units of 0.5 uV add to 0.5 x sqrt(600) = 12.247 uV, 6.0 % of 50 uV squared
    total, units = noise_sources.read_sources(listing(tmp_path))
    figures = noise_sources.divider_figures(total, units)
    assert figures["divider_noise_uvrms"] == pytest.approx(12.247, abs=0.01)
    assert figures["divider_noise_share_pct"] == pytest.approx(6.0, abs=0.01)
    assert figures["divider_noisy_units"] == 600


def test_sub_contributions_are_not_counted(tmp_path):
    total, units = noise_sources.read_sources(listing(tmp_path))
    assert units["xr3"] == pytest.approx(5.0e-7)


def test_silent_unit_is_counted(tmp_path):
    total, units = noise_sources.read_sources(listing(tmp_path, silent=7))
    assert noise_sources.divider_figures(total, units)["divider_noisy_units"] == 599


def test_missing_unit_fails(tmp_path):
    total, units = noise_sources.read_sources(listing(tmp_path, skip=599))
    with pytest.raises(ValueError, match="found 599 divider units"):
        noise_sources.divider_figures(total, units)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable|not a number"):
        noise_sources.read_sources(listing(tmp_path, total="5.0e-0x"))


def test_missing_total_fails(tmp_path):
    path = listing(tmp_path)
    path.write_text(path.read_text().replace("onoise_total = 5.0e-05\n", ""))
    with pytest.raises(ValueError, match="no onoise_total"):
        noise_sources.read_sources(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no noise listing"):
        noise_sources.read_sources(tmp_path / "absent.txt")


def test_negative_value_fails(tmp_path):
    with pytest.raises(ValueError, match="bad noise value"):
        noise_sources.read_sources(listing(tmp_path, unit_value=-1e-7))


def test_extracted_names_with_silent_dummies(tmp_path):
    # the drawn divider: instances x0 to x681, 82 of them dummies with both ends on VSS
    total, units = noise_sources.read_sources(listing(tmp_path, prefix="x", dummies=82))
    figures = noise_sources.divider_figures(total, units)
    print(f"found {len(units)} units, {figures['divider_noisy_units']} noisy")
    assert len(units) == 682
    assert figures["divider_noisy_units"] == 600
    assert figures["divider_noise_uvrms"] == pytest.approx(12.247, abs=0.01)
