# ============================================================================
# tests/test_fast.py   Trip points and fast loop of the enhancement loop
# ============================================================================

import math
import pytest
from scipy.optimize import brentq

from figlio import FiglioError, kits
from figlio.design import fast
from figlio.design.loop import Loop

KIT = kits.load("sky130")

# slope of the made-up devices in weak inversion (V per e-fold of current)
SLOPE_V = 0.04


class Table:
    """A made-up gm/ID table: a device in weak inversion whose current per um
    is 10 nA exp((VGS - 0.5) / SLOPE_V) / L at any VDS, with fixed
    capacitances per um."""

    def __init__(self, widths=(5.0, 10.0)):
        self.widths = widths
        self.kind_widths = {"nfet": widths, "pfet": widths, "nfet_01v8": (1.0, 2.0), "pfet_01v8": (1.0, 2.0),
                            "pfet_01v8_lvt": (2.0, 4.0)}

    def density(self, vgs, l):
        return 0.01 * math.exp((vgs - 0.5) / SLOPE_V) / l

    def point(self, kind, w, l, vgs, vds, vsb):
        return {"gm_id": 1 / SLOPE_V, "id_w_ua_per_um": self.density(vgs, l), "gm_gds": 100.0, "ft_hz": 1e8,
                "cgg_ff_per_um": 2.0 * l, "cgd_ff_per_um": 0.2, "vth_v": 0.5}

    def raw(self, kind, w, l, vgs, vds, vsb):
        current = self.density(vgs, l) * w * 1e-6
        return {"id": current, "gm": current / SLOPE_V, "gds": current / 100 / SLOPE_V, "cgg": 2e-15 * l * w,
                "cgd": 0.2e-15 * w, "vth": 0.5}


def devices(wide=6, narrow=4):
    lvt = {"w_um": 4.0, "l_um": 1.0}
    core = {"w_um": 1.0, "l_um": 2.0}
    hv = {"w_um": 5.0, "l_um": 4.0}
    found = {"M12": {**core, "fingers": 5}, "M15": {**core, "fingers": 1}, "M16": {**core, "fingers": 1},
             "M13": {**lvt, "fingers": wide}, "M14": {**lvt, "fingers": narrow},
             "MTB": {**core, "fingers": 2}, "MTR": {**hv, "fingers": 1}, "MN1": {**hv, "fingers": 2},
             "MGPD": {"w_um": 5.0, "l_um": 0.5, "fingers": 1}, "M17": {"w_um": 1.0, "l_um": 0.5, "fingers": 1},
             "M18": {"w_um": 0.5, "l_um": 4.0, "fingers": 1}, "MGPDL": {"w_um": 5.0, "l_um": 0.5, "fingers": 10}}
    found.update({name: found[twin] for name, twin in zip(fast.OTA_B, fast.OTA_A)})
    return found


def comparator(coupling_f=0.0, found=None):
    found = found or devices()
    return fast.comparator(Table(), found, fast.OTA_A, fast.DRIVEN_A, fast.tail_current(found, fast.OTA_A, 0.8e-6),
                           2.7, 1.8, 0.9, coupling_f)


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

def test_tail_mirrors_the_nb_branch_through_mtr_and_mtb():
    # MTR takes 5 of MN1's 10 um, and M12 carries 5 um over MTB's 2 um
    found = devices()
    assert fast.reference_current(found, 1e-6) == pytest.approx(0.5e-6)
    assert fast.tail_current(found, fast.OTA_A, 1e-6) == pytest.approx(1.25e-6)
    assert fast.drawn_current(found, 1e-6) == pytest.approx(0.5e-6 + 2 * 1.25e-6)


def test_tail_without_its_reference_is_refused():
    found = devices()
    del found["MTB"]
    with pytest.raises(FiglioError, match="no device MTB"):
        fast.tail_current(found, fast.OTA_A, 1e-6)


