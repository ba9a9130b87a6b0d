# Tests of the planted substrate-tie fault in the error_amp layout

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "substrate_tie_error_amp.patch"
RULES = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


@pytest.fixture
def project(tmp_path):
    """A copy of the layout scripts and the Makefile, after checking the tools that build them."""
    assert shutil.which("magic"), "magic is not on the PATH, so the layout cannot be built"
    assert shutil.which("make"), "make is not on the PATH"
    rc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    assert rc.is_file(), f"no Magic startup file for the kit at {rc} (is PDK_ROOT set?)"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    print(f"copied layout/ and the Makefile to {tmp_path}")
    return tmp_path


def build(folder):
    print(f"building error_amp.gds in {folder}")
    result = subprocess.run(["make", "build/gds/error_amp.gds"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:] + result.stderr[-3000:])
    assert result.returncode == 0, "make build/gds/error_amp.gds failed"
    gds = folder / "build" / "gds" / "error_amp.gds"
    assert gds.is_file(), f"make wrote no {gds}"
    return gds


def latchup(gds):
    """Exit code of rules.py and its LU.b count for the block."""
    print(f"checking {gds} with rules.py")
    result = subprocess.run([PYTHON, str(RULES), str(gds)], capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    counts = re.findall(r"^error_amp LU\.b violations = (\d+)$", result.stdout, re.M)
    assert len(counts) == 1, "rules.py printed no LU.b count for error_amp"
    return result.returncode, int(counts[0])


def test_drawn_layout_meets_latchup(project):
    code, count = latchup(build(project))
    assert count == 0
    assert code == 0


def test_left_out_ties_fail_latchup(project):
    assert shutil.which("patch"), "patch is not on the PATH"
    print(f"applying {PATCH.name}")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=project,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the fault patch does not apply"
    code, count = latchup(build(project))
    assert count > 0
    assert code != 0
