import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"

# Let a plain `pytest` find the measure package as `python3 -m pytest` does
sys.path.insert(0, str(TESTS.parent))


def run_ngspice(deck, folder):
    """Run a deck from tests/cases in batch mode with the given folder as working directory."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, the simulator tests cannot run")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", str(CASES / deck)],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    log = result.stdout + result.stderr

    # ngspice exits with 0 after an error inside the control block, so its log is searched too
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed on {deck} (exit {result.returncode}):\n{log}")
    return Path(folder)


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def cases():
    return CASES
