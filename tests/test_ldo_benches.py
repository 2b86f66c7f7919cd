# ============================================================================
# tests/test_ldo_benches.py   Second simulations of figlio_ldo at tt
# ============================================================================

import json
import os
import re
import shutil
import statistics
import subprocess
from dataclasses import replace

import jinja2
import pytest

from conftest import ROOT, lookup
from figlio import FiglioError, kits
from figlio.design import fast, ldo

NETLIST = ROOT / "designs" / "sky130" / "figlio_ldo.spice"
BENCHES = ROOT / "benches" / "sky130"


def run(folder, name, body, corner="tt", temp=27, res="nom", cap="nom"):
    """One ngspice run of a deck body on the committed netlist; its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load("sky130")
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.prepare(folder)
    deck = [f"* {name} of figlio_ldo at {corner}", *kit.model_lines(corner, res, cap), f".temp {temp}",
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
    pytest.param(5, "0", "100p", marks=pytest.mark.xfail(strict=True, reason="listed miss: EA input loading")),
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

HAND = ROOT / "designs" / "sky130" / "hand.toml"
FAST_CORNERS = ("tt", "ff_hot", "ss_cold", "ss_hot")


def hand_with_devices(tables, given):
    """The hand model with the enhancement loop of the given devices at
    FAST_CORNERS, with M0 as many fingers as the committed sizing draws."""
    from figlio.ldo_views import read_sizing

    kit = kits.load("sky130")
    design, cell = ldo.read_design(HAND)
    spec = ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml")
    corners = tuple(corner for corner in spec.corners if corner[0] in FAST_CORNERS)
    found = {name: lookup(tables, "sky130", name) for name, *_ in corners}
    cells = json.loads((ROOT / "designs" / "sky130" / "cells.json").read_text())
    drawn = read_sizing(kit, ROOT / "designs" / "sky130" / "sizing.json")["devices"]["M0"]["cells"] * \
        int(cells["figlio_pass"]["fingers"])
    evaluation = ldo.evaluate(kit, found, design, cell, replace(spec, corners=corners), unit_fingers=drawn,
                              devices=ldo.given_devices(given, cell), pair=ldo.input_pair(cells))
    assert evaluation.design["pass_fingers"] == drawn
    return evaluation


def committed_devices():
    """The given devices of the committed sizing, from which the netlist is drawn."""
    from figlio.ldo_views import read_sizing

    return ldo.sizing_devices(read_sizing(kits.load("sky130"), ROOT / "designs" / "sky130" / "sizing.json"))


@pytest.fixture(scope="module")
def hand(tables):
    """The hand model of the committed netlist, with its enhancement loop."""
    return hand_with_devices(tables, committed_devices())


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


# ----------------------------------------------------------------------------
# Transient enhancement loop against the hand model
# ----------------------------------------------------------------------------

def fast_value(evaluation, name, corner, case):
    figure, = [figure for figure in evaluation.figures
               if figure.name == name and figure.corner == corner and figure.case == case]
    return figure.value


def split_body():
    """The body of figlio_ldo as its own top level, so that a source can hold
    an inner net such as FB."""
    text = NETLIST.read_text()
    return re.search(r"^\.subckt figlio_ldo .*?$(.*?)^\.ends", text, re.M | re.S).group(1).strip()


def reference():
    """MTR and MTB of the top cell, which set the OTAs' tails at PBV from NB."""
    lines = [line for line in split_body().splitlines() if line.startswith(("XMTR_", "XMTB_"))]
    assert any(line.startswith("XMTR_") for line in lines) and any(line.startswith("XMTB_") for line in lines)
    return "\n".join(lines)


TRIPS = """{reference}
vin  vin  0 2.7
vout vout 0 1.8
vref vref 0 0.9
vfb  fb   0 0.9
ven  en   0 1.8
vsss vss  0 0
xen  vin en en_hv enb vss figlio_en
xb   vin en_hv enb vref nb pb vss figlio_bias
xa   vout vref fb pbv oa vss figlio_ota_a
xo   vout fb vref pbv ob vss figlio_ota_b
.control
set num_threads=1
dc vfb 0.8 1.0 0.0002
meas dc fa when v(oa)=0.9 fall=1
meas dc fb when v(ob)=0.9 rise=1
let a = (0.9 - fa) * 1e3
let b = (fb - 0.9) * 1e3
echo "trip_a_mv = $&a"
echo "trip_b_mv = $&b"
.endc
.end
"""


