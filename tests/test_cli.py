# ============================================================================
# tests/test_cli.py   Command line stops with one clear line on bad input
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, run_cli


def stops_with_one_line(result, message):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("figlio: error: ")
    assert message in lines[0]


def project(tmp_path, cells):
    """A working folder holding one sizing file of the cells, as
    designs/sky130/cells.json, beside the committed sizing of figlio_ldo."""
    folder = tmp_path / "designs" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "sky130" / "sizing.json", folder)
    if cells:
        shutil.copy(cells, folder / "cells.json")
    return tmp_path


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["cells", "views", "layout"])
def test_unknown_kit_stops(tmp_path, command):
    stops_with_one_line(run_cli([command, "--kit", "nokit"], tmp_path), "unknown kit 'nokit'")


def test_missing_pdk_root_stops(tmp_path):
    spec = ROOT / "signoff" / "cells_sky130.limits.toml"
    result = run_cli(["cells", "--kit", "sky130", "--spec", str(spec)], tmp_path,
                     env={"PDK_ROOT": str(tmp_path / "nowhere")})
    stops_with_one_line(result, "is not a folder")


def test_empty_pdk_root_stops(tmp_path):
    spec = ROOT / "signoff" / "cells_sky130.limits.toml"
    (tmp_path / "pdk").mkdir()
    result = run_cli(["cells", "--kit", "sky130", "--spec", str(spec)], tmp_path,
                     env={"PDK_ROOT": str(tmp_path / "pdk")})
    stops_with_one_line(result, "is missing")


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cells, message", [
    (None,                       "is missing"),
    ("cells_garbled.json",       "is garbled"),
    ("cells_missing_units.json", "figlio_inpair.units is not a positive number"),
    ("cells_negative_width.json", "figlio_pass.w_finger_um is not a positive number"),
    ("cells_narrow_finger.json", "below the kit's minimum"),
])
def test_bad_sizing_stops(tmp_path, cells, message):
    folder = project(tmp_path, CASES / cells if cells else None)
    stops_with_one_line(run_cli(["views", "--kit", "sky130"], folder), message)


def test_good_sizing_writes_both_views(tmp_path):
    folder = project(tmp_path, ROOT / "designs" / "sky130" / "cells.json")
    result = run_cli(["views", "--kit", "sky130"], folder)
    assert result.returncode == 0, result.stderr
    for cell in ("figlio_pass", "figlio_inpair"):
        assert (folder / "build" / "sky130" / "gds" / f"{cell}.gds").stat().st_size > 0
        written = (folder / "designs" / "sky130" / f"{cell}.spice").read_text()
        assert written == (ROOT / "designs" / "sky130" / f"{cell}.spice").read_text()


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("spec_garbled",        "is garbled"),
    ("spec_no_pass_row",    "no row pass_on_current"),
    ("spec_min_not_number", "no number min"),
    ("spec_no_corners",     "no corners"),
    ("spec_corner_no_temp", "without name, process or temp"),
])
def test_bad_specification_stops(tmp_path, case, message):
    result = run_cli(["cells", "--kit", "sky130", "--spec", str(CASES / f"{case}.toml")], tmp_path)
    stops_with_one_line(result, message)


# ----------------------------------------------------------------------------
# Source tree
# ----------------------------------------------------------------------------

def test_a_copy_runs_its_own_source_beside_an_installed_package(tmp_path):
    """A fault copy runs the tool with PYTHONPATH=src; the package that make venv
    installs into .venv must not take its place."""
    shutil.copytree(ROOT / "src", tmp_path / "src")
    result = subprocess.run([sys.executable, "-c", "import figlio; print(figlio.__file__)"], cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH="src"), capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()).resolve().is_relative_to(tmp_path.resolve())


# ----------------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------------

def test_hand_refuses_sizing_and_write_together(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    result = run_cli(["hand", "--kit", "sky130", "--write", "--sizing", "designs/sky130/sizing.json"], tmp_path)
    stops_with_one_line(result, "hand takes --sizing or --write, not both")


def test_designs_with_and_without_an_enhancement_loop():
    # SKY130's design file gives the enhancement loop's devices; SG13G2's has
    # none yet, and its hand model runs without that loop
    from figlio.design import ldo

    assert ldo.holds_devices(ROOT / "designs" / "sky130" / "hand.toml")
    assert not ldo.holds_devices(ROOT / "designs" / "sg13g2" / "hand.toml")
