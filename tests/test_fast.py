# ============================================================================
# tests/test_fast.py   Trip points and fast loop of the enhancement loop
# ============================================================================

import math

import pytest

from figlio import FiglioError, kits
from figlio.design import fast

KIT = kits.load("sky130")


class Table:
    """A made-up gm/ID table: a square-law device whose current per um at a
    VGS is k (VGS - 0.5)^2, with fixed capacitances per um."""
    widths = (5.0, 10.0)

    def __init__(self, k=1.0):
        self.k = k

    def point(self, kind, w, l, vgs, vds, vsb):
        over = max(vgs - 0.5, 1e-3)
        density = self.k * over ** 2 / l
        return {"gm_id": 2 / over, "id_w_ua_per_um": density, "gm_gds": 100.0, "ft_hz": 1e8,
                "cgg_ff_per_um": 2.0 * l, "cgd_ff_per_um": 0.2, "vth_v": 0.5}


def devices(wide=6, narrow=4):
    mos = {"w_um": 5.0, "l_um": 4.0}
    found = {name: {**mos, "fingers": 2} for name in ("M12", "M15", "M16", "MP1")}
    found["M13"] = {**mos, "fingers": wide}
    found["M14"] = {**mos, "fingers": narrow}
    return found


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

def test_built_in_trip_is_the_narrow_side_vsg_over_the_wide_one():
    # square law: at equal currents VSG - 0.5 scales as 1/sqrt(W)
    tail = 1e-6 * 2 / 2          # M12 is as wide as MP1
    trip = fast.built_in_trip(Table(), devices(), fast.OTA_A, 1e-6)
    half = tail / 2 * 1e6 * 4.0  # uA x L
    expected = math.sqrt(half / 20) - math.sqrt(half / 30)
    assert trip == pytest.approx(expected, rel=1e-4)


def test_wider_ratio_gives_larger_trip():
    assert fast.built_in_trip(Table(), devices(8, 4), fast.OTA_A, 1e-6) > \
        fast.built_in_trip(Table(), devices(6, 4), fast.OTA_A, 1e-6)


@pytest.mark.parametrize("wide, narrow", [(4, 4), (3, 4)])
def test_pair_that_would_idle_high_is_refused(wide, narrow):
    with pytest.raises(FiglioError, match="must be wider"):
        fast.built_in_trip(Table(), devices(wide, narrow), fast.OTA_A, 1e-6)


def test_trip_needs_offset_drop_and_margin():
    offsets = fast.Offsets(3e-3, 4e-3)
    found = fast.trip(20e-3, offsets, 0.5, 1.0, 10e-3)
    assert found.sigma_v == pytest.approx(5e-3)
    assert found.drop_v == pytest.approx(5e-3)
    assert found.needed_v == pytest.approx(3 * 5e-3 + 5e-3 + fast.TRIP_MARGIN_V)
    assert found.far_v == pytest.approx(20e-3 + 15e-3)


def test_trip_just_above_its_need_passes_and_just_below_is_refused():
    offsets = fast.Offsets(3e-3, 4e-3)
    needed = fast.trip(0.0, offsets, 0.5, 1.0, 10e-3).needed_v
    fast.check_trip(fast.trip(needed + 1e-6, offsets, 0.5, 1.0, 10e-3), "OTA A", "tt")
    with pytest.raises(FiglioError, match=r"below the combined 3 sigma offset") as caught:
        fast.check_trip(fast.trip(needed - 1e-6, offsets, 0.5, 1.0, 10e-3), "OTA A", "tt")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("beta", [0.0, -0.5])
def test_trip_refuses_a_bad_feedback_factor(beta):
    with pytest.raises(FiglioError):
        fast.trip(20e-3, fast.Offsets(3e-3, 4e-3), beta, 1.0, 10e-3)


def test_sigma_of_unequal_pair():
    avt = KIT.mismatch_avt("pfet")
    assert fast.pair_sigma(KIT, "pfet", 120.0, 80.0) == pytest.approx(avt * math.sqrt(1 / 120 + 1 / 80))
    with pytest.raises(FiglioError):
        fast.pair_sigma(KIT, "pfet", 0.0, 80.0)


def test_missing_device_is_refused():
    found = devices()
    del found["M14"]
    with pytest.raises(FiglioError, match="no device M14"):
        fast.built_in_trip(Table(), found, fast.OTA_A, 1e-6)


# ----------------------------------------------------------------------------
# Fast loop
# ----------------------------------------------------------------------------

def test_fast_loop_excursion_by_capacitance_and_by_fast_path():
    # 20 ns delay, 5 uA into 5 pF moves G by 20 mV; 1 mS times that is 20 uA,
    # plus 80 uA injected: 100 uA, over 10 pF for 20 ns is 200 mV, or 100 mV
    # through a 1 mS fast path, the smaller
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, 0.15)
    assert found.gate_step_v == pytest.approx(20e-3)
    assert found.imbalance_a == pytest.approx(100e-6)
    assert found.excursion_v == pytest.approx(0.1)
    assert found.inside


def test_fast_loop_just_past_the_window_is_outside():
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, 0.1 - 1e-6)
    assert not found.inside
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, 0.1 + 1e-6)
    assert found.inside


def test_fast_loop_takes_the_smaller_bound_in_either_order():
    # C_out bound below the fast-path bound, then the reverse
    by_cap = fast.fast_loop(20e-9, 0.0, 5e-12, 1e-3, 1e-4, 100e-6, 40e-12, 1.0)
    assert by_cap.excursion_v == pytest.approx(100e-6 * 20e-9 / 40e-12)
    by_path = fast.fast_loop(20e-9, 0.0, 5e-12, 1e-3, 1e-2, 100e-6, 40e-12, 1.0)
    assert by_path.excursion_v == pytest.approx(100e-6 / 1e-2)


@pytest.mark.parametrize("args", [
    (0.0, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, 0.1),
    (20e-9, -5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, 0.1),
    (20e-9, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 0.0, 0.1),
    (20e-9, 5e-6, 5e-12, 1e-3, 1e-3, 80e-6, 10e-12, float("nan")),
])
def test_fast_loop_refuses_garbled_input(args):
    with pytest.raises(FiglioError):
        fast.fast_loop(*args)


def test_ota_delay_is_load_times_threshold_over_tail():
    found = devices()
    found.update({"MGPD": {"w_um": 1.0, "l_um": 0.5, "fingers": 1}})
    delay = fast.ota_delay(Table(), found, fast.OTA_A, (("MGPD", "nfet"),), 1e-6)
    # MGPD's gate 2 fF/um x L 0.5 x 1 um, and Cgd of M14 (4 x 5 um) and M16 (2 x 5 um)
    load = (1.0 + 0.2 * 20 + 0.2 * 10) * 1e-15
    assert delay == pytest.approx(load * 0.5 / 1e-6, rel=1e-6)
