# ============================================================================
# tests/test_sizing.py   Hand sizing of the pass device and input pair
# ============================================================================

import json

import pytest

from conftest import CASES, ROOT
from figlio import FiglioError
from figlio.design.cells import size_cells, size_pair, size_pass


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

def test_pass_at_capacity_keeps_36_fingers(kit):
    size = size_pass(kit, CASES / "spec_pass_at_capacity.toml")
    assert size["fingers"] == 36
    assert size["worst_corner"] == "sf_hot"


def test_pass_just_past_capacity_adds_two_fingers(kit):
    size = size_pass(kit, CASES / "spec_pass_past_capacity.toml")
    assert size["fingers"] == 38


@pytest.mark.parametrize("case", ["spec_corners_tt_first", "spec_corners_sf_first"])
def test_pass_sized_at_weakest_corner_in_either_order(kit, case):
    size = size_pass(kit, CASES / f"{case}.toml")
    assert size["worst_corner"] == "sf_hot"
    assert size["fingers"] == 36


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def test_pair_at_width_keeps_26_5(kit):
    assert size_pair(kit, CASES / "spec_pair_at_width.toml")["w_finger_um"] == 26.5


@pytest.mark.parametrize("case", ["spec_pair_lower_tighter", "spec_pair_upper_tighter"])
def test_pair_sized_for_tighter_bound_in_either_order(kit, case):
    assert size_pair(kit, CASES / f"{case}.toml")["w_finger_um"] == 27.0


# ----------------------------------------------------------------------------
# Refused specifications
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("spec_garbled",        "garbled"),
    ("spec_no_pass_row",    "no row pass_on_current"),
    ("spec_min_not_number", "no number min"),
    ("spec_no_corners",     "no corners"),
    ("spec_corner_no_temp", "without name, process or temp"),
    ("spec_absent",         "missing"),
])
def test_bad_specification_is_refused(kit, case, message):
    with pytest.raises(FiglioError, match=message):
        size_pass(kit, CASES / f"{case}.toml")


# ----------------------------------------------------------------------------
# Committed sizing
# ----------------------------------------------------------------------------

def test_committed_sizing_is_the_hand_sizing(kit):
    committed = json.loads((ROOT / "designs" / "sky130" / "cells.json").read_text())
    committed.pop("generated")
    assert committed == size_cells(kit, ROOT / "signoff" / "cells_sky130.limits.toml")
