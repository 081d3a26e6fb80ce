# -----------------------------------------------------------------------------
# conftest.py    shared fixtures of the measurement tests
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    """Runs a deck of tests/cases in a scratch folder and returns the path of the raw file it writes."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file tests cannot run")
    folder = tmp_path_factory.mktemp("raw")
    for case in CASES.iterdir():
        shutil.copy(case, folder)
    done = {}

    def run(deck, raw):
        if deck not in done:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
            if result.returncode != 0:
                pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            done[deck] = True
        path = folder / raw
        if not path.is_file():
            pytest.fail(f"{deck} wrote no {raw}")
        return path

    return run
