# Shared test set-up

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_kumcml():
    def run(*words, env=None):
        print("running kumcml", " ".join(words))
        merged = {**os.environ, **(env or {})}
        merged = {name: value for name, value in merged.items() if value is not None}
        return subprocess.run([sys.executable, "-m", "kumcml", *words], capture_output=True, text=True,
                              cwd=ROOT, env=merged, timeout=120)
    return run
