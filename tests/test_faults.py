import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def _copy(tmp_path):
    for folder in ("retrace_rc", "spec"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def _closed_forms(folder):
    return subprocess.run([sys.executable, "-m", "retrace_rc.wires.closed_forms"], cwd=folder,
                          capture_output=True, text=True)


def test_every_patch_says_it_is_a_deliberate_test_bug():
    assert FAULTS
    for patch in FAULTS:
        assert patch.read_text().lower().startswith("deliberate test bug")


def test_the_clean_copy_passes(tmp_path):
    run = _closed_forms(_copy(tmp_path))
    assert run.returncode == 0
    assert "closed-form check: pass" in run.stdout


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_each_fault_fails_the_check_on_a_finite_value(tmp_path, patch):
    folder = _copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    run = _closed_forms(folder)
    assert run.returncode == 1
    assert "closed-form check: FAIL" in run.stdout

    # a miss compared on a value: a finite computed figure and no exception behind it
    misses = [line for line in run.stdout.splitlines() if "relative error" in line and "computed" in line]
    finite = [line for line in misses if "raised" not in line
              and math.isfinite(float(re.search(r"computed (\S+),", line).group(1)))]
    assert finite, run.stdout
