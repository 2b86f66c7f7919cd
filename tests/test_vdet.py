"""The hand model of the VIN detector figlio_vdet against ngspice, and its refusals."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, lookup
from figlio import FiglioError, kits
from figlio.design import ldo, vdet

# The committed detector's VIN at which VL crosses VIN / 2, by a dc sweep of VIN
# with EN high, against the hand figure. ngspice applies no temperature term to
# res_xhigh_po's body (tests/misses.md), so at -40 C the hand figure is taken
# at the sheet resistance of 27 C too, as ngspice has it; the card's term
# moves it by 17 mV there.
CORNERS   = ("tt", "ss_cold")
TOLERANCE = 0.03


def committed_sizes(kit):
    from figlio.ldo_views import read_sizing
    return read_sizing(kit, ROOT / "designs" / "sky130" / "sizing.json")["devices"]


def detector_cell():
    text = (ROOT / "designs" / "sky130" / "figlio_ldo.spice").read_text()
    found = re.search(r"^\.subckt figlio_vdet .*?^\.ends", text, re.M | re.S)
    if not found:
        pytest.fail("the committed netlist holds no figlio_vdet")
    return found.group(0)


def test_committed_detector_against_ngspice(tables, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load("sky130")
    sizes = committed_sizes(kit)
    corners = {c[0]: c for c in ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml").corners}
    cell = detector_cell()
    misses = []
    for name in CORNERS:
        _, process, temp, res = corners[name]
        deck = [f"* figlio_vdet at {name}", *kit.model_lines(process, res, res), f".temp {temp:g}", cell,
                "vin vin 0 2", "venb enb 0 0", "xd vin enb vl vlb 0 figlio_vdet",
                ".control", "set num_threads=1", "dc vin 0.8 3.0 0.002",
                "let d = v(vl) - v(vin) / 2", "meas dc th when d=0 fall=last", 'echo "threshold_v = $&th"',
                ".endc", ".end"]
        folder = tmp_path / name
        folder.mkdir()
        (folder / "vdet.sp").write_text("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", "vdet.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=300)
        found = re.findall(r"^threshold_v = ([-+0-9.eE]+)$", run.stdout, re.M)
        assert run.returncode == 0 and len(found) == 1, run.stdout[-3000:] + run.stderr[-3000:]
        simulated = float(found[0])
        hand = vdet.threshold(lookup(tables, "sky130", name), sizes, kit.sheet_resistance("xhigh_po", res, 27.0))
        print(f"{name}: hand {hand:.4f} V, ngspice {simulated:.4f} V")
        if abs(hand / simulated - 1) > TOLERANCE:
            misses.append(f"{name}: hand {hand:.4f} V, ngspice {simulated:.4f} V")
    assert not misses, "; ".join(misses)


def test_threshold_rises_with_the_resistors(tables):
    # a larger RVD passes less current at the same gate of MVN: MVD's VSG falls
    # and MVN needs the same gate, so the threshold falls
    kit = kits.load("sky130")
    sizes = committed_sizes(kit)
    table = lookup(tables, "sky130", "tt")
    sheet = kit.sheet_resistance("xhigh_po", "nom", 27.0)
    assert vdet.threshold(table, sizes, 2 * sheet) < vdet.threshold(table, sizes, sheet)


def test_detector_missing_a_device_is_refused(tables):
    kit = kits.load("sky130")
    sizes = {name: size for name, size in committed_sizes(kit).items() if name != "RVL"}
    with pytest.raises(FiglioError, match="no device 'RVL'"):
        vdet.threshold(lookup(tables, "sky130", "tt"), sizes, 2000.0)


def test_table_without_raw_is_refused():
    with pytest.raises(FiglioError, match="no method raw"):
        vdet.threshold(object(), {}, 2000.0)


@pytest.mark.parametrize("sheet", [0.0, -1.0, float("nan")])
def test_garbled_sheet_resistance_is_refused(tables, sheet):
    kit = kits.load("sky130")
    with pytest.raises(FiglioError):
        vdet.threshold(lookup(tables, "sky130", "tt"), committed_sizes(kit), sheet)


def test_resistor_too_small_is_refused(tables):
    # with RVD of a few ohms MVD would need amperes for any gate of MVN
    kit = kits.load("sky130")
    with pytest.raises(FiglioError, match="pfet diode carries less than"):
        vdet.threshold(lookup(tables, "sky130", "tt"), committed_sizes(kit), 1e-3)