def test_limit_on_nb_is_read_from_the_table():
    # ten fingers of 5/0.5 um at NB 0.6 V, 10 nA e^2.5 / 0.5 per um
    expected = 0.01e-6 * math.exp(0.1 / SLOPE_V) / 0.5 * 50
    assert fast.limit_current(Table(), devices(), "MGPDL", 0.6) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def test_mismatch_of_the_core_pair_is_avt_over_root_area():
    size = {"w_um": 4.0, "l_um": 1.0, "fingers": 4}
    assert fast.mismatch_sigma(KIT, "pfet_01v8_lvt", size) == \
        pytest.approx(KIT.mismatch_avt("pfet_01v8_lvt") / math.sqrt(16.0))


def test_mismatch_of_nfet_01v8_carries_the_kits_geometry_factor():
    # (0.008 x 8/2 + 0.992) (0.035 x 7/1 + 0.965) (0.001 x 56/2 + 0.999) at 1/2 um
    factor = 1.024 * 1.21 * 1.027
    size = {"w_um": 1.0, "l_um": 2.0, "fingers": 1}
    assert fast.mismatch_sigma(KIT, "nfet_01v8", size) == \
        pytest.approx(KIT.mismatch_avt("nfet_01v8") * factor / math.sqrt(2.0), rel=1e-9)


def test_offset_refers_the_mirror_through_its_gm_over_the_pair():
    # every device of the made-up table has gm/ID 25, and at the balance both
    # sides carry half the tail, so the mirror adds its mismatch in full
    found = devices()
    balance = fast.balance(Table(), found, fast.OTA_A, 1e-6, 1.8, 0.9)
    pair = math.hypot(fast.mismatch_sigma(KIT, "pfet_01v8_lvt", found["M13"]),
                      fast.mismatch_sigma(KIT, "pfet_01v8_lvt", found["M14"]))
    mirror = math.sqrt(2) * fast.mismatch_sigma(KIT, "nfet_01v8", found["M15"])
    assert fast.ota_sigma(KIT, balance, found, fast.OTA_A) == pytest.approx(math.hypot(pair, mirror), rel=1e-4)


def test_sigma_of_unequal_pair():
    avt = KIT.mismatch_avt("pfet")
    assert fast.pair_sigma(KIT, "pfet", 120.0, 80.0) == pytest.approx(avt * math.sqrt(1 / 120 + 1 / 80))
    with pytest.raises(FiglioError):
        fast.pair_sigma(KIT, "pfet", 0.0, 80.0)


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

def test_trip_in_weak_inversion_is_the_slope_times_the_log_of_the_width_ratio():
    # both sides carry half the tail, so the narrow side needs ln(6/4) more
    balance = fast.balance(Table(), devices(), fast.OTA_A, 1e-6, 1.8, 0.9)
    assert balance.narrow_a == pytest.approx(0.5e-6, rel=1e-6)
    assert balance.trip_v == pytest.approx(SLOPE_V * math.log(6 / 4), rel=1e-4)


def test_wider_ratio_gives_larger_trip():
    assert fast.built_in_trip(Table(), devices(8, 4), fast.OTA_A, 1e-6, 1.8, 0.9) > \
        fast.built_in_trip(Table(), devices(6, 4), fast.OTA_A, 1e-6, 1.8, 0.9)


@pytest.mark.parametrize("wide, narrow", [(4, 4), (3, 4)])
def test_pair_that_would_idle_high_is_refused(wide, narrow):
    with pytest.raises(FiglioError, match="must be wider"):
        fast.built_in_trip(Table(), devices(wide, narrow), fast.OTA_A, 1e-6, 1.8, 0.9)


def test_pair_of_unlike_fingers_is_refused():
    found = devices()
    found["M13"] = {**found["M13"], "w_um": 2.0, "fingers": 12}
    with pytest.raises(FiglioError, match="more fingers of the same size"):
        fast.built_in_trip(Table(), found, fast.OTA_A, 1e-6, 1.8, 0.9)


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


