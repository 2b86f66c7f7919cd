# ============================================================================
# tests/test_fom.py   Transient figure of merit and the hand-model command
# ============================================================================

import re

import pytest

from conftest import ROOT, run_cli
from figlio import FiglioError
from figlio.fom import fom_fs


def test_letter_figure_is_recomputed(tmp_path):
    result = run_cli(["fom", "--letter"], tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert printed == {"letter_fom_fs": "12.19", "recomputed_fom_fs": "12.19"}


def test_fom_by_hand():
    # 1 * 5 pF * 100 mV * 243.8 uA / (100 mA)^2 = 1.219e-14 s
    assert fom_fs(5.0, 100.0, 243.8, 100.0, 1.0) == pytest.approx(12.19, rel=1e-4)
    # a slower edge and a smaller step raise the figure
    assert fom_fs(5.0, 100.0, 243.8, 50.0, 2.0) == pytest.approx(8 * 12.19, rel=1e-4)


def test_fom_command_prints_one_line(tmp_path):
    result = run_cli(["fom", "--c-tot-pf", "100", "--dv-mv", "200", "--iq-ua", "50", "--iload-ma", "10",
                      "--k", "1"], tmp_path)
    assert result.returncode == 0, result.stderr
    # 100 pF * 200 mV * 50 uA / (10 mA)^2 = 1e-11 s
    assert result.stdout == "fom_fs = 1e+04\n"


@pytest.mark.parametrize("arguments", [(0.0, 100, 243.8, 100, 1), (5, 100, 243.8, -1e-9, 1),
                                       (5, 100, float("nan"), 100, 1), (5, "100", 243.8, 100, 1)])
def test_bad_fom_input_is_refused(arguments):
    with pytest.raises(FiglioError, match="fom: "):
        fom_fs(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (["fom", "--c-tot-pf", "5"], "fom needs --dv-mv --iq-ua --iload-ma or --letter"),
    (["fom", "--c-tot-pf", "5", "--dv-mv", "100", "--iq-ua", "1", "--iload-ma", "0"], "fom: iload_ma must be positive"),
])
def test_fom_command_stops_on_bad_input(tmp_path, arguments, message):
    result = run_cli(arguments, tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"figlio: error: {message}"]


# ----------------------------------------------------------------------------
# Hand-model command
# ----------------------------------------------------------------------------

def hand(tmp_path, text):
    design = tmp_path / "hand.toml"
    if text is not None:
        design.write_text(text)
    return run_cli(["hand", "--kit", "sky130", "--design", str(design)], tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,                             "is missing"),
    ("pass_gm_id = \n",                "is garbled"),
    ("pass_gm_id = 6.0\n",             "missing pass_finger_um"),
])
def test_hand_command_stops_on_bad_design(tmp_path, text, message):
    result = hand(tmp_path, text)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1 and len(lines) == 1, result.stderr
    assert message in lines[0]


STARTING_POINT = (ROOT / "designs" / "sky130" / "hand.toml").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("second_share    = 0.25", "second_sharex   = 0.25", "reference lacks reference.second_share"),
    ("[reference]", "reference = 2.0\n[unused]", "missing bias or reference, unknown unused"),
    ("nfet_l_um       = 4.0", "nfet_l_um       = -4.0", "reference.nfet_l_um must be positive"),
    ("pfet_fingers    = 2", "pfet_fingers    = 0", "reference.pfet_fingers must be positive"),
    ("pass_finger_um   = 10.0\n", "", "missing pass_finger_um"),
    ("bias_a           = 2.4e-6", "bias_a           = 2.4e-6\nbias_m = 1.0", "unknown bias_m"),
])
def test_hand_command_stops_on_a_changed_starting_point(tmp_path, old, new, message):
    assert old in STARTING_POINT
    result = hand(tmp_path, STARTING_POINT.replace(old, new))
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1 and len(lines) == 1, result.stderr
    assert message in lines[0]


