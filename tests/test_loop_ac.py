# ============================================================================
# tests/test_loop_ac.py   Loop model against the kit's pass device
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from conftest import ROOT, lookup
from figlio import kits
from figlio.design import ldo
from figlio.design.loop import Loop, exact, ramp_droop

KIT      = "sky130"
VIN_V    = 2.7
VOUT_V   = 1.8
VREF_V   = 0.9
FINGER   = 10.0
LENGTH   = 0.5
PM_DEG   = 3.0

# EA as a macro, compensation, divider and output node; M0 is sized below
BASE = Loop(ea_gm_s=50e-6, ea_r_ohm=20e6, ea_c_f=0.2e-12, pass_c_gate_f=0.0, r1_ohm=45e3, r2_ohm=45e3,
            c_par_f=2e-12, cc_f=5e-12, rc_ohm=8e3, c_fb_f=0.1e-12)

CASES = {f"{load * 1e3:g}ma_{cap * 1e12:g}pf": (load, cap)
         for load in (0.0, 10e-3) for cap in (0.0, 100e-12)}

# One circuit a case, all in one deck. VSNS is joined to VOUT through vx, which
# carries the voltage injection; ix carries the current injection into VSNS,
# and vm measures the current into the divider. M0 is one instance line a finger.
BLOCK = """\
vx_{k} sns_{k} out_{k} dc 0 ac 1
ix_{k} 0 sns_{k} dc 0 ac 0
vm_{k} sns_{k} top_{k} 0
r1_{k} top_{k} fb_{k} {r1:.6g}
r2_{k} fb_{k} 0 {r2:.6g}
cfb_{k} fb_{k} 0 {cfb:.6g}
gea_{k} 0 g_{k} fb_{k} ref {gm:.6g}
rea_{k} g_{k} rest_{k} {rea:.6g}
vrest_{k} rest_{k} 0 {rest:.6g}
cea_{k} g_{k} 0 {cea:.6g}
cc_{k} g_{k} mid_{k} {cc:.6g}
rc_{k} mid_{k} out_{k} {rc:.6g}
cpar_{k} out_{k} 0 {cpar:.6g}
iload_{k} out_{k} 0 dc {load:.6g}
"""

# Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
MEASURE = """\
let tv_{k} = -ac1.v(out_{k}) / ac1.v(sns_{k})
let ti_{k} = ac2.i(vx_{k}) / ac2.i(vm_{k})
let t_{k} = (tv_{k} * ti_{k} - 1) / (tv_{k} + ti_{k} + 2)
let mag_{k} = abs(t_{k})
let ph_{k} = 180 + cph(t_{k}) * 180 / pi
meas ac fu_{k} when mag_{k}=1 fall=1
meas ac pm_{k} find ph_{k} at=fu_{k}
echo "unity_hz_{k} = $&fu_{k}"
echo "phase_margin_deg_{k} = $&pm_{k}"
"""


def corner(kit):
    spec = ldo.limits(kit, ROOT / "signoff" / f"ldo_{KIT}.limits.toml")
    return next(entry for entry in spec.corners if entry[0] == "tt")


@pytest.fixture(scope="module")
def sized(tables):
    """M0 as the hand model sizes it at tt, and the model's loop at each case."""
    table = lookup(tables, KIT, "tt")
    m0 = ldo.size_pass_device(table, VOUT_V, 6.0, FINGER, LENGTH)
    fingers = math.ceil(m0.width_um / FINGER)
    width = fingers * FINGER
    bleed = VOUT_V / (BASE.r1_ohm + BASE.r2_ohm)
    loops = {}
    for name, (load, cap) in CASES.items():
        point = ldo.pass_point(table, width, load + bleed, FINGER, LENGTH, VIN_V - VOUT_V, VIN_V)
        loops[name] = replace(BASE, pass_gm_s=point.gm_s, pass_gds_s=point.gds_s,
                              pass_c_gate_f=point.c_gate_f, pass_c_gd_f=point.c_gd_f,
                              load_a=load, c_load_f=cap)
    return fingers, loops


