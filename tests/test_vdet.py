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

# The comparator's tail mirrors PB; in these decks PB is a diode of the
# bias's MP1 (two fingers of 5/4 um) over 1 MOhm, about 2 uA at VIN 3 V.
BIAS_LINES = [f"xpb{i} pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 mult=1 m=1" for i in (1, 2)] + \
             ["rpb pb 0 1meg"]
# the comparator's thresholds, from dc sweeps of VIN up and then down, against
# the hand figures within this share
COMPARATOR_TOLERANCE = 0.01
# The hand model's hold voltage is where the EA's tail M9 leaves saturation;
# the loop still holds FB within 5 mV some way below it, so the hand figure
# must lie at or above the simulated one, and within this share of it.
HOLD_CORNER  = "ss_cold"
HOLD_ABOVE   = 0.20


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
        # VREF at 0 V keeps the comparator's MVA on, so VL follows the first stage
        deck = [f"* figlio_vdet at {name}", *kit.model_lines(process, res, res), f".temp {temp:g}", cell,
                "vin vin 0 2", "venb enb 0 0", "vref vref 0 0", *BIAS_LINES,
                "xd vin enb vref pb vl vlb 0 figlio_vdet",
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


def _run(folder, deck):
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return run, run.stdout + run.stderr


def _figure(run, text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == 1, text[-3000:]
    return float(found[0])


@pytest.mark.parametrize("name", CORNERS)
def test_comparator_thresholds_against_ngspice(tables, tmp_path, name):
    # VIN swept up from 1.8 V and then down from 3.0 V: VL falls through VIN / 2
    # at the rising threshold and rises through it again at the falling one,
    # once MVH has shorted RH
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load("sky130")
    sizes = committed_sizes(kit)
    _, process, temp, res = {c[0]: c for c in ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml").corners}[name]
    deck = [f"* figlio_vdet's comparator at {name}", *kit.model_lines(process, res, res), f".temp {temp:g}",
            detector_cell(), "vin vin 0 2", "venb enb 0 0", "vref vref 0 0.9", *BIAS_LINES,
            "xd vin enb vref pb vl vlb 0 figlio_vdet",
            ".control", "set num_threads=1",
            "dc vin 1.8 3.0 0.001", "let d = v(vl) - v(vin) / 2", "meas dc up when d=0 fall=last",
            'echo "rising_v = $&up"',
            "dc vin 3.0 1.8 -0.001", "let d = v(vl) - v(vin) / 2", "meas dc down when d=0 rise=1",
            'echo "falling_v = $&down"', ".endc", ".end"]
    run, text = _run(tmp_path / name, deck)
    hand = vdet.comparator(sizes, ldo.VREF_V)
    rising, falling = _figure(run, text, "rising_v"), _figure(run, text, "falling_v")
    print(f"{name}: rising hand {hand.rising_v:.4f} V, ngspice {rising:.4f} V; "
          f"falling hand {hand.falling_v:.4f} V, ngspice {falling:.4f} V")
    assert abs(rising / hand.rising_v - 1) <= COMPARATOR_TOLERANCE
    assert abs(falling / hand.falling_v - 1) <= COMPARATOR_TOLERANCE


def test_hold_voltage_against_ngspice(tables, tmp_path):
    # figlio_ldo with the detector cut out (VL at VSS, VLB at VIN), VIN falling
    # slowly from 3.0 to 1.5 V: the VIN at which FB has fallen 5 mV below its
    # value at 3.0 V, against the hand model's hold voltage
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = kits.load("sky130")
    _, process, temp, res = {c[0]: c for c in ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml").corners}[HOLD_CORNER]
    netlist = (ROOT / "designs" / "sky130" / "figlio_ldo.spice").read_text()
    cut, count = re.subn(r"^XVDET .*$", "RVLX VL VSS 1\nRVLBX VLB VIN 1", netlist, flags=re.M)
    assert count == 1, "the committed netlist holds no single XVDET"
    folder = tmp_path / "hold"
    folder.mkdir()
    (folder / "cut.spice").write_text(cut)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = [f"* figlio_ldo without its VIN detector at {HOLD_CORNER}", *kit.model_lines(process, res, res),
            f".temp {temp:g}", ".include cut.spice",
            "vin vin 0 pwl(0 0 5u 3.0 40u 3.0 240u 1.5)", "vref vref 0 0.9", "ven en 0 1.8",
            "xdut vin vout vout vref en 0 figlio_ldo", "cload vout 0 1e-18",
            ".control", "set num_threads=1", "tran 20n 240u",
            "meas tran fb0 find v(xdut.fb) at=39u", "let d = v(xdut.fb) - fb0 + 0.005",
            "meas tran th when d=0 fall=1 from=40u to=240u", "meas tran vh find v(vin) at=$&th",
            'echo "hold_v = $&vh"', ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    simulated = _figure(run, run.stdout + run.stderr, "hold_v")
    from test_ldo_benches import committed_devices, hand_with_devices
    evaluation = hand_with_devices(tables, committed_devices())
    hand, = [figure.value for figure in evaluation.figures
             if figure.name == "vin_hold_v" and figure.corner == HOLD_CORNER]
    print(f"{HOLD_CORNER}: hold hand {hand:.4f} V, ngspice {simulated:.4f} V")
    assert simulated <= hand <= simulated * (1 + HOLD_ABOVE)


# ----------------------------------------------------------------------------
# Comparator, release and window: refusals and edges
# ----------------------------------------------------------------------------

def test_comparator_thresholds_by_hand():
    # RH 1, RT 10, RB 6 segments of one body: 0.9 * 17 / 6 and 0.9 * 16 / 6
    body = {"w_um": 0.35, "l_um": 175.0}
    sizes = {"RH": dict(body, fingers=1), "RT": dict(body, fingers=10), "RB": dict(body, fingers=6)}
    found = vdet.comparator(sizes, 0.9)
    assert found.rising_v == pytest.approx(2.55, rel=1e-12)
    assert found.falling_v == pytest.approx(2.40, rel=1e-12)


def test_comparator_missing_a_resistor_is_refused():
    body = {"w_um": 0.35, "l_um": 175.0, "fingers": 1}
    with pytest.raises(FiglioError, match="no device 'RB'"):
        vdet.comparator({"RH": body, "RT": body}, 0.9)


@pytest.mark.parametrize("vref", [0.0, -0.9, float("nan")])
def test_comparator_garbled_vref_is_refused(vref):
    body = {"w_um": 0.35, "l_um": 175.0, "fingers": 1}
    with pytest.raises(FiglioError):
        vdet.comparator({"RH": body, "RT": body, "RB": body}, vref)


def test_release_takes_the_greater_in_both_orders():
    low, high = vdet.Comparator(2.55, 2.40), vdet.Comparator(2.90, 2.80)
    assert vdet.release(2.0, low) == (2.55, 2.40)
    assert vdet.release(2.0, high) == (2.90, 2.80)
    assert vdet.release(2.6, low) == (2.6, 2.6)
    assert vdet.release(2.45, low) == (2.55, 2.45)


def test_window_just_inside_passes():
    vdet.check_window(2.699, 2.40, 2.399, 2.7, "tt")


def test_rising_threshold_at_the_least_vin_is_refused():
    with pytest.raises(FiglioError, match="lets go at 2.700 V at ss_cold, not below the least VIN of 2.7 V"):
        vdet.check_window(2.70, 2.40, 2.30, 2.7, "ss_cold")


def test_falling_threshold_at_the_hold_voltage_is_refused():
    with pytest.raises(FiglioError, match="only below 2.400 V at sf_cold, not above the 2.400 V"):
        vdet.check_window(2.55, 2.40, 2.40, 2.7, "sf_cold")


def test_hold_voltage_missing_the_tail_is_refused(tables):
    kit = kits.load("sky130")
    sizes = {name: size for name, size in committed_sizes(kit).items() if name != "M9"}
    with pytest.raises(FiglioError, match="no device 'M9'"):
        vdet.hold_voltage(lookup(tables, "sky130", "tt"), sizes, (26.5, 5.0, 4), 1e-6, 0.9, 1.8)


def test_hold_voltage_grows_with_the_bias(tables):
    # more tail current: a larger VSG of M1 and a larger saturation voltage of M9
    kit = kits.load("sky130")
    sizes, table = committed_sizes(kit), lookup(tables, "sky130", "ss_cold")
    assert vdet.hold_voltage(table, sizes, (26.5, 5.0, 4), 2e-6, 0.9, 1.0) > \
        vdet.hold_voltage(table, sizes, (26.5, 5.0, 4), 1e-6, 0.9, 1.0)


def test_hold_voltage_is_at_least_vout(tables):
    kit = kits.load("sky130")
    assert vdet.hold_voltage(lookup(tables, "sky130", "tt"), committed_sizes(kit), (26.5, 5.0, 4), 1e-6, 0.9,
                             3.0) == 3.0
