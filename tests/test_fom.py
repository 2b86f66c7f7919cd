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
