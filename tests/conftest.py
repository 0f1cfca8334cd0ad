# ==============================================================================
# conftest.py
# Shared case folders and ngspice runner
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES           = Path(__file__).parent / "cases"
NGSPICE_TIMEOUT = 120
CORNERS         = ("tt", "slow_hot", "slow_cold", "fast_cold")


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


@pytest.fixture
def rf_bench(tmp_path):
    """A bench folder of rf runs at every corner, each a copy of cases/run_rf.

    Every code's Touchstone files are copies of code 0.
    """
    bench = tmp_path / "rf"
    for corner in CORNERS:
        folder = bench / corner
        shutil.copytree(CASES / "run_rf", folder)
        for code in range(1, 8):
            for sweep in ("corner_band", "corner_wide", "trim_band"):
                shutil.copy(folder / f"{sweep}_0.s2p", folder / f"{sweep}_{code}.s2p")
    return bench


@pytest.fixture
def wide_bench(tmp_path):
    """A bench folder of rf runs at every corner, each a copy of cases/run_wide.

    Every code's Touchstone files are copies of code 0.
    """
    bench = tmp_path / "rf_wide"
    for corner in CORNERS:
        folder = bench / corner
        shutil.copytree(CASES / "run_wide", folder)
        for code in range(1, 8):
            for sweep in ("corner_band", "corner_wide", "corner_lowdc_wide"):
                shutil.copy(folder / f"{sweep}_0.s2p", folder / f"{sweep}_{code}.s2p")
    return bench


@pytest.fixture
def stress_bench(tmp_path):
    """A bench folder of stress runs at every corner, each a copy of cases/run_stress."""
    bench = tmp_path / "stress"
    for corner in CORNERS:
        shutil.copytree(CASES / "run_stress", bench / corner)
    return bench
