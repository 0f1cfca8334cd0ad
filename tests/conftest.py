# ==============================================================================
# conftest.py
# Shared case folder and ngspice runner
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NGSPICE_TIMEOUT = 120


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_deck(tmp_path):
    """Run a deck from the case folder in a temporary folder and return that folder."""

    def run(name):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")

        shutil.copy(CASES / name, tmp_path / name)
        result = subprocess.run([ngspice, "-b", name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
        if result.returncode != 0:
            log = result.stdout[-2000:] + result.stderr[-2000:]
            pytest.fail(f"ngspice failed on {name}\n{log}")
        return tmp_path

    return run