@pytest.mark.parametrize("corner, process, temp, res", [("ss_cold", "ss", -40, "high"), ("ff_hot", "ff", 125, "low")])
def test_trip_of_each_ota_against_a_dc_sweep(hand, tmp_path, corner, process, temp, res):
    # VOUT held at 1.8 V: OTA A's output falls through mid-swing as FB rises
    # past VREF less its trip, OTA B's rises as FB passes VREF plus its trip;
    # the hand model puts each trip where its output device sinks what the
    # narrow side gives at mid-swing
    found = run(tmp_path, "trips", TRIPS.format(reference=reference()), process, temp, res, res)
    for label in ("a", "b"):
        model = fast_value(hand, f"trip_{label}_mv", corner, "2.7v")
        simulated = found[f"trip_{label}_mv"][0]
        print(f"OTA {label.upper()} trip at FB at {corner}: hand {model:.2f} mV, dc sweep {simulated:.2f} mV")
        assert simulated > 0
        assert model == pytest.approx(simulated, rel=0.15)


# OTA A's crossing and firing within the load edge, measured on the bench's own run
DELAY = """\
meas tran crossing when v(xdut.fb)={fb:.5f} fall=1 td=9u
meas tran firing when v(xdut.gpd)={threshold:.4f} rise=1 td=9u
let delay = (firing - crossing) * 1e9
echo "delay_ns = $&delay"
"""