def test_missing_device_is_refused():
    found = devices()
    del found["M14"]
    with pytest.raises(FiglioError, match="no device M14"):
        fast.built_in_trip(Table(), found, fast.OTA_A, 1e-6, 1.8, 0.9)


# ----------------------------------------------------------------------------
# Output of a fast OTA
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [(5.0, 10.0), (10.0, 5.0)])
def test_gates_narrower_than_the_tables_are_read_at_the_narrowest_width(widths):
    assert fast._finger(Table(widths), "nfet", 1.0) == 5.0
    assert fast._finger(Table(widths), "nfet", 10.0) == 10.0


def test_output_holds_at_its_rails():
    ota = comparator()
    top = ota.full_c / ota.charge_c
    # at rest the mirror sinks more than the narrow side gives, and far past
    # the trip the narrow side gives more than the mirror sinks
    assert ota.rates(0.0, ota.rest_v, 0.0, 0.0)[1] == 0.0
    assert ota.rates(0.0, ota.rest_v, 0.5, 0.0)[1] < 0.0
    assert ota.rates(0.3, ota.rest_v - 0.2, top, 0.0)[1] == 0.0
    assert ota.rates(0.3, ota.rest_v - 0.2, top / 2, 0.0)[1] > 0.0


def test_delay_falls_as_fb_falls_faster():
    ota = comparator()
    assert fast.ramp_delay(ota, 20e6) < fast.ramp_delay(ota, 2e6)


def test_slow_crossing_is_refused_or_never_fires():
    # FB creeping past the trip at 1 mV/us leaves the output short of the
    # threshold after 2 us
    ota = comparator()
    with pytest.raises(FiglioError, match="does not reach the threshold of what it drives within 2000 ns"):
        fast.ramp_delay(ota, 1e3)
    assert fast.ramp_delay(ota, 1e3, never=True) == math.inf
    assert fast.ramp_delay(ota, 20e6, never=True) == fast.ramp_delay(ota, 20e6)


def test_coupling_capacitor_shortens_the_delay_while_vout_falls():
    still = fast.ramp_delay(comparator(0.5e-12), 5e6, 0.0)
    falling = fast.ramp_delay(comparator(0.5e-12), 5e6, -10e6)
    assert falling < still
    # without the capacitor the fall of VOUT does nothing
    assert fast.ramp_delay(comparator(), 5e6, -10e6) == pytest.approx(fast.ramp_delay(comparator(), 5e6, 0.0))


def test_step_of_fb_charges_the_output_with_the_tail_less_the_mirrors_lag():
    # The whole tail moves to the narrow side at once. The diode, in weak
    # inversion, discharges its own node as I0 / (1 + t / tau), tau =
    # C S / I0, and the mirror sinks that: tail T - C S ln(1 + T / tau) = Q.
    ota = comparator()
    start = ota.split(0.0)[1]
    tau = ota.c_diode_f * SLOPE_V / start
    expected = brentq(lambda t: ota.tail_a * t - ota.c_diode_f * SLOPE_V * math.log(1 + t / tau) - ota.charge_c,
                      1e-12, 1e-6)
    assert fast.ramp_delay(ota, 1e12) == pytest.approx(expected, rel=0.01)


def test_firing_span_reaches_vout_just_past_what_mgpd_carries_there():
    ota = comparator()
    table, found = Table(), devices()
    most = table.density(1.8, 0.5) * 5e-6
    below = fast.firing(table, found, ota, most * 0.999, 10e-6, 2.7, 1.8)
    above = fast.firing(table, found, ota, most * 1.001, 10e-6, 2.7, 1.8)
    assert below.span_c < ota.full_c - ota.charge_c
    assert above.span_c == pytest.approx(ota.full_c - ota.charge_c, rel=1e-6)


