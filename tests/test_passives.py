# ============================================================================
# tests/test_passives.py   Kit resistor terms against ngspice
# ============================================================================

import os
import re
import subprocess

import pytest

from figlio import FiglioError, kits

# resistor, its instance line, and the corners and temperatures compared
CASES = {
    "sky130": [
        ("high_po",  "xr a 0 0 sky130_fd_pr__res_high_po w=1 l=100", ("nom", "high", "low")),
        ("xhigh_po", "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=100", ("nom", "high", "low")),
    ],
    "sg13g2": [
        ("rppd",  "xr a 0 0 rppd w=1u l=100u", ("typ", "wcs", "bcs")),
        ("rhigh", "xr a 0 0 rhigh w=1u l=100u", ("typ", "wcs", "bcs")),
    ],
}


def resistance(kit, folder, line, corner, temp):
    """Resistance (ohm) of one instance by an ngspice operating point."""
    folder.mkdir(parents=True)
    env = kit.prepare(folder)
    deck = [f"* resistor at {corner} and {temp} C", *kit.model_lines("tt", res=corner), f".temp {temp}",
            "va a 0 1", line, ".control", "set num_threads=1", "op", "let r = -1 / i(va)",
            'echo "r = $&r"', ".endc", ".end", ""]
    (folder / "r.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=300)
    found = re.findall(r"^r = ([-+0-9.eE]+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# ngspice applies no temperature coefficient to the behavioural body of
# xhigh_po (listed in tests/misses.md)
MISSES = {("sky130", "xhigh_po")}


def cases():
    for kit_name, entries in CASES.items():
        for entry in entries:
            marks = [pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")] \
                if (kit_name, entry[0]) in MISSES else []
            yield pytest.param(kit_name, *entry, id=f"{kit_name}-{entry[0]}", marks=marks)


@pytest.mark.parametrize("kit_name, name, line, corners", list(cases()))
def test_sheet_corners_and_temperature_match_ngspice(tmp_path, kit_name, name, line, corners):
    kit = kits.load(kit_name)
    nominal, slow, fast = corners
    base = resistance(kit, tmp_path / "base", line, nominal, 27)
    for corner, temp in ((slow, 27), (fast, 125), (nominal, -40)):
        simulated = resistance(kit, tmp_path / f"{corner}_{temp}", line, corner, temp) / base
        hand = kit.sheet_resistance(name, corner, temp) / kit.sheet_resistance(name, nominal, 27)
        assert hand == pytest.approx(simulated, rel=0.01), (corner, temp)


@pytest.mark.parametrize("kit_name, name", [("sky130", "rppd"), ("sg13g2", "high_po")])
def test_resistor_of_the_other_kit_is_refused(kit_name, name):
    with pytest.raises(FiglioError, match=f"has no resistor '{name}'"):
        kits.load(kit_name).resistor(name)


@pytest.mark.parametrize("kit_name, corner", [("sky130", "typ"), ("sg13g2", "nom")])
def test_passive_corner_of_the_other_kit_is_refused(kit_name, corner):
    kit = kits.load(kit_name)
    with pytest.raises(FiglioError, match="passive corners are"):
        kit.mim_capacitance(100.0, corner)


def test_mim_corners_keep_their_order():
    sky130, sg13g2 = kits.load("sky130"), kits.load("sg13g2")
    assert sky130.mim_capacitance(100, "low") < sky130.mim_capacitance(100) < sky130.mim_capacitance(100, "high")
    assert sg13g2.mim_capacitance(100, "bcs") < sg13g2.mim_capacitance(100) < sg13g2.mim_capacitance(100, "wcs")
    # 2 fF/um2 and 1.5 fF/um2 at the typical corner
    assert sky130.mim_capacitance(100) == pytest.approx(200e-15, rel=1e-9)
    assert sg13g2.mim_capacitance(100) == pytest.approx(150e-15, rel=1e-9)