def load_step(folder, corner, temp, res="nom", cap="nom", extra="", step=None):
    """The committed load_step bench, one case: VIN 2.7 V and C_L 0, with
    extra lines after its undershoot, and with step as its largest time step
    where given."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined)
    text = environment.get_template("sky130_load_step.sp.j2").render(
        kit="sky130", generator="tests/test_ldo_benches.py", template="sky130_load_step.sp.j2", hand={},
        vins=[2.7], caps=["0"])
    anchor = 'echo "undershoot_mv = $&under"\n'
    assert anchor in text
    if step is not None:
        assert text.count("tran 5n ") == 1
        text = text.replace("tran 5n ", f"tran {step} ")
    body = "\n".join(text.replace(anchor, anchor + extra).splitlines()[1:])
    return run(folder, "load_step", body, corner, temp, res, cap)


def test_hand_delay_and_undershoot_against_load_step_at_tt(hand, tables, tmp_path):
    # tt, VIN 2.7 V and C_L 0: the deepest VOUT of the pulse, and the time
    # from FB's crossing of VREF less OTA A's trip to GPD at MGPD's threshold
    trip = fast_value(hand, "trip_a_mv", "tt", "2.7v") * 1e-3
    threshold = fast.drive_threshold(lookup(tables, "sky130", "tt"), committed_devices(), "MGPD")
    found = load_step(tmp_path, "tt", 27, extra=DELAY.format(fb=ldo.VREF_V - trip, threshold=threshold))
    for figure, name, unit in (("droop_enhanced_mv", "undershoot_mv", "mV"), ("ota_a_delay_ns", "delay_ns", "ns")):
        model = fast_value(hand, figure, "tt", "2.7v_0pf")
        simulated = found[name][0]
        print(f"{name} at tt, 2.7 V, 0 pF: hand {model:.1f} {unit}, load_step {simulated:.1f} {unit}")
        assert simulated / 1.5 <= model <= simulated * 1.5


def test_hand_release_against_load_step_at_ss_hot(hand, tmp_path):
    # ss_hot, VIN 2.7 V and C_L 0, the case of the hand model's highest
    # release: VOUT's rise over its settled value after the pulse's fall
    found = load_step(tmp_path, "ss", 125, "high", "high")
    model = fast_value(hand, "overshoot_release_mv", "ss_hot", "2.7v_0pf")
    simulated = found["overshoot_mv"][0]
    print(f"release at ss_hot, 2.7 V, 0 pF: hand {model:.1f} mV, load_step {simulated:.1f} mV")
    assert simulated / 1.5 <= model <= simulated * 1.5


# The bench's largest time step of 5 ns, chosen for moving undershoot and
# overshoot by at most 0.5 mV against a step of 2 ns at tt, VIN 2.7 V and 0 pF.
@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): a step of 5 ns reads the overshoot at tt, "
                                       "2.7 V and 0 pF 6.8 mV below a step of 2 ns")
def test_load_step_time_step_against_two_nanoseconds(tmp_path):
    coarse = load_step(tmp_path / "coarse", "tt", 27)
    fine = load_step(tmp_path / "fine", "tt", 27, step="2n")
    for name in ("undershoot_mv", "overshoot_mv"):
        print(f"{name} at tt, 2.7 V, 0 pF: 5 ns {coarse[name][0]:.2f} mV, 2 ns {fine[name][0]:.2f} mV")
    for name in ("undershoot_mv", "overshoot_mv"):
        assert coarse[name][0] == pytest.approx(fine[name][0], abs=0.5)


# At no load and 0 pF the cycle check finds that MPD's firing current, held
# for OTA B's delay, carries VOUT past OTA A's trip, and MPU's past OTA B's,
# cycles that load_step and the 20-pulse train do not show (tests/misses.md).
@pytest.mark.xfail(strict=True, reason="listed miss: cycle check finds cycles that the bench lacks")
def test_committed_paths_keep_a_cycle_margin(hand):
    margins = [figure for figure in hand.figures if figure.name == "cycle_margin_mv"]
    assert len(margins) == 2 * 2 * 2 * len(FAST_CORNERS)
    least = min(margins, key=lambda figure: (figure.value, figure.corner, figure.case))
    print(f"least cycle margin {least.value:.1f} mV at {least.corner} {least.case}")
    assert least.value >= 0


# The fast-loop model takes a firing as MPU's or MPD's whole firing current
# for the OTA's delay, and at 0 pF it finds that enough to leave the window
# between the trips; the bench shows no cycle (tests/misses.md).
@pytest.mark.xfail(strict=True, reason="listed miss: fast-loop model predicts a cycle that the bench lacks")
def test_fast_loop_ripple_against_load_step_at_ss_cold(hand, tmp_path):
    # where the hand model keeps each firing inside the window between the
    # trips it predicts no cycle, and the settled ripple stays well inside
    # the window; where a firing leaves the window, the ripple spans it
    found = load_step(tmp_path, "ss", -40, "high", "high")
    window = fast_value(hand, "fast_window_mv", "ss_cold", "2.7v")
    for index, load in enumerate(("10ma", "0ma")):
        predicted = fast_value(hand, "fast_ripple_mv", "ss_cold", f"2.7v_{load}_0pf")
        simulated = found["ripple_mv"][index]
        print(f"ss_cold, 2.7 V, 0 pF, {load} plateau: hand ripple {predicted:.2f} mV, load_step {simulated:.2f} mV, "
              f"window {window:.1f} mV")
        if predicted == 0:
            assert simulated < window / 4
        else:
            assert simulated > window / 2


# OTA A's wide side M13 against its narrow side M14: 5 to 4 fingers falls
# below its need at every corner, 7 to 5 at ss_cold alone (21.5 against
# 22.5 mV), and 10 to 7 holds at all three (22.3 against 21.5 mV at ss_cold)
@pytest.mark.parametrize("wide, narrow, corner", [(5, 4, "tt"), (7, 5, "ss_cold"), (10, 7, None)])
def test_sizing_with_trip_below_its_need_is_refused(tables, wide, narrow, corner):
    given = committed_devices()
    given["M13"] = {**given["M13"], "fingers": wide}
    given["M14"] = {**given["M14"], "fingers": narrow}
    if corner is None:
        hand_with_devices(tables, given)
        return
    with pytest.raises(FiglioError, match=rf"^trip point of OTA A is [0-9.]+ mV at FB at {corner} 2.7 V, below "
                                          r"the combined 3 sigma offset, load-regulation drop and margin "
                                          r"[0-9.]+ mV$") as caught:
        hand_with_devices(tables, given)
    assert "\n" not in str(caught.value)


# ----------------------------------------------------------------------------
# Offsets of the fast OTA and the EA from mismatch samples
# ----------------------------------------------------------------------------

MISMATCH_SAMPLES = 40


def trip_spread(tmp_path, cell, pins, count=MISMATCH_SAMPLES):
    """The input offsets of count copies of a cell, each with its own
    threshold mismatch from the kit's tt_mm section, as the FB at which each
    output crosses mid-swing in one sweep of FB; one bias cell, and one MTR
    and MTB on VOUT, feed them all."""
    kit = kits.load("sky130")
    env = kit.prepare(tmp_path)
    lines = ["* input offsets of one cell in mismatch samples", ".option seed=11",
             *kit.model_lines("tt", mismatch=True), ".temp 27", f".include {NETLIST}", reference(),
             "vin vin 0 2.7", "vout vout 0 1.8", "vref vref 0 0.9", "vfb fb 0 0.9", "ven en 0 1.8", "vsss vss 0 0",
             "xen vin en en_hv enb 0 figlio_en", "xbias vin en_hv enb vref nb pb 0 figlio_bias"]
    control = [".control", "set num_threads=1", "dc vfb 0.84 0.96 0.0002"]
    for k in range(count):
        lines.append(f"x{k} {pins.format(out=f'o{k}')} {cell}")
        control += [f"meas dc c{k} when v(o{k})=0.9 cross=1", f"let t{k} = (c{k} - 0.9) * 1e3",
                    f'echo "crossing_mv = $&t{k}"']
    (tmp_path / "spread.sp").write_text("\n".join(lines + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=900)
    values = [float(v) for v in re.findall(r"^crossing_mv = ([-+0-9.eE]+)$", result.stdout, re.M)]
    if len(values) != count:
        pytest.fail(f"{len(values)} of {count} crossings found:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


# 40 copies of OTA A on core devices, whose trips spread as its offset, and
# 40 copies of the EA, open loop, with FB where G crosses mid-swing; 40
# samples hold the sample spread within 0.7 to 1.3 times the true one at
# about two standard errors
@pytest.mark.parametrize("cell, pins, figure", [
    ("figlio_ota_a", "vout vref fb pbv {out} 0", "ota_a_sigma_mv"),
    ("figlio_ea", "vin vref fb nb {out} d{out} 0", "ea_sigma_mv"),
])
def test_offset_against_mismatch_samples(hand, tmp_path, cell, pins, figure):
    values = trip_spread(tmp_path, cell, pins)
    spread = statistics.stdev(values)
    model = fast_value(hand, figure, "tt", "2.7v")
    print(f"{cell} crossing over {len(values)} samples: mean {statistics.mean(values):.2f} mV, "
          f"sigma {spread:.2f} mV; hand sigma {model:.2f} mV")
    assert 0.7 < spread / model < 1.3


# ----------------------------------------------------------------------------
# OTA A's firing point at the corner where its built-in trip is largest
# ----------------------------------------------------------------------------

# The mismatch bench's open-loop search, with no mismatch, at fs_hot, where the
# hand model puts OTA A's built-in trip furthest below VREF. The specification
# runs its mismatch samples at tt only, so the rows trip_a_mismatch and
# trip_b_mismatch do not see this corner.
@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): at fs_hot, without mismatch, OTA A's output "
                                       "crosses half of VOUT with VSNS about 122 mV below VOUT's no-load value, past "
                                       "the 100 mV of the undershoot row")
def test_trip_a_within_the_undershoot_budget_at_fs_hot(tmp_path):
    found = run(tmp_path, "mismatch", bench("mismatch"), "fs", 125)
    print(f"OTA A fires {found['trip_a_mv'][0]:.1f} mV, OTA B {found['trip_b_mv'][0]:.1f} mV from VOUT at fs_hot")
    assert 10.0 < found["trip_a_mv"][0] < 100.0


# The mismatch bench prints nothing and exits non-zero when its operating
# point holds no working bias, as one fs_hot sample's did (VR at -1.28 V, PB
# below VSS); here a source on PB puts it below VSS. The same deck without it
# prints its figures.
@pytest.mark.parametrize("forced", ["", "vbad xdut.pb 0 -0.5\n"])
def test_mismatch_bench_refuses_an_operating_point_without_a_working_bias(tmp_path, forced):
    kit = kits.load("sky130")
    env = kit.prepare(tmp_path)
    body = bench("mismatch").replace(".control\n", forced + ".control\n", 1)
    deck = ["* mismatch of figlio_ldo at tt", *kit.model_lines("tt"), ".temp 27", f".include {NETLIST}", body]
    (tmp_path / "mismatch.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=600)
    printed = re.findall(r"^(\w+) = [-+0-9.eE]+$", result.stdout, re.M)
    if forced:
        assert result.returncode != 0
        assert "the operating point holds no working bias (VR" in result.stdout
        assert not {"iq_ua", "trip_a_mv", "trip_b_mv"} & set(printed)
    else:
        assert result.returncode == 0, result.stdout[-2000:]
        assert {"iq_ua", "vout_error_mv", "gate_drive_v", "trip_a_mv", "trip_b_mv"} <= set(printed)
