# The ratio_one fault on a copy of the package

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

LIMIT_MV = 11.0


def sized_errors(folder, tmp_path):
    """threshold error (mV) at each corner that `size latch` prints for cmp_thr, sized from the package in folder"""
    done = subprocess.run([sys.executable, "-m", "kumcml", "size", "latch", "--swing", "300m", "--rate", "5G",
                           "--threshold", "+67m", "--sense", "6:51", "-o", str(tmp_path / "cmp_thr")],
                          capture_output=True, text=True, cwd=folder, timeout=120,
                          env={**os.environ, "PYTHONPATH": str(folder)})
    print(done.stdout[-1500:], done.stderr[-1500:])
    assert done.returncode == 0
    row = re.search(r"(?m)^threshold error \(mV\)((?:\s+[-+]\d+\.\d+){4})\s*$", done.stdout)
    assert row, "no threshold error row in the sizing's table"
    return [float(word) for word in row.group(1).split()]


def test_ratio_one_moves_the_threshold_past_the_row_at_every_corner(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kumcml", copy / "kumcml", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "data", copy / "data")

    # the clean copy first: the same command, errors inside the row at typ, slow and cold_low
    clean = sized_errors(copy, tmp_path / "clean")
    print("clean threshold errors", clean)
    assert sum(abs(error) <= LIMIT_MV for error in clean) >= 3

    # plant the fault
    print("applying tests/faults/ratio_one.patch to a copy")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "ratio_one.patch")], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    faulted = sized_errors(copy, tmp_path / "faulted")
    print("faulted threshold errors", faulted)
    assert all(abs(error) > 5 * LIMIT_MV for error in faulted)