def test_threshold_below_the_idle_output_is_refused():
    class Low(Table):
        def point(self, kind, w, l, vgs, vds, vsb):
            return {**super().point(kind, w, l, vgs, vds, vsb), "vth_v": 0.01}

    found = devices()
    with pytest.raises(FiglioError, match="lies below the idle output"):
        fast.comparator(Low(), found, fast.OTA_A, fast.DRIVEN_A, 1e-6, 2.7, 1.8, 0.9)


# ----------------------------------------------------------------------------
# Fast loop
# ----------------------------------------------------------------------------

# M0's answer at a transconductance of 1 mS
def linear(step):
    return 1e-3 * step


def test_fast_loop_excursion_by_capacitance_and_by_fast_path():
    # 20 ns delay, 5 uA into 5 pF moves G by 20 mV; 1 mS times that is 20 uA,
    # plus 80 uA injected: 100 uA, over 10 pF for 20 ns is 200 mV, or 100 mV
    # through a 1 mS fast path, the smaller
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, 0.15)
    assert found.gate_step_v == pytest.approx(20e-3)
    assert found.imbalance_a == pytest.approx(100e-6)
    assert found.excursion_v == pytest.approx(0.1)
    assert found.inside


def test_fast_loop_just_past_the_window_is_outside():
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, 0.1 - 1e-6)
    assert not found.inside
    found = fast.fast_loop(20e-9, 5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, 0.1 + 1e-6)
    assert found.inside


def test_fast_loop_takes_the_smaller_bound_in_either_order():
    # C_out bound below the fast-path bound, then the reverse
    by_cap = fast.fast_loop(20e-9, 0.0, 5e-12, linear, 1e-4, 100e-6, 40e-12, 1.0)
    assert by_cap.excursion_v == pytest.approx(100e-6 * 20e-9 / 40e-12)
    by_path = fast.fast_loop(20e-9, 0.0, 5e-12, linear, 1e-2, 100e-6, 40e-12, 1.0)
    assert by_path.excursion_v == pytest.approx(100e-6 / 1e-2)


@pytest.mark.parametrize("args", [
    (0.0, 5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, 0.1),
    (20e-9, -5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, 0.1),
    (20e-9, 5e-6, 5e-12, linear, 1e-3, 80e-6, 0.0, 0.1),
    (20e-9, 5e-6, 5e-12, linear, 1e-3, 80e-6, 10e-12, float("nan")),
    (20e-9, 5e-6, 5e-12, lambda step: -1e-6, 1e-3, 80e-6, 10e-12, 0.1),
    (20e-9, 5e-6, 5e-12, lambda step: float("nan"), 1e-3, 80e-6, 10e-12, 0.1),
])
def test_fast_loop_refuses_garbled_input(args):
    with pytest.raises(FiglioError):
        fast.fast_loop(*args)


# ----------------------------------------------------------------------------
# Release of the load
# ----------------------------------------------------------------------------

class Flat:
    """M0 that carries the same current at any VSG and VSD."""

    def __init__(self, current_a):
        self.current_a = current_a

    def current(self, vsg, vsd):
        return self.current_a

    def vsg_for(self, current_a):
        return 1.0


def network(c_par_f=10e-12, c_load_f=0.0):
    # a divider of 2 Tohm, no C_f, C_ff or Cgd, and Cc behind 1 Pohm: VOUT
    # sees C_out alone and FB half of it
    return Loop(ea_gm_s=1e-12, ea_r_ohm=1e15, ea_c_f=0.0, pass_c_gate_f=1e-12, r1_ohm=1e12, r2_ohm=1e12,
                c_par_f=c_par_f, cc_f=1e-15, rc_ohm=1e15, c_load_f=c_load_f)


