# ============================================================================
# tests/test_second_simulation.py   Hand model against ngspice and signoff
# ============================================================================

import csv
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from figlio.design.mos import drain_current, pair_offset_sigma

FIXTURES = ROOT / "tests" / "fixtures"

DECK = """\
* one finger of the pass device at its on-current bias
{models}
.temp {temp}
xm d g s s sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} nf=1
vs s 0 2.7
vg g 0 0.3
vd d 0 1.8
.control
set num_threads=1
op
let id = -i(vs) * 1e3
echo "id_ma = $&id"
.endc
.end
"""


def ngspice_current(kit, folder, process, temp, w=10.0, l=0.5):
    """Drain current (mA) of one pfet finger by an ngspice operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True)
    deck = folder / "finger.sp"
    deck.write_text(DECK.format(models="\n".join(kit.model_lines(process)), temp=temp, w=w, l=l))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    found = re.findall(r"^id_ma = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# ----------------------------------------------------------------------------
# Drain current of one finger
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process, temp", [("tt", 27), ("sf", 125)])
def test_hand_current_matches_ngspice(kit, tmp_path, process, temp):
    simulated = ngspice_current(kit, tmp_path / f"{process}_{temp}", process, temp)
    hand = drain_current(kit, "pfet", 10.0, 0.5, 2.4, 0.9, process, temp) * 1e3
    assert hand == pytest.approx(simulated, rel=0.15)


# ----------------------------------------------------------------------------
# Hand estimates against the signed-off figures
# ----------------------------------------------------------------------------

def signoff_values():
    rows = {}
    with open(FIXTURES / "cells_sky130_values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            rows[(row["row"], row["where"])] = float(row["value"])
    return rows


def test_pass_hand_current_tracks_signoff_at_every_corner(kit):
    values = {corner: value for (row, corner), value in signoff_values().items()
              if row == "pass_on_current"}
    corners = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
               "ff_cold": ("ff", -40), "ff_hot": ("ff", 125), "sf_cold": ("sf", -40),
               "sf_hot": ("sf", 125), "fs_cold": ("fs", -40), "fs_hot": ("fs", 125)}
    assert set(values) == set(corners)
    hand = {name: 36 * drain_current(kit, "pfet", 10.0, 0.5, 2.4, 0.9, *corner) * 1e3
            for name, corner in corners.items()}
    for name in corners:
        assert hand[name] == pytest.approx(values[name], rel=0.10), name
    assert min(hand, key=hand.get) == min(values, key=values.get)


def test_pair_hand_offset_tracks_signoff(kit):
    rows = signoff_values()
    spread = max(abs(value) for (row, _), value in rows.items() if row == "inpair_offset")
    hand = 3 * pair_offset_sigma(kit, "pfet", 4 * 26.5, 5.0) * 1e3
    assert hand == pytest.approx(3 * math.sqrt(2) * 12 / math.sqrt(106 * 5), rel=1e-3)
    assert 1 / 1.35 < spread / hand < 1.35
