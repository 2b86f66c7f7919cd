# ============================================================================
# tests/test_loop_ac.py   Loop-gain model against an ngspice AC run
# ============================================================================

import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from figlio.design.loop import Loop, exact

BASE = Loop(ea_gm_s=50e-6, ea_r_ohm=20e6, ea_c_f=0.2e-12, pass_c_gate_f=1.3e-12, vout_v=1.8,
            r1_ohm=45e3, r2_ohm=45e3, c_par_f=2e-12, cc_f=5e-12, rc_ohm=8e3)

# M0 at the divider's 20 uA and at 10 mA more
CASES = {
    "idle_0pf":   replace(BASE, pass_gm_s=0.45e-3, pass_gds_s=5e-6, load_a=0.0, c_load_f=0.0),
    "idle_100pf": replace(BASE, pass_gm_s=0.45e-3, pass_gds_s=5e-6, load_a=0.0, c_load_f=100e-12),
    "full_0pf":   replace(BASE, pass_gm_s=0.1, pass_gds_s=3e-3, load_a=10e-3, c_load_f=0.0),
    "full_100pf": replace(BASE, pass_gm_s=0.1, pass_gds_s=3e-3, load_a=10e-3, c_load_f=100e-12),
}

# The loop is broken at VSNS, which drives the divider R1/R2 to FB; VOUT keeps
# the divider's load as R1 + R2 to ground, as it has when the loop is closed.
BLOCK = """\
vs_{k} sns_{k} 0 dc 0 ac 1
r1_{k} sns_{k} fb_{k} {r1:.6g}
r2_{k} fb_{k} 0 {r2:.6g}
gea_{k} 0 g_{k} fb_{k} 0 {gm:.6g}
rea_{k} g_{k} 0 {rea:.6g}
cea_{k} g_{k} 0 {cea:.6g}
cgate_{k} g_{k} 0 {cgate:.6g}
gpass_{k} out_{k} 0 g_{k} 0 {gm0:.6g}
rds_{k} out_{k} 0 {rds:.6g}
rdiv_{k} out_{k} 0 {rdiv:.6g}
cpar_{k} out_{k} 0 {cpar:.6g}
cc_{k} g_{k} mid_{k} {cc:.6g}
rc_{k} mid_{k} out_{k} {rc:.6g}
"""

MEASURE = """\
let t_{k} = -v(out_{k})
let mag_{k} = db(t_{k})
let ph_{k} = 180 + cph(t_{k}) * 180 / pi
meas ac fu_{k} when mag_{k}=0 fall=1
meas ac pm_{k} find ph_{k} at=fu_{k}
echo "unity_hz_{k} = $&fu_{k}"
echo "phase_margin_deg_{k} = $&pm_{k}"
"""


def block(name, loop):
    lines = BLOCK.format(k=name, r1=loop.r1_ohm, r2=loop.r2_ohm, gm=loop.ea_gm_s, rea=loop.ea_r_ohm,
                         cea=loop.ea_c_f, cgate=loop.pass_c_gate_f, gm0=loop.pass_gm_s,
                         rds=1 / loop.pass_gds_s, rdiv=loop.r1_ohm + loop.r2_ohm, cpar=loop.c_par_f,
                         cc=loop.cc_f, rc=loop.rc_ohm)
    if loop.load_a > 0:
        lines += f"rload_{name} out_{name} 0 {loop.vout_v / loop.load_a:.6g}\n"
    if loop.c_load_f > 0:
        lines += f"cload_{name} out_{name} 0 {loop.c_load_f:.6g}\n"
    return lines


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("loop_ac")
    deck = ["* loop gain of figlio_ldo in small signal, four cases"]
    deck += [block(name, loop) for name, loop in CASES.items()]
    deck += [".control", "set num_threads=1", "ac dec 200 1m 1T"]
    deck += [MEASURE.format(k=name) for name in CASES]
    deck += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for name in CASES:
        for figure in ("unity_hz", "phase_margin_deg"):
            found = re.findall(rf"^{figure}_{name} = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
            if len(found) != 1:
                pytest.fail(f"ngspice printed no {figure}_{name}:\n{result.stdout}{result.stderr}")
            figures[(name, figure)] = float(found[0])
    return figures


@pytest.mark.parametrize("name", list(CASES))
def test_loop_model_matches_ngspice(simulated, name):
    model = exact(CASES[name])
    assert model.phase_margin_deg == pytest.approx(simulated[(name, "phase_margin_deg")], abs=2.0)
    assert model.unity_hz == pytest.approx(simulated[(name, "unity_hz")], rel=0.05)