def test_hand_command_refuses_unknown_kit(tmp_path):
    result = run_cli(["hand", "--kit", "nokit"], tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == "figlio: error: unknown kit 'nokit' (known kits: sky130, sg13g2)"


# ----------------------------------------------------------------------------
# Figure of merit of a design from a signoff run folder
# ----------------------------------------------------------------------------

from figlio import kits
from figlio.fom import design_fom, load_step_cases, on_chip_capacitance_pf, spice_number

SKY130 = kits.load("sky130")

# two transients at C_L 0 and one at 100 pF, as the load_step deck writes them
DECK = """\
* load_step
.control
alter @vin[pwl] = [ 0 2.7 1u 2.7 ]
alter cload c = 1e-18
tran 5n 23.0u
alter cload c = 100p
tran 5n 23.0u
alter @vin[pwl] = [ 0 0 5u 3.6 ]
alter cload c = 1e-18
tran 5n 29u
.endc
"""

# one 10x10 um plate in the top cell and a cell of two 20x20 um plates placed
# twice: 100 + 2 * 2 * 400 = 1700 um2, 3.4 pF at 2 fF/um2
NETLIST = """\
* netlist
.subckt figlio_plates A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XC2 A B sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
.subckt figlio_ldo VIN VOUT VSNS VREF EN VSS
XCC G CR sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XP1 VOUT VSS figlio_plates
XP2 VOUT VSS figlio_plates
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends
"""


def run_folder(tmp_path, steps, iq=("50.0", "48.0")):
    for bench, text in (("load_step", "".join(f"undershoot_mv = {u}\novershoot_mv = {o}\n" for u, o in steps)),
                        ("dc", "".join(f"iq_ua = {value}\n" for value in iq))):
        folder = tmp_path / "run" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Circuit: * run at tt\n" + text)
    (tmp_path / "load_step.sp").write_text(DECK)
    (tmp_path / "figlio_ldo.spice").write_text(NETLIST)
    return tmp_path / "run", tmp_path / "load_step.sp", tmp_path / "figlio_ldo.spice"


def test_cases_and_plates_of_a_small_deck_and_netlist(tmp_path):
    run, deck, netlist = run_folder(tmp_path, [(1, 1)] * 3)
    assert load_step_cases(deck) == [(2.7, 0.0), (2.7, 100.0), (3.6, 0.0)]
    assert on_chip_capacitance_pf(netlist, "figlio_ldo", SKY130.MIM_DEVICE, 2e-15) == pytest.approx(3.4)
    assert spice_number("100p") == pytest.approx(1e-10)
    assert spice_number("1e-18") == 1e-18


@pytest.mark.parametrize("steps", [[(120, 80), (90, 60), (100, 70)], [(100, 70), (90, 60), (120, 80)]])
def test_design_fom_by_hand(tmp_path, steps):
    # C_L 0: the larger dV of the two cases at 0 pF, 200 mV in either order;
    # the largest iq_ua, 50 uA. 3.4 pF * 200 mV * 50 uA / (10 mA)^2 = 340 fs.
    # C_L 100 pF: 103.4 pF * 150 mV * 50 uA / (10 mA)^2 = 7755 fs
    run, deck, netlist = run_folder(tmp_path, steps, iq=("48.0", "50.0") if steps[0][0] == 100 else ("50.0", "48.0"))
    found = design_fom(run, deck, netlist, SKY130)
    assert [entry["cload_pf"] for entry in found] == [0.0, 100.0]
    assert [entry["dv_mv"] for entry in found] == [200.0, 150.0]
    assert found[0]["iq_ua"] == 50.0
    assert found[0]["fom_fs"] == pytest.approx(340.0, rel=1e-9)
    assert found[1]["fom_fs"] == pytest.approx(7755.0, rel=1e-9)


def test_committed_design_plates_by_hand():
    # Cc 5 x 28.28^2, CF 3 x 25.82^2, CFF 2 x 22.36^2, CX 15.81^2, CVB, CL
    # and CDB 22.36^2 each, CDT 16.58^2, CS 15^2, CA and CCO 10^2 each, CD
    # 31.6^2 um2 at 2 fF/um2
    area = 5 * 28.28 ** 2 + 3 * 25.82 ** 2 + 5 * 22.36 ** 2 + 16.58 ** 2 + 15.81 ** 2 + 15 ** 2 + 2 * 10 ** 2 + \
        31.6 ** 2
    found = on_chip_capacitance_pf(ROOT / "designs" / "sky130" / "figlio_ldo.spice", "figlio_ldo",
                                   SKY130.MIM_DEVICE, SKY130.mim_capacitance(1.0))
    assert found == pytest.approx(area * 2e-3, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda run, deck, net: (run / "spec" / "dc" / "tt" / "run.log").unlink(), "no run log"),
    (lambda run, deck, net: (run / "spec" / "dc" / "tt" / "run.log").write_text("iq_ua = nan\n"), "not a number"),
    (lambda run, deck, net: (run / "spec" / "dc" / "tt" / "run.log").write_text("iq_ua = 4x\n"), "not a number"),
    (lambda run, deck, net: (run / "spec" / "dc" / "tt" / "run.log").write_text("quiet\n"), "prints no iq_ua"),
    (lambda run, deck, net: (run / "spec" / "load_step" / "tt" / "run.log").write_text(
        "undershoot_mv = 1\novershoot_mv = 1\n"), "prints 1 undershoots and 1 overshoots for 3 cases"),
    (lambda run, deck, net: deck.write_text("* no tran\n"), "runs no tran"),
    (lambda run, deck, net: deck.write_text("tran 5n 1u\n"), "a tran before vin and cload"),
    (lambda run, deck, net: net.write_text(NETLIST.replace("figlio_ldo", "figlio_other")), "no subcircuit figlio_ldo"),
    (lambda run, deck, net: net.write_text(NETLIST.replace("W=10 L=10", "W=10")), "no W and L on XCC"),
])
def test_design_fom_refuses_a_missing_or_garbled_input(tmp_path, change, message):
    run, deck, netlist = run_folder(tmp_path, [(120, 80), (90, 60), (100, 70)])
    change(run, deck, netlist)
    with pytest.raises(FiglioError, match=message):
        design_fom(run, deck, netlist, SKY130)


def test_fom_command_of_a_run_folder(tmp_path):
    run, deck, netlist = run_folder(tmp_path, [(120, 80), (90, 60), (100, 70)])
    for folder, source in (("benches/sky130", deck), ("designs/sky130", netlist)):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / source.name).write_text(source.read_text())
    result = run_cli(["fom", "--run", str(run), "--kit", "sky130"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "tt C_L 0 pF: c_tot_pf = 3.40, dv_mv = 200.0, iq_ua = 50.00, fom_fs = 340",
        "tt C_L 100 pF: c_tot_pf = 103.40, dv_mv = 150.0, iq_ua = 50.00, fom_fs = 7755",
        "letter_fom_fs = 12.19"]
    missing = run_cli(["fom", "--run", str(run)], tmp_path)
    assert missing.returncode == 1
    assert missing.stderr.strip().splitlines() == ["figlio: error: fom --run needs --kit"]