def flat_release(follow=0.5, loop=None, trip_v=25e-3, rates=None):
    # 160 uA falls at 10 uA/ns over 16 ns; MPD fires 100 uA plus follow of M0's 160 uA
    def reaction(rate):
        if rates is not None:
            rates.append(rate)
        return 5e-9
    return fast.release(Flat(160e-6 + 1.8 / 2e12), loop or network(), 2.7, 1.8, 1e-15, 160e-6, 16e-9, trip_v,
                        reaction, 0.0, 100e-6, follow, after_s=1e-9)


def test_release_peaks_where_mpd_fires_on_a_flat_m0():
    # VOUT = S t^2 / 2 C with S = 10 uA/ns and C = 10 pF: FB (half of it)
    # reaches 25 mV at 10 ns, rising at 5 mV/ns; MPD fires 5 ns later at
    # 112.5 mV and sinks 100 + 80 uA, more than the 150 uA of excess then
    rates = []
    found = flat_release(rates=rates)
    assert found.crossing_s == pytest.approx(10e-9, rel=1e-3)
    assert rates[0] == pytest.approx(5e6, rel=1e-3)
    assert found.firing_s == pytest.approx(15e-9, rel=1e-3)
    assert found.sink_a == pytest.approx(180e-6, rel=1e-6)
    assert found.peak_v == pytest.approx(112.5e-3, rel=0.01)
    assert found.peak_s == pytest.approx(15e-9, rel=0.01)
    assert found.firings == 1


def test_release_whose_crossing_never_fires_keeps_rising():
    # OTA B too slow to fire: no firing, and VOUT rises through the whole
    # 16 ns edge and the 1 ns after it, S t^2 / 2 C = 144.5 mV at 17 ns
    found = fast.release(Flat(160e-6 + 1.8 / 2e12), network(), 2.7, 1.8, 1e-15, 160e-6, 16e-9, 25e-3,
                         lambda rate: math.inf, 0.0, 100e-6, 0.5, after_s=1e-9)
    assert found.firings == 0
    assert math.isnan(found.firing_s) and found.crossing_s == pytest.approx(10e-9, rel=1e-3)
    assert found.peak_s == pytest.approx(17e-9, rel=0.01)
    assert found.peak_v == pytest.approx(10e-6 / 1e-9 * 17e-9 ** 2 / 2 / 10e-12 - 10e-6 / 1e-9 * 1e-9 ** 2 / 2 / 10e-12,
                                         rel=0.02)


def test_release_without_msd_sinks_the_mirror_alone_and_keeps_rising():
    found = flat_release(follow=0.0)
    assert found.sink_a == pytest.approx(100e-6, rel=1e-6)
    assert found.peak_v > 112.5e-3 * 1.1
    assert found.peak_s == pytest.approx(17e-9, rel=0.01)


def test_release_share_of_m0_that_would_latch_is_refused():
    with pytest.raises(FiglioError, match="latch"):
        flat_release(follow=1.0)


@pytest.mark.parametrize("loop, trip_v, follow", [
    (network(c_par_f=-1e-12), 25e-3, 0.5),
    (network(c_par_f=0.0), 25e-3, 0.5),
    (network(), float("nan"), 0.5),
    (network(), -25e-3, 0.5),
    (network(), 25e-3, -0.5),
])
def test_release_refuses_garbled_input(loop, trip_v, follow):
    with pytest.raises(FiglioError):
        flat_release(follow, loop, trip_v)


def test_follow_share_is_msd_over_m0_times_mpd_over_mrd():
    found = {"MSD": {"w_um": 10.0, "l_um": 0.5, "fingers": 11}, "MPD": {"w_um": 5.0, "l_um": 0.5, "fingers": 8},
             "MRD": {"w_um": 5.0, "l_um": 0.5, "fingers": 1}}
    assert fast.follow_share(found, 1800.0) == pytest.approx(110 / 1800 * 8)
    with pytest.raises(FiglioError):
        fast.follow_share(found, 0.0)


# ----------------------------------------------------------------------------
# Cycling of the two fast paths
# ----------------------------------------------------------------------------

