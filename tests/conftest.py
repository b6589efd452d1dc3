import shutil
import subprocess

import pytest


@pytest.fixture
def ngspice():
    """Run a deck with ngspice -b in its own folder; a missing ngspice fails the test."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not installed, so the raw file tests cannot run")

    def run(deck, folder):
        result = subprocess.run(
            [program, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return result

    return run
