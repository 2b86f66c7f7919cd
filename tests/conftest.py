# ============================================================================
# tests/conftest.py   Shared fixtures of the Figlio tests
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# gm/ID tables that the session builds, each in its own process
BUILT = (("sky130", "tt"), ("sky130", "ff_hot"), ("sky130", "ss_cold"), ("sky130", "ss_hot"), ("sg13g2", "tt"))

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


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """The tables of BUILT, made as the Makefile makes them, one process each."""
    folder = tmp_path_factory.mktemp("gmid")
    (folder / "signoff").mkdir()
    for kit_name in sorted({kit_name for kit_name, _ in BUILT}):
        shutil.copy(ROOT / "signoff" / f"ldo_{kit_name}.limits.toml", folder / "signoff")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    runs = [subprocess.Popen([sys.executable, "-m", "figlio", "gmid", "--kit", kit_name, "--corner", corner,
                              "--jobs", "1"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for kit_name, corner in BUILT]
    for run in runs:
        out, err = run.communicate(timeout=900)
        assert run.returncode == 0, out + err
    return folder


def lookup(tables, kit_name, corner="tt"):
    """The lookup of one table that the session built."""
    from figlio.gmid.lookup import Lookup
    return Lookup(tables / "build" / "gmid" / kit_name / f"{corner}.npz")
