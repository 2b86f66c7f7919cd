# ============================================================================
# tests/conftest.py   Shared fixtures of the Figlio tests
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the tests import the tree they stand in, never an installed copy
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture(scope="session")
def kit():
    from figlio import kits
    return kits.load("sky130")


@pytest.fixture
def canvas(kit):
    from figlio.layout.canvas import Canvas
    return Canvas(kit)


def run_cli(args, cwd, env=None):
    """Run the tool as CI does, from the source tree, in its own process."""
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT / "src")
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "figlio", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)