class Exponential:
    """M0 in weak inversion: 1 uA at VSG 1 V, an e-fold per SLOPE_V, at any VSD."""

    def current(self, vsg, vsd):
        return 1e-6 * math.exp((vsg - 1.0) / SLOPE_V)

    def vsg_for(self, current_a):
        return 1.0 + SLOPE_V * math.log(current_a / 1e-6)


def test_answers_of_m0_rise_and_fall_along_its_curve():
    # a 40 mV step, one e-fold, from 10 uA: up to 27.18 uA as G falls, down
    # to 3.68 uA as it rises, where gm alone would give 10 uA either way
    rise, fall = fast.answers(Exponential(), 10e-6, 0.9)
    assert rise(0.04) == pytest.approx(10e-6 * (math.e - 1), rel=1e-9)
    assert fall(0.04) == pytest.approx(10e-6 * (1 - 1 / math.e), rel=1e-9)
    assert rise(0.0) == pytest.approx(0.0, abs=1e-15) and fall(0.0) == pytest.approx(0.0, abs=1e-15)


def cycle(follow=0.5, most_a=1e-3, pass_a=10e-6, inject_a=80e-6, firing_a=40e-6, g_fast_s=1e-3, window_v=0.15,
          curve=None, vsd_v=0.9, c_out_f=10e-12):
    # 20 ns of 10 uA into 5 pF moves G by 40 mV, one e-fold of Exponential
    return fast.cycle(20e-9, 20e-9, 10e-6, 10e-6, 5e-12, curve or Exponential(), vsd_v, g_fast_s, inject_a,
                      firing_a, follow, most_a, pass_a, c_out_f, window_v)


def test_cycle_takes_m0s_answer_from_its_curve_in_both_senses():
    # up: 17.18 uA from M0 plus 80 uA, 97.18 uA through the 1 mS fast path
    # (below 20 ns over 10 pF); down: MPD sinks 40 uA plus half of the
    # 3.68 uA M0 is left with, and M0 falls by 6.32 uA: 48.16 uA, through
    # half the fast path, 96.3 mV
    found = cycle(window_v=0.09)
    up = 10e-6 * (math.e - 1) + 80e-6
    assert found.up.gate_step_v == pytest.approx(0.04)
    assert found.up.imbalance_a == pytest.approx(up, rel=1e-6)
    assert found.up.excursion_v == pytest.approx(up / 1e-3, rel=1e-6)
    down = 40e-6 + 0.5 * 10e-6 / math.e + 10e-6 * (1 - 1 / math.e)
    assert found.down.inject_a == pytest.approx(45e-6, rel=1e-9)
    assert found.down.imbalance_a == pytest.approx(down, rel=1e-6)
    assert found.down.excursion_v == pytest.approx(min(down * 20e-9 / 10e-12, down / 0.5e-3), rel=1e-6)
    assert found.past_b_v == pytest.approx(up / 1e-3 - 0.09, rel=1e-6)
    assert found.past_a_v == pytest.approx(down / 0.5e-3 - 0.09, rel=1e-6)
    assert found.cycles


def test_mpd_at_the_bound_of_m25_no_longer_follows_m0():
    # 1 mA in M0: MPD would sink 540 uA, M25 lets through 200 uA, held while
    # M0 falls to 368 uA; M0's 632 uA fall counts in full, against the whole
    # 1 mS fast path
    found = cycle(most_a=200e-6, pass_a=1e-3, window_v=1.0)
    down = 200e-6 + 1e-3 * (1 - 1 / math.e)
    assert found.down.inject_a == pytest.approx(200e-6)
    assert found.down.imbalance_a == pytest.approx(down, rel=1e-6)
    assert found.down.excursion_v == pytest.approx(down / 1e-3, rel=1e-6)