@pytest.fixture(scope="module")
def simulated(sized, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load(KIT)
    fingers, loops = sized
    _, process, temp, _ = corner(kit)
    folder = tmp_path_factory.mktemp("loop_ac")
    env = kit.prepare(folder)

    deck = ["* loop gain of figlio_ldo with the kit's pass device, four cases", *kit.model_lines(process),
            f".temp {temp}", f"vin vin 0 {VIN_V}", f"vref ref 0 {VREF_V}"]
    for name, loop in loops.items():
        # the EA's output rests near M0's gate voltage, so its offset stays small
        rest = VIN_V - 1.2
        deck.append(BLOCK.format(k=name, r1=loop.r1_ohm, r2=loop.r2_ohm, cfb=loop.c_fb_f, gm=loop.ea_gm_s,
                                 rea=loop.ea_r_ohm, rest=rest, cea=loop.ea_c_f, cc=loop.cc_f, rc=loop.rc_ohm,
                                 cpar=loop.c_par_f, load=loop.load_a))
        if loop.c_load_f > 0:
            deck.append(f"cload_{name} out_{name} 0 {loop.c_load_f:.6g}")
        deck += [kit.instance("pfet", f"xm0_{name}_{i}", f"out_{name}", f"g_{name}", "vin", "vin", FINGER, LENGTH)
                 for i in range(fingers)]

    deck += [".control", "set num_threads=1", "op"]
    deck += [f'echo "vout_{name} = $&v(out_{name})"' for name in loops]
    deck += ["ac dec 40 1 10g"]
    deck += [f"alter vx_{name} acmag = 0" for name in loops]
    deck += [f"alter ix_{name} acmag = 1" for name in loops]
    deck += ["ac dec 40 1 10g"]
    deck += [MEASURE.format(k=name) for name in loops]
    deck += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=600)
    figures = {}
    for name in loops:
        for figure in ("vout", "unity_hz", "phase_margin_deg"):
            found = re.findall(rf"^{figure}_{name} = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
            if len(found) != 1:
                pytest.fail(f"ngspice printed no {figure}_{name}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
            figures[(name, figure)] = float(found[0])
    return figures


@pytest.mark.parametrize("name", list(CASES))
def test_pass_device_sits_at_its_output_voltage(simulated, name):
    # the EA's gain of 500 holds FB within a few mV of VREF
    assert simulated[(name, "vout")] == pytest.approx(VOUT_V, abs=0.02)


@pytest.mark.parametrize("name", list(CASES))
def test_loop_model_matches_kit_device(sized, simulated, name):
    model = exact(sized[1][name])
    print(f"{name}: model {model.phase_margin_deg:.2f} deg at {model.unity_hz * 1e-6:.4g} MHz, kit device "
          f"{simulated[(name, 'phase_margin_deg')]:.2f} deg at {simulated[(name, 'unity_hz')] * 1e-6:.4g} MHz")
    assert model.phase_margin_deg == pytest.approx(simulated[(name, "phase_margin_deg")], abs=PM_DEG)
    assert model.unity_hz == pytest.approx(simulated[(name, "unity_hz")], rel=0.1)


# ----------------------------------------------------------------------------
# Droop of the same linear circuit in a transient
# ----------------------------------------------------------------------------

# The closed loop in small signal: M0 as its transconductance, output
# conductance and gate capacitances, the load as a 0 to 10 mA ramp in 1 us.
LINEAR = """\
* droop of figlio_ldo in small signal, 0 pF
r1 out fb {r1:.6g}
r2 fb 0 {r2:.6g}
cfb fb 0 {cfb:.6g}
gea 0 g fb 0 {gm:.6g}
rea g 0 {rea:.6g}
cg g 0 {cg:.6g}
cgd g out {cgd:.6g}
cc g mid {cc:.6g}
rc mid out {rc:.6g}
gpass out 0 g 0 {gm0:.6g}
rds out 0 {rds:.6g}
cpar out 0 {cpar:.6g}
iload out 0 pwl(0 0 1u 10m)
.control
set num_threads=1
tran 0.1n 200n 0 0.1n
meas tran sag find v(out) at=200n
echo "droop_v = $&sag"
.endc
.end
"""


def test_droop_matches_transient_of_linear_circuit(tables, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    table = lookup(tables, KIT, "tt")
    fingers = math.ceil(ldo.size_pass_device(table, VOUT_V, 6.0, FINGER, LENGTH).width_um / FINGER)
    bleed = VOUT_V / (BASE.r1_ohm + BASE.r2_ohm)
    point = ldo.pass_point(table, fingers * FINGER, 2e-3 + bleed, FINGER, LENGTH, VIN_V - VOUT_V, VIN_V)
    loop = replace(BASE, pass_gm_s=point.gm_s, pass_gds_s=point.gds_s, pass_c_gate_f=point.c_gate_f,
                   pass_c_gd_f=point.c_gd_f, load_a=2e-3)
    model = ramp_droop(loop, 10e-3, 1e-6, 200e-9).end_v

    deck = LINEAR.format(r1=loop.r1_ohm, r2=loop.r2_ohm, cfb=loop.c_fb_f, gm=loop.ea_gm_s, rea=loop.ea_r_ohm,
                         cg=loop.ea_c_f + loop.pass_c_gate_f - loop.pass_c_gd_f, cgd=loop.pass_c_gd_f,
                         cc=loop.cc_f, rc=loop.rc_ohm, gm0=loop.pass_gm_s, rds=1 / loop.pass_gds_s,
                         cpar=loop.c_par_f)
    (tmp_path / "droop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "droop.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(r"^droop_v = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"ngspice printed no droop_v:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    simulated = -float(found[0])
    print(f"droop at 200 ns: model {model * 1e3:.2f} mV, transient {simulated * 1e3:.2f} mV")
    assert simulated > 0.01
    assert model == pytest.approx(simulated, rel=0.2)


# ----------------------------------------------------------------------------
# Large-signal droop against the kit's pass device
# ----------------------------------------------------------------------------

SLEW_A = 5e-6

# The EA as a transconductance clipped at its slew current; the load rests
# at zero for 1 us and then ramps to 10 mA in 1 us.
KIT_DROOP = """\
vin vin 0 {vin}
vref ref 0 {vref}
r1 out fb {r1:.6g}
r2 fb 0 {r2:.6g}
bea 0 g i = max(min({gm:.6g} * (v(fb) - v(ref)), {slew:.6g}), {lowest:.6g})
rea g rest {rea:.6g}
vrest rest 0 {rest:.6g}
cea g 0 {cea:.6g}
cc g mid {cc:.6g}
rc mid out {rc:.6g}
cpar out 0 {cpar:.6g}
iload out 0 pwl(0 0 1u 0 2u 10m)
"""


def test_large_droop_matches_kit_device_transient(tables, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load(KIT)
    table = lookup(tables, KIT, "tt")
    fingers = math.ceil(ldo.size_pass_device(table, VOUT_V, 6.0, FINGER, LENGTH).width_um / FINGER)
    width = fingers * FINGER
    bleed = VOUT_V / (BASE.r1_ohm + BASE.r2_ohm)
    point = ldo.pass_point(table, width, 2e-3 + bleed, FINGER, LENGTH, VIN_V - VOUT_V, VIN_V)
    loop = replace(BASE, c_fb_f=0.0, pass_gm_s=point.gm_s, pass_gds_s=point.gds_s,
                   pass_c_gate_f=point.c_gate_f, pass_c_gd_f=point.c_gd_f)
    curve = ldo.PassCurve(table, width, FINGER, LENGTH, VIN_V - VOUT_V, VIN_V - 0.3)
    model = ldo.large_droop(curve, loop, VIN_V, VOUT_V, SLEW_A)

    _, process, temp, _ = corner(kit)
    env = kit.prepare(tmp_path)
    deck = ["* large-signal droop of figlio_ldo with the kit's pass device", *kit.model_lines(process),
            f".temp {temp}",
            KIT_DROOP.format(vin=VIN_V, vref=VREF_V, r1=loop.r1_ohm, r2=loop.r2_ohm, gm=loop.ea_gm_s,
                             slew=SLEW_A, lowest=-SLEW_A, rea=loop.ea_r_ohm, rest=VIN_V - 1.2, cea=loop.ea_c_f,
                             cc=loop.cc_f, rc=loop.rc_ohm, cpar=loop.c_par_f)]
    deck += [kit.instance("pfet", f"xm0_{i}", "out", "g", "vin", "vin", FINGER, LENGTH) for i in range(fingers)]
    deck += [".control", "set num_threads=1", "tran 1n 2u",
             "meas tran rest find v(out) at=1u", "meas tran window find v(out) at=1.2u",
             "meas tran deepest min v(out) from=1u to=2u",
             'echo "vout_rest = $&rest"', 'echo "vout_window = $&window"', 'echo "vout_deepest = $&deepest"',
             ".endc", ".end", ""]
    (tmp_path / "droop.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "droop.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=600)
    found = {}
    for name in ("rest", "window", "deepest"):
        value = re.findall(rf"^vout_{name} = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
        if len(value) != 1:
            pytest.fail(f"ngspice printed no vout_{name}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
        found[name] = float(value[0])
    window = found["rest"] - found["window"]
    peak = found["rest"] - found["deepest"]
    print(f"large-signal droop: model {model.window_v * 1e3:.1f} mV at 200 ns and {model.peak_v * 1e3:.1f} mV "
          f"deepest, kit device {window * 1e3:.1f} mV and {peak * 1e3:.1f} mV")
    assert model.window_v == pytest.approx(window, rel=0.2)
    assert model.peak_v == pytest.approx(peak, rel=0.2)
