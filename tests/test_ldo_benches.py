# ============================================================================
# tests/test_ldo_benches.py   Second simulations of figlio_ldo at tt
# ============================================================================

import json
import os
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from conftest import ROOT, lookup
from figlio import kits
from figlio.design import ldo

NETLIST = ROOT / "designs" / "sky130" / "figlio_ldo.spice"
BENCHES = ROOT / "benches" / "sky130"


def run(folder, name, body, corner="tt", temp=27):
    """One ngspice run of a deck body on the committed netlist; its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load("sky130")
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    deck = [f"* {name} of figlio_ldo at {corner}", *kit.model_lines(corner), f".temp {temp}",
            f".include {NETLIST}", body]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=600)
    found = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M):
        found.setdefault(key, []).append(float(value))
    if not found:
        pytest.fail(f"ngspice printed no figure:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return found


def bench(name):
    return "\n".join((BENCHES / f"{name}.sp").read_text().splitlines()[1:])


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    return run(tmp_path_factory.mktemp("dc"), "dc", bench("dc"))


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ac"), "ac", bench("ac"))


# ----------------------------------------------------------------------------
# Load regulation against the output impedance
# ----------------------------------------------------------------------------

# closed loop at VIN 2.7 V, an AC current drawn from VOUT at each load
# loads (mA), closer near zero, where the output resistance falls fastest
LOADS_MA = (0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10)

IMPEDANCE = """\
vin  vin  0 2.7
vref vref 0 0.9
ven  en   0 1.8
xdut vin vout vout vref en 0 figlio_ldo
iload vout 0 dc 0 ac 1
.control
set num_threads=1
foreach load {loads}
alter iload dc = $load
ac lin 1 1 1
let z = abs(v(vout))
echo "zout_ohm = $&z"
end
.endc
.end
"""


def test_load_regulation_against_output_impedance(dc, tmp_path):
    # The dc bench's slope over 0 to 10 mA is the mean of the small-signal
    # output resistance over that range, here by the trapezoid rule.
    loads = " ".join(f"{load}m" for load in LOADS_MA)
    z = run(tmp_path, "zout", IMPEDANCE.replace("{loads}", loads))["zout_ohm"]
    assert len(z) == len(LOADS_MA)
    area = sum((b - a) * (za + zb) / 2 for a, b, za, zb in zip(LOADS_MA, LOADS_MA[1:], z, z[1:]))
    mean = area / (LOADS_MA[-1] - LOADS_MA[0])
    print(f"load regulation {dc['load_reg_mv_per_ma'][0]:.4g} mV/mA, mean output resistance {mean:.4g} ohm")
    assert dc["load_reg_mv_per_ma"][0] == pytest.approx(mean, rel=0.25)


# ----------------------------------------------------------------------------
# Phase margin by one injection where the loop is not loaded
# ----------------------------------------------------------------------------

def split_at_ea_input():
    """The body of figlio_ldo as its own top level, with the EA's FB input
    fed through a voltage source from the divider's FB node."""
    text = NETLIST.read_text()
    body = re.search(r"^\.subckt figlio_ldo .*?$(.*?)^\.ends", text, re.M | re.S).group(1)
    lines = []
    for line in body.strip().splitlines():
        if line.startswith("XEA "):
            line = line.replace(" FB ", " FBE ")
        lines.append(line)
    assert any(" FBE " in line for line in lines)
    return "\n".join(lines)


SINGLE = """\
{body}
vin  VIN  0 {vin}
vref VREF 0 0.9
ven  EN   0 1.8
vsss VSS  0 0
vsns VSNS VOUT 0
vinj FBE FB dc 0 ac 1
iload VOUT 0 {load}
cload VOUT 0 {cap}
.control
set num_threads=1
ac dec 20 1 1g
let t = -v(FB) / v(FBE)
let mag = abs(t)
let ph = 180 + cph(t) * 180 / pi
meas ac fu when mag=1 fall=1
meas ac pm find ph at=fu
echo "phase_margin_deg = $&pm"
.endc
.end
"""


# The EA's input pair puts about 0.8 pF on FB, which the single injection
# moves to the source's far side; at 0 pF the unity-gain frequency is high
# enough for that to show (tests/misses.md).
@pytest.mark.parametrize("index, load, cap", [
    pytest.param(0, "0", "1e-18", marks=pytest.mark.xfail(strict=True, reason="listed miss: EA input loading")),
    pytest.param(4, "10m", "1e-18", marks=pytest.mark.xfail(strict=True, reason="listed miss: EA input loading")),
    (5, "0", "100p"),
])
def test_phase_margin_by_one_injection_at_the_ea_input(ac, tmp_path, index, load, cap):
    # ac bench cases at VIN 2.7 V: C_L 0 at 0 and 10 mA, and C_L 100 pF at 0 mA
    single = run(tmp_path, "single", SINGLE.format(body=split_at_ea_input(), vin=2.7, load=load, cap=cap))
    print(f"load {load}A: double injection {ac['phase_margin_deg'][index]:.2f} deg, "
          f"single {single['phase_margin_deg'][0]:.2f} deg")
    assert single["phase_margin_deg"][0] == pytest.approx(ac["phase_margin_deg"][index], abs=3.0)


# ----------------------------------------------------------------------------
# Hand model against the benches
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(tables):
    kit = kits.load("sky130")
    design, cell = ldo.read_design(ROOT / "designs" / "sky130" / "hand.toml")
    spec = ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml")
    corners = tuple(corner for corner in spec.corners if corner[0] in ("tt", "ff_hot", "ss_cold"))
    found = {name: lookup(tables, "sky130", name) for name, *_ in corners}
    cells = json.loads((ROOT / "designs" / "sky130" / "cells.json").read_text())
    unit = int(cells["figlio_pass"]["fingers"])
    return ldo.evaluate(kit, found, design, cell, replace(spec, corners=corners), unit_fingers=unit)


def hand_value(evaluation, name, case):
    figure, = [figure for figure in evaluation.figures
               if figure.name == name and figure.corner == "tt" and figure.case == case]
    return figure.value


def test_hand_phase_margin_against_bench(hand, ac):
    # case order of the ac bench: VIN, then C_L, then load
    simulated = ac["phase_margin_deg"][5]        # 2.7 V, 100 pF, no load
    model = hand_value(hand, "loop_pm_deg", "2.7v_0ma_100pf")
    print(f"phase margin at 2.7 V, 0 mA, 100 pF: hand {model:.1f} deg, bench {simulated:.1f} deg")
    assert model == pytest.approx(simulated, abs=15.0)


def test_hand_quiescent_against_bench(hand, dc):
    model = hand_value(hand, "quiescent_ua", "3.6v")
    simulated = dc["iq_ua"][1]
    print(f"quiescent current at 3.6 V: hand {model:.1f} uA, bench {simulated:.1f} uA")
    assert model == pytest.approx(simulated, rel=0.35)


def test_vout_against_nominal(dc):
    # the hand model puts VOUT at VREF (1 + R1/R2) = 1.8 V
    assert max(abs(error) for error in dc["vout_error_mv"]) < 0.01 * 1800