def test_mpd_leaves_the_bound_of_m25_as_m0_falls_below_it():
    # at 400 uA the bound holds at the start (540 uA), not at the end
    # (40 + 184 uA), so the imbalance ends at 224 uA plus M0's 632 uA fall
    found = cycle(most_a=400e-6, pass_a=1e-3, window_v=1.0)
    down = 40e-6 + 0.5 * 1e-3 / math.e + 1e-3 * (1 - 1 / math.e)
    assert found.down.inject_a == pytest.approx(400e-6)
    assert found.down.imbalance_a == pytest.approx(down, rel=1e-6)
    assert found.down.excursion_v == pytest.approx(down / 1e-3, rel=1e-6)


@pytest.mark.parametrize("most_a", [600e-6, 2e-3])
def test_mpd_below_the_bound_follows_m0_whatever_the_bound(most_a):
    found = cycle(most_a=most_a, pass_a=1e-3, window_v=1.0)
    down = 40e-6 + 0.5 * 1e-3 / math.e + 1e-3 * (1 - 1 / math.e)
    assert found.down.inject_a == pytest.approx(540e-6)
    assert found.down.imbalance_a == pytest.approx(down, rel=1e-6)
    assert found.down.excursion_v == pytest.approx(down / 0.5e-3, rel=1e-6)


def test_paths_just_past_each_others_trips_are_refused_and_just_inside_pass():
    # both firings move VOUT by 100 mV over C_out: M0 answers nothing on a
    # flat curve, and its fast path is 1 nS
    flat = Flat(100e-6)
    args = dict(follow=0.0, inject_a=50e-6, firing_a=50e-6, g_fast_s=1e-9, curve=flat, c_out_f=10e-12)
    inside = cycle(window_v=0.1 + 1e-6, **args)
    assert not inside.cycles
    fast.check_cycle(inside, "tt 3.6 V, 0 mA, 0 pF")
    past = cycle(window_v=0.1 - 1e-6, **args)
    assert past.cycles
    with pytest.raises(FiglioError, match=r"MPD and MGPU at tt 3.6 V, 0 mA, 0 pF carry VOUT .* past OTA A's "
                                          r"trip.*: the fast paths cycle") as caught:
        fast.check_cycle(past, "tt 3.6 V, 0 mA, 0 pF")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("inject_a, firing_a", [(50e-6, 30e-6), (30e-6, 50e-6)])
def test_one_path_past_the_other_trip_alone_is_no_cycle(inject_a, firing_a):
    # one firing moves VOUT by 100 mV, the other by 60 mV, in either order
    found = cycle(follow=0.0, inject_a=inject_a, firing_a=firing_a, g_fast_s=1e-9, curve=Flat(100e-6),
                  window_v=0.075)
    assert sorted((found.past_a_v, found.past_b_v)) == pytest.approx([-0.015, 0.025])
    assert not found.cycles


@pytest.mark.parametrize("changes", [
    dict(follow=-0.1),
    dict(follow=1.0),
    dict(pass_a=float("nan")),
    dict(pass_a=-100e-6),
    dict(c_out_f=0.0),
    dict(most_a=0.0),
    dict(most_a=float("nan")),
    dict(vsd_v=-0.9),
    dict(firing_a=-40e-6),
])
def test_cycle_refuses_garbled_input(changes):
    with pytest.raises(FiglioError):
        cycle(**changes)


def test_switch_passes_its_table_current_at_vin():
    # M25 of one 1 um finger, read at the tables' narrowest 5 um: 10 nA
    # exp(0.2 / SLOPE_V) / 0.5 per um at VSG 0.7 V
    found = {"M25": {"w_um": 1.0, "l_um": 0.5, "fingers": 1}}
    assert fast.switch_current(Table(), found, "M25", 0.7) == pytest.approx(0.02e-6 * math.exp(5), rel=1e-9)
    with pytest.raises(FiglioError):
        fast.switch_current(Table(), found, "M25", 0.0)
    with pytest.raises(FiglioError):
        fast.switch_current(Table(), found, "MPD", 0.7)
