# ============================================================================
#  conftest.py    shared fixtures for the measurement tests
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def write_wrdata():
    """Write named columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    def write(path, columns):
        names = list(columns)
        rows = zip(*(columns[name] for name in names))
        with open(path, "w") as stream:
            stream.write("".join(f" {name:<15}" for name in names) + "\n")
            for row in rows:
                stream.write("".join(f"{value: .8e} " for value in row) + "\n")
        return path
    return write


@pytest.fixture
def run_post():
    """Run a post script from the project root as signoff does, with SIGNOFF_DIR set."""
    def run(script, folder):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, f"scripts/{script}"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    return run


@pytest.fixture
def run_ngspice():
    """Run a deck in batch mode inside folder, so that its wrdata files land there."""
    def run(deck, folder):
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "error" not in result.stdout.lower(), result.stdout
        return result
    return run


def figures(stdout):
    """Parse 'name = number' lines."""
    values = {}
    for line in stdout.splitlines():
        name, separator, number = line.partition("=")
        if separator:
            values[name.strip()] = float(number)
    return values


@pytest.fixture
def read_figures():
    return figures
