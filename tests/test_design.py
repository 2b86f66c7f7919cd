# ============================================================================
# tests/test_design.py   Hand equations of figlio_ldo against hand figures
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT, lookup
from test_fast import Table as CoreTable, devices as core_devices
from figlio import FiglioError
from figlio.design import fast as fast_ota
from figlio.design import bias, ldo
from figlio.design.loop import (Case, Loop, Response, cases, exact, poles, ramp_droop, transfer, two_pole,
                                worst_case, zeros)
from figlio.design.ota import five_transistor_ota, offset_sigma, symmetrical_ota

TWO_PI = 2 * math.pi


class FakeTable:
    """A gm/ID lookup of one pfet, linear in VGS between the points below."""
    VGS    = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    ID_W   = [0.0, 0.5, 5.0, 20.0, 40.0, 60.0, 80.0]      # uA/um
    GM_ID  = [30.0, 24.0, 12.0, 6.0, 4.0, 3.0, 2.5]       # 1/V
    GM_GDS = [50.0, 50.0, 40.0, 30.0, 25.0, 20.0, 18.0]
    CGG    = [1.0, 1.2, 1.6, 2.0, 2.0, 2.0, 2.0]          # fF/um
    CGD    = [0.3, 0.3, 0.3, 0.4, 0.5, 0.5, 0.5]          # fF/um
    FINGER = 10.0

    def point(self, device, w, l, vgs, vds, vsb):
        if w != self.FINGER:
            raise FiglioError(f"the gm/ID tables hold no finger width of {w:g} um")

        def at(values):
            return float(np.interp(vgs, self.VGS, values))
        return {"gm_id": at(self.GM_ID), "id_w_ua_per_um": at(self.ID_W), "gm_gds": at(self.GM_GDS),
                "ft_hz": 1e9, "cgg_ff_per_um": at(self.CGG), "cgd_ff_per_um": at(self.CGD), "vth_v": 0.8}

    def width_for(self, device, current_a, gm_id, w, l, vds, vsb):
        vgs = float(np.interp(gm_id, self.GM_ID[::-1], self.VGS[::-1]))
        return current_a / (self.point(device, w, l, vgs, vds, vsb)["id_w_ua_per_um"] * 1e-6)


class FakeKit:
    """Sheet resistances of one poly body at three (corner, temperature) pairs."""
    NAME     = "sky130"
    PASSIVES = ("nom", "low", "high")
    SHEETS   = {("low", 125.0): 250.0, ("high", -40.0): 400.0, ("nom", 27.0): 300.0}

    def sheet_resistance(self, name, corner, temp):
        if name != "poly" or (corner, float(temp)) not in self.SHEETS:
            raise FiglioError(f"no sheet of {name} at {corner} and {temp} C")
        return self.SHEETS[(corner, float(temp))]


# ----------------------------------------------------------------------------
# Error amplifier and fast OTAs
# ----------------------------------------------------------------------------

def test_symmetrical_ota_at_one_point():
    amp = symmetrical_ota(50e-6, 2.0, [0.5e-6, 0.3e-6], 0.4e-12, 6e-6)
    assert amp.gm_s == pytest.approx(2 * 50e-6, rel=1e-9)
    assert amp.gain == pytest.approx(100e-6 / 0.8e-6, rel=1e-3)                  # 125
    assert amp.gain_db == pytest.approx(41.938, rel=1e-3)
    assert amp.pole_hz == pytest.approx(0.8e-6 / (TWO_PI * 0.4e-12), rel=1e-3)   # 318.3 kHz
    assert amp.gbw_hz == pytest.approx(39.789e6, rel=1e-3)                       # 100 uS / (2 pi 0.4 pF)
    assert amp.slew_v_per_s == pytest.approx(2 * 6e-6 / 0.4e-12, rel=1e-3)       # 30 V/us


def test_five_transistor_ota_at_one_point():
    amp = five_transistor_ota(40e-6, [0.1e-6, 0.1e-6], 0.1e-12, 2e-6)
    assert amp.gain == pytest.approx(200, rel=1e-3)                              # 40 / 0.2
    assert amp.gain_db == pytest.approx(46.02, rel=1e-3)
    assert amp.gbw_hz == pytest.approx(40e-6 / (TWO_PI * 0.1e-12), rel=1e-3)     # 63.66 MHz
    assert amp.slew_v_per_s == pytest.approx(2e-6 / 0.1e-12, rel=1e-3)           # 20 V/us


def test_offset_sigma_of_pair_alone_and_with_load():
    # pair: sqrt(2) 12 mV um / sqrt(530 um2) = 0.7371 mV
    assert offset_sigma(12e-3, 530.0) == pytest.approx(0.7371e-3, rel=1e-3)
    # load term 2 (0.5 x 8.2 mV um)^2 / 100 um2 = 3.362e-7 V2; pair term 5.434e-7 V2
    assert offset_sigma(12e-3, 530.0, 8.2e-3, 100.0, 0.5) == pytest.approx(math.sqrt(8.796e-7), rel=1e-3)


@pytest.mark.parametrize("call, message", [
    (lambda: symmetrical_ota("fast", 2.0, [1e-6], 1e-12, 1e-6),  "not a number"),
    (lambda: symmetrical_ota(50e-6, 2.0, 5e-6, 1e-12, 1e-6),     "list of conductances"),
    (lambda: symmetrical_ota(50e-6, 2.0, [], 1e-12, 1e-6),       "no conductance"),
    (lambda: symmetrical_ota(50e-6, 2.0, [0.0], 1e-12, 1e-6),    "add up to zero"),
    (lambda: symmetrical_ota(50e-6, 2.0, [1e-6], 1e-12, -1e-6),  "tail current must be positive"),
    (lambda: offset_sigma(12e-3, -4.0),                          "pair gate area must be positive"),
    (lambda: offset_sigma(12e-3, True),                          "not a number"),
])
def test_bad_amplifier_input_is_refused(call, message):
    with pytest.raises(FiglioError, match=message):
        call()


# ----------------------------------------------------------------------------
# Loop gain, two-pole picture
# ----------------------------------------------------------------------------

FULL_LOAD = Loop(ea_gm_s=50e-6, ea_r_ohm=20e6, ea_c_f=0.2e-12, pass_c_gate_f=1.3e-12,
                 r1_ohm=45e3, r2_ohm=45e3, c_par_f=2e-12, cc_f=5e-12, rc_ohm=0.0,
                 pass_gm_s=0.1, pass_gds_s=3e-3, load_a=10e-3, c_load_f=0.0)

# hand figures of FULL_LOAD: G has 1/20 MOhm and 1.5 pF, VOUT has
# 3 mS + 1 / 90 kOhm = 3.0111 mS and 2 pF; the load is a current sink
G_G, C_G, G_O, C_O, CC, GM0 = 0.05e-6, 1.5e-12, 3e-3 + 1 / 90e3, 2e-12, 5e-12, 0.1
A0 = 0.5 * 50e-6 * 20e6 * GM0 / G_O                                              # 16605
P1 = 1 / (20e6 * (C_G + CC * (1 + GM0 / G_O)) + (C_O + CC) / G_O) / TWO_PI      # Miller split
P2 = (G_G * C_O + G_O * C_G + CC * (G_G + G_O + GM0)) / (C_G * C_O + CC * (C_G + C_O)) / TWO_PI
Z_RHP = GM0 / CC / TWO_PI                                                        # 3.183 GHz


def test_two_pole_poles_and_zero_without_rc():
    picture = two_pole(FULL_LOAD)
    assert picture.dc_gain == pytest.approx(A0, rel=1e-3)
    assert picture.dominant_hz == pytest.approx(P1, rel=1e-3)
    assert picture.nondominant_hz == pytest.approx(P2, rel=1e-3)
    assert picture.zero_hz == pytest.approx(Z_RHP, rel=1e-3)
    assert not picture.zero_lhp
    assert math.isinf(picture.rc_pole_hz)


def test_two_pole_unity_and_phase_margin_without_rc():
    picture = two_pole(FULL_LOAD)
    unity = A0 * P1
    margin = 180 - math.degrees(math.atan(unity / P1) + math.atan(unity / P2) + math.atan(unity / Z_RHP))
    assert picture.unity_hz == pytest.approx(unity, rel=1e-3)
    assert picture.phase_margin_deg == pytest.approx(margin, rel=1e-3)


def test_rc_zero_and_pole_at_8_kohm():
    picture = two_pole(replace(FULL_LOAD, rc_ohm=8e3))
    # 0.1 S / (5 pF (1 - 800)) lies in the left half plane at 3.984 MHz
    assert picture.zero_lhp
    assert picture.zero_hz == pytest.approx(0.1 / (5e-12 * 799) / TWO_PI, rel=1e-3)
    s2 = C_G * C_O + CC * (C_G + C_O) + CC * 8e3 * (G_G * C_O + G_O * C_G)
    s3 = CC * 8e3 * C_G * C_O
    assert picture.rc_pole_hz == pytest.approx(s2 / s3 / TWO_PI, rel=1e-3)


@pytest.mark.parametrize("rc, lhp", [(9.9, False), (10.1, True)])
def test_rc_either_side_of_one_over_gm0(rc, lhp):
    picture = two_pole(replace(FULL_LOAD, rc_ohm=rc))
    # 0.1 S / (5 pF x 0.01) = 2e12 rad/s on either side
    assert picture.zero_lhp is lhp
    assert picture.zero_hz == pytest.approx(2e12 / TWO_PI, rel=1e-3)


def test_lhp_zero_adds_phase_and_rhp_zero_removes_it():
    below = two_pole(replace(FULL_LOAD, rc_ohm=9.9))
    above = two_pole(replace(FULL_LOAD, rc_ohm=10.1))
    assert above.phase_margin_deg > below.phase_margin_deg


def test_poles_without_rc_are_the_roots_of_the_quadratic():
    # s0 + s1 s + s2 s^2 of FULL_LOAD
    s0 = G_G * G_O
    s1 = G_G * C_O + G_O * C_G + CC * (G_G + G_O + GM0)
    s2 = C_G * C_O + CC * (C_G + C_O)
    root = math.sqrt(s1 ** 2 - 4 * s0 * s2)
    low, high = 2 * s0 / (s1 + root), (s1 + root) / (2 * s2)                     # 46.1 Hz, 4.03 GHz
    found = poles(FULL_LOAD)
    assert [r.hz for r in found] == pytest.approx([low / TWO_PI, high / TWO_PI], rel=1e-6)
    assert not any(r.complex for r in found) and all(r.lhp for r in found)
    # the zero gm0 / Cc lies in the right half plane
    zero, = zeros(FULL_LOAD)
    assert zero.hz == pytest.approx(Z_RHP, rel=1e-6) and not zero.lhp


def test_closed_form_valid_where_poles_are_real_and_apart():
    picture = two_pole(FULL_LOAD)
    # p2 = 4.03 GHz against 0.77 MHz of unity gain
    assert picture.valid and picture.why == ""


@pytest.mark.parametrize("changes, why", [
    # no load and 100 pF: p2 0.56 MHz below twice the 0.76 MHz of unity gain
    ({"pass_gm_s": 0.45e-3, "pass_gds_s": 5e-6, "load_a": 0.0, "c_load_f": 100e-12, "rc_ohm": 8e3},
     "p2 below 2 x unity gain"),
    # full load with Rc: the two upper poles form a pair at 331 MHz, Q 1.24
    ({"rc_ohm": 8e3}, "complex poles"),
])
def test_closed_form_invalid_is_reported(changes, why):
    picture = two_pole(replace(FULL_LOAD, **changes))
    assert not picture.valid
    assert picture.why == why


def test_complex_pair_is_one_root_with_its_q():
    pair = [r for r in poles(replace(FULL_LOAD, rc_ohm=8e3)) if r.complex]
    assert len(pair) == 1
    assert pair[0].q == pytest.approx(1.24, abs=0.01)


def test_transfer_with_cgd_and_fb_capacitance_at_1_mhz():
    # Cgd 0.3 pF of Cgg 1.3 pF runs from G to VOUT; 0.1 pF at FB sees 22.5 kOhm
    loop = replace(FULL_LOAD, rc_ohm=8e3, pass_c_gd_f=0.3e-12, c_fb_f=0.1e-12)
    s = 2j * math.pi * 1e6
    bridge = s * CC / (1 + s * CC * 8e3) + s * 0.3e-12
    a, b = G_G + s * (C_G - 0.3e-12), G_O + s * C_O
    hand = 0.5 * 50e-6 * (GM0 - bridge) / (a * b + bridge * (a + b + GM0)) / (1 + s * 22.5e3 * 0.1e-12)
    assert transfer(loop, 1e6)[0] == pytest.approx(hand, rel=1e-9)


def test_cgd_above_cgg_is_refused():
    with pytest.raises(FiglioError, match="exceeds its gate capacitance"):
        transfer(replace(FULL_LOAD, pass_c_gd_f=1.31e-12), 1e6)


# ----------------------------------------------------------------------------
# Loop gain, exact evaluation
# ----------------------------------------------------------------------------

def test_exact_one_pole_one_zero_loop_matches_its_hand_solution():
    # at no load without node capacitance and Rc the loop gain is
    # beta gm (gm0 - s Cc) / (g_g g_o + s Cc (g_g + g_o + gm0)), zero at 14.3 MHz
    loop = replace(FULL_LOAD, ea_c_f=0.0, pass_c_gate_f=0.0, c_par_f=0.0, pass_gm_s=0.45e-3,
                   pass_gds_s=5e-6, load_a=0.0)
    gm0, g_o = 0.45e-3, 5e-6 + 1 / 90e3
    drive, total = 0.5 * 50e-6, G_G + g_o + gm0
    w = math.sqrt(((drive * gm0) ** 2 - (G_G * g_o) ** 2) / (CC ** 2 * (total ** 2 - drive ** 2)))
    margin = 180 - math.degrees(math.atan(w * CC / gm0) + math.atan(w * CC * total / (G_G * g_o)))
    response = exact(loop)
    assert response.dc_gain == pytest.approx(drive * gm0 / (G_G * g_o), rel=1e-3)   # 13966
    assert response.unity_hz == pytest.approx(w / TWO_PI, rel=1e-4)
    assert response.phase_margin_deg == pytest.approx(margin, rel=1e-4)
    assert margin < 88


def test_transfer_at_1_mhz_matches_the_determinant():
    # no load, where Cc with Rc carries 7 % of gm0 at 1 MHz
    loop = replace(FULL_LOAD, rc_ohm=8e3, pass_gm_s=0.45e-3, pass_gds_s=5e-6, load_a=0.0)
    gm0, g_o = 0.45e-3, 5e-6 + 1 / 90e3
    s = 2j * math.pi * 1e6
    y_c = s * CC / (1 + s * CC * 8e3)
    a, b = G_G + s * C_G, g_o + s * C_O
    hand = 0.5 * 50e-6 * (gm0 - y_c) / (a * b + y_c * (a + b + gm0))
    assert transfer(loop, 1e6)[0] == pytest.approx(hand, rel=1e-3)


def test_exact_follows_two_pole_picture_where_poles_are_apart():
    loop = replace(FULL_LOAD, rc_ohm=8e3)
    picture, response = two_pole(loop), exact(loop)
    assert response.unity_hz == pytest.approx(picture.unity_hz, rel=0.03)
    assert response.phase_margin_deg == pytest.approx(picture.phase_margin_deg, abs=1.5)


def test_loop_gain_below_unity_is_refused():
    with pytest.raises(FiglioError, match="never reaches unity"):
        exact(replace(FULL_LOAD, ea_gm_s=1e-12))


@pytest.mark.parametrize("field, value, message", [
    ("cc_f",      -1e-12, "Cc must be positive"),
    ("pass_gm_s", "big",  "M0 transconductance is not a number"),
    ("load_a",    -1e-3,  "load current must not be negative"),
    ("r2_ohm",    0.0,    "R2 must be positive"),
])
def test_bad_loop_input_is_refused(field, value, message):
    with pytest.raises(FiglioError, match=message):
        two_pole(replace(FULL_LOAD, **{field: value}))


# ----------------------------------------------------------------------------
# Load and capacitance cases
# ----------------------------------------------------------------------------

POINTS = {0.0: (0.45e-3, 5e-6, 1.3e-12, 0.0), 10e-3: (0.1, 3e-3, 1.3e-12, 0.0)}


def test_four_cases_in_order_with_their_pass_points():
    found = cases(FULL_LOAD, POINTS)
    assert [(case.load_a, case.c_load_f) for case in found] == \
        [(0.0, 0.0), (0.0, 100e-12), (10e-3, 0.0), (10e-3, 100e-12)]
    # no load: 5 uS + 1 / 90 kOhm at VOUT, gain 0.5 x 1000 x 0.45 mS / 16.111 uS
    assert found[0].exact.dc_gain == pytest.approx(0.5 * 1000 * 0.45e-3 / 16.111e-6, rel=1e-3)
    assert found[2].exact.dc_gain == pytest.approx(A0, rel=1e-3)


def test_missing_pass_point_is_refused():
    with pytest.raises(FiglioError, match="no pass-device point at 10 mA"):
        cases(FULL_LOAD, {0.0: POINTS[0.0]})


def test_garbled_pass_point_is_refused():
    with pytest.raises(FiglioError, match="is not \\(gm, gds, Cgg, Cgd\\)"):
        cases(FULL_LOAD, {0.0: (0.45e-3, 5e-6), 10e-3: POINTS[10e-3]})


def response(margin):
    return Response(dc_gain=1e3, unity_hz=1e6, phase_margin_deg=margin)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_case_is_least_margin_in_either_order(order):
    picture = two_pole(FULL_LOAD)
    both = [Case(0.0, 100e-12, picture, response(48.0)), Case(10e-3, 0.0, picture, response(71.0))]
    assert worst_case([both[i] for i in order]).exact.phase_margin_deg == 48.0


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

def test_pass_device_for_10_ma_at_2_7_v():
    m0 = ldo.size_pass_device(FakeTable(), 1.8, gm_id=6.0, finger_um=10.0, l_um=0.5)
    # gm/ID 6 sits at VSG 1.5 V and 20 uA/um: 10 mA / 20 uA/um = 500 um
    assert m0.width_um == pytest.approx(500.0, rel=1e-3)
    assert m0.vsg_v == pytest.approx(1.5, rel=1e-3)
    assert m0.vsd_v == pytest.approx(0.9, rel=1e-9)
    assert m0.gm_s == pytest.approx(6.0 * 10e-3, rel=1e-3)
    assert m0.gds_s == pytest.approx(60e-3 / 30, rel=1e-3)
    assert m0.c_gate_f == pytest.approx(2.0e-15 * 500, rel=1e-3)
    assert m0.c_gd_f == pytest.approx(0.4e-15 * 500, rel=1e-3)
    assert m0.finger_um == 10.0


def test_pass_device_in_whole_fingers():
    # 10.1 mA at 20 uA/um asks for 505 um, which takes 51 fingers of 10 um
    m0 = ldo.size_pass_device(FakeTable(), 1.8, 6.0, 10.0, 0.5, current_a=10.1e-3)
    assert m0.width_um == pytest.approx(510.0, rel=1e-9)
    assert m0.gm_id > 6.0


def test_pass_point_between_table_points():
    point = ldo.pass_point(FakeTable(), 500.0, 6.25e-3, 10.0, 0.5, 0.9, 2.4)
    # 12.5 uA/um lies halfway from VGS 1.0 to 1.5
    assert point.vsg_v == pytest.approx(1.25, rel=1e-3)
    assert point.gm_s == pytest.approx(9.0 * 6.25e-3, rel=1e-3)
    assert point.gds_s == pytest.approx(56.25e-3 / 35, rel=1e-3)
    assert point.c_gate_f == pytest.approx(1.8e-15 * 500, rel=1e-3)


@pytest.mark.parametrize("floor, fits", [(1.19, True), (1.21, False)])
def test_pass_device_vsg_against_gate_floor(floor, fits):
    # M0 needs VSG 1.5 V; VIN 2.7 V leaves 2.7 - floor
    if fits:
        assert ldo.size_pass_device(FakeTable(), 1.8, 6.0, 10.0, 0.5, gate_floor_v=floor).vsg_v == \
            pytest.approx(1.5, rel=1e-3)
    else:
        with pytest.raises(FiglioError, match="carries less than 10 mA"):
            ldo.size_pass_device(FakeTable(), 1.8, 6.0, 10.0, 0.5, gate_floor_v=floor)


class TableWithoutGain(FakeTable):
    def point(self, device, w, l, vgs, vds, vsb):
        point = super().point(device, w, l, vgs, vds, vsb)
        del point["gm_gds"]
        return point


def test_table_point_missing_a_figure_is_refused():
    with pytest.raises(FiglioError, match="lacks gm_gds"):
        ldo.size_pass_device(TableWithoutGain(), 1.8, 6.0, 10.0, 0.5)


def test_table_without_width_lookup_is_refused():
    with pytest.raises(FiglioError, match="no method width_for"):
        ldo.size_pass_device(object(), 1.8, 6.0, 10.0, 0.5)


def test_pass_device_at_a_finger_width_the_table_lacks_is_refused():
    with pytest.raises(FiglioError, match="no finger width of 7 um"):
        ldo.size_pass_device(FakeTable(), 1.8, 6.0, 7.0, 0.5)


def test_vout_above_vin_is_refused():
    with pytest.raises(FiglioError, match="no drop across M0"):
        ldo.size_pass_device(FakeTable(), 2.8, 6.0, 10.0, 0.5)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vout, r1, r2, beta", [(1.8, 45e3, 45e3, 0.5), (1.2, 15e3, 45e3, 0.75)])
def test_divider_for_each_kit_output(vout, r1, r2, beta):
    network = ldo.divider(vout, 20e-6, 325.0)
    # R1 = (VOUT - 0.9 V) / 20 uA, R2 = 0.9 V / 20 uA
    assert network.r1_ohm == pytest.approx(r1, rel=1e-3)
    assert network.r2_ohm == pytest.approx(r2, rel=1e-3)
    assert network.beta == pytest.approx(beta, rel=1e-3)
    assert network.squares_r2 == pytest.approx(45e3 / 325, rel=1e-3)              # 138.5


@pytest.mark.parametrize("vout, fits", [(0.91, True), (0.9, False)])
def test_divider_vout_against_vref(vout, fits):
    if fits:
        assert ldo.divider(vout, 20e-6, 325.0).r1_ohm == pytest.approx(0.01 / 20e-6, rel=1e-3)
    else:
        with pytest.raises(FiglioError, match="must exceed VREF"):
            ldo.divider(vout, 20e-6, 325.0)


def test_divider_current_at_a_corner():
    # 1.8 V / (300 squares x 250 ohm)
    assert ldo.divider_current(FakeKit(), "poly", 300.0, 1.8, "low", 125) == \
        pytest.approx(24e-6, rel=1e-3)


CORNERS = [("ff_hot", "ff", 125, "low"), ("ss_cold", "ss", -40, "high")]


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]])
def test_lowest_sheet_in_either_order(corners):
    corner, sheet = ldo.lowest_sheet(FakeKit(), "poly", corners)
    assert corner[0] == "ff_hot" and sheet == 250.0


def test_garbled_corner_is_refused():
    with pytest.raises(FiglioError, match="must be \\(name, process, temp, res\\)"):
        ldo.lowest_sheet(FakeKit(), "poly", [("ff_hot", "ff", 125)])


# ----------------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------------

def test_quiescent_from_bias_ratio_and_divider():
    # (15 + 10 + 5 + 2) uA x 0.5 + 20 uA
    assert ldo.quiescent(0.5, 20e-6) == pytest.approx(36e-6, rel=1e-3)


def test_quiescent_with_the_fast_otas_drawn_through_m0():
    # (15 + 5 + 2) uA x 0.5 from VIN, 7 uA of the OTAs and their reference, and 20 uA
    assert ldo.quiescent(0.5, 20e-6, 7e-6) == pytest.approx(38e-6, rel=1e-3)
    with pytest.raises(FiglioError, match="fast OTA current must not be negative"):
        ldo.quiescent(0.5, 20e-6, -1e-6)


# ----------------------------------------------------------------------------
# Trip points
# ----------------------------------------------------------------------------

SIGMA = math.sqrt(3e-3 ** 2 + 3e-3 ** 2)                                         # 4.243 mV


@pytest.mark.parametrize("beta, budget, drop", [(0.5, 10e-3, 5e-3), (0.75, 15e-3, 7.5e-3)])
def test_trip_point_and_plan_budget_of_each_kit(beta, budget, drop):
    trip = ldo.trip_point(3e-3, 3e-3, beta, 1.0, 10e-3, budget_v=budget)
    # drop = beta x 1 mV/mA x 10 mA
    assert trip.drop_v == pytest.approx(drop, rel=1e-3)
    assert trip.trip_v == pytest.approx(3 * SIGMA + drop, rel=1e-3)             # 17.73 / 20.23 mV
    assert trip.margin_sigma == pytest.approx((budget - drop) / SIGMA, rel=1e-3)  # 1.18 / 1.77
    assert not trip.met


@pytest.mark.parametrize("budget, met", [(17.73e-3, True), (17.72e-3, False)])
def test_trip_budget_either_side_of_three_sigma(budget, met):
    assert ldo.trip_point(3e-3, 3e-3, 0.5, 1.0, 10e-3, budget_v=budget).met is met


@pytest.mark.parametrize("bound, fits", [(61e-3, True), (60e-3, False)])
def test_latest_trip_against_undershoot_bound(bound, fits):
    # fires at the latest after (17.73 + 12.73) mV at FB, 60.91 mV at VOUT
    if fits:
        trip = ldo.trip_point(3e-3, 3e-3, 0.5, 1.0, 10e-3, undershoot_v=bound)
        assert trip.latest_vout_v == pytest.approx((6 * SIGMA + 5e-3) / 0.5, rel=1e-3)
    else:
        with pytest.raises(FiglioError, match="past the undershoot bound"):
            ldo.trip_point(3e-3, 3e-3, 0.5, 1.0, 10e-3, undershoot_v=bound)


@pytest.mark.parametrize("args, message", [
    ((3e-3, 3e-3, 1.5, 1.0),  "exceeds 1"),
    ((-3e-3, 3e-3, 0.5, 1.0), "OTA offset sigma must not be negative"),
    ((3e-3, None, 0.5, 1.0),  "EA offset sigma is not a number"),
])
def test_bad_trip_input_is_refused(args, message):
    with pytest.raises(FiglioError, match=message):
        ldo.trip_point(*args)


# ----------------------------------------------------------------------------
# Droop
# ----------------------------------------------------------------------------

SLOPE = 10e-3 / 1e-6                                                             # 1e4 A/s
T_END = 200e-9


def fast(wp_hz, c_out=2e-12):
    """The fast-path conductance that puts wp = g_f / C_out at wp_hz."""
    return TWO_PI * wp_hz * c_out


def test_fast_path_of_gate_divider():
    # 20 mS x 5.3 pF / (5.3 pF + 3.2 pF)
    assert ldo.fast_path(20e-3, 5.3e-12, 3.2e-12) == pytest.approx(12.47e-3, rel=1e-3)


def test_droop_critically_damped():
    # wp = 4 wu makes s^2 + wp s + wp wu a double root at r = -2 wu
    wu = TWO_PI * 1e6
    r = -2 * wu
    hand = SLOPE / 2e-12 * ((1 - math.exp(r * T_END)) / r ** 2 + T_END * math.exp(r * T_END) / r)
    sag = ldo.droop(1e6, fast(4e6), 2e-12)
    assert sag.end_v == pytest.approx(hand, rel=1e-3)
    assert sag.settled_v == pytest.approx(SLOPE / (2e-12 * 4 * wu * wu), rel=1e-3)
    assert sag.open_end_v == pytest.approx(SLOPE * T_END ** 2 / (2 * 2e-12), rel=1e-3)   # 100 V


def test_droop_underdamped():
    # wp = wu: damping 0.5, ringing at wu sqrt(3)/2
    wu = TWO_PI * 1e6
    wd = wu * math.sqrt(3) / 2
    shape = 1 - math.exp(-wu * T_END / 2) * (math.cos(wd * T_END) + wu / (2 * wd) * math.sin(wd * T_END))
    assert ldo.droop(1e6, fast(1e6), 2e-12).end_v == pytest.approx(SLOPE / (2e-12 * wu * wu) * shape,
                                                                   rel=1e-3)


def test_droop_overdamped():
    # wp = 10 wu: real roots of s^2 + 10 wu s + 10 wu^2
    wu = TWO_PI * 1e6
    r1, r2 = wu * (-5 + math.sqrt(15)), wu * (-5 - math.sqrt(15))
    shape = (1 / (10 * wu * wu) + math.exp(r1 * T_END) / (r1 * (r1 - r2))
             + math.exp(r2 * T_END) / (r2 * (r2 - r1)))
    assert ldo.droop(1e6, fast(10e6), 2e-12).end_v == pytest.approx(SLOPE / 2e-12 * shape, rel=1e-3)


def test_droop_starts_as_capacitor_alone():
    # within 0.1 ns the fast root, 8.9 wu, has moved VOUT by well under 1 %
    sag = ldo.droop(1e6, fast(10e6), 2e-12, window_s=0.1e-9, points=11)
    assert sag.droop_v[0] == pytest.approx(0.0, abs=1e-12)
    assert sag.end_v == pytest.approx(SLOPE * 0.1e-9 ** 2 / (2 * 2e-12), rel=0.01)
    assert sag.end_v == pytest.approx(sag.open_end_v, rel=0.01)


def test_droop_window_past_edge_is_refused():
    with pytest.raises(FiglioError, match="outlasts"):
        ldo.droop(1e6, fast(10e6), 2e-12, window_s=1.1e-6)


def test_integrated_droop_of_the_fast_path_alone():
    # With the EA at 1 pS and no Rc, G follows VOUT through Cc alone: M0
    # answers with gm0 Cc / (Cc + Cg) = 2 mS x 5 / 6.5, and VOUT carries
    # C_out plus Cc in series with Cg, 2 pF + 1.154 pF. Beside the 3.011 mS
    # at VOUT that is an RC of 0.5554 ns over 200 ns:
    # v = S / g (t - tau (1 - exp(-t / tau))).
    loop = replace(FULL_LOAD, ea_gm_s=1e-12, pass_gm_s=2e-3)
    g = 2e-3 * 5 / 6.5 + G_O
    tau = (C_O + CC * C_G / (CC + C_G)) / g
    hand = SLOPE / g * (T_END - tau * (1 - math.exp(-T_END / tau)))              # 0.5683 V
    sag = ramp_droop(loop, 10e-3, 1e-6, T_END)
    assert sag.end_v == pytest.approx(hand, rel=2e-3)
    assert sag.peak_v == pytest.approx(sag.end_v, rel=1e-9)


class LineCurve:
    """M0 as a straight line through 20 uA at VSG 0.8 V and VSD 0.9 V."""
    GM, GDS = 20e-3, 0.5e-3

    def current(self, vsg, vsd):
        return 20e-6 + self.GM * (vsg - 0.8) + self.GDS * (vsd - 0.9)

    def vsg_for(self, current_a):
        return 0.8 + (current_a - 20e-6) / self.GM


def test_large_droop_of_a_straight_m0_is_the_linear_droop():
    # no clipping, C_fb 0 and R1 + R2 drawing the 20 uA: the two integrations meet
    loop = replace(FULL_LOAD, r1_ohm=45e3, r2_ohm=45e3, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS,
                   rc_ohm=8e3, pass_c_gd_f=0.3e-12)
    linear = ramp_droop(loop, 10e-3, 1e-6, T_END)
    large = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0)
    assert linear.end_v > 0.05
    assert large.window_v == pytest.approx(linear.end_v, rel=5e-3)


def test_large_droop_deepens_when_the_ea_is_clipped():
    loop = replace(FULL_LOAD, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS, rc_ohm=8e3)
    free = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0)
    clipped = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=0.1e-6)
    assert clipped.peak_v > 1.5 * free.peak_v


def test_large_droop_with_a_small_capacitance_at_fb_meets_the_divider_alone():
    # 0.01 fF at FB puts its pole at 1 / (22.5 kOhm x 0.01 fF), far above the loop
    loop = replace(FULL_LOAD, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS, rc_ohm=8e3)
    alone = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0)
    held = ldo.large_droop(LineCurve(), replace(loop, c_fb_f=1e-17), 2.7, 1.8, slew_a=1.0)
    assert held.peak_v == pytest.approx(alone.peak_v, rel=1e-3)


def test_large_droop_with_c_ff_feeds_more_of_vout_to_the_ea():
    # C_ff across R1 hands the EA all of a fast VOUT step rather than half
    loop = replace(FULL_LOAD, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS, rc_ohm=8e3, c_fb_f=0.1e-12)
    plain = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0)
    fed = ldo.large_droop(LineCurve(), replace(loop, cff_f=2e-12), 2.7, 1.8, slew_a=1.0)
    assert fed.peak_v < plain.peak_v


def test_large_droop_starts_with_the_current_drawn_from_vout():
    # a standing sink moves M0's starting point up its curve, not VOUT
    loop = replace(FULL_LOAD, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS, rc_ohm=8e3)
    sunk = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0, sink_a=10e-6)
    assert abs(sunk.droop_v[0]) < 1e-9
    with pytest.raises(FiglioError, match="current drawn from VOUT must not be negative"):
        ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=1.0, sink_a=-1e-6)


def _firing(gate_a, inject_a):
    table, found = CoreTable(), core_devices()
    ota = fast_ota.comparator(table, found, fast_ota.OTA_A, fast_ota.DRIVEN_A, 1e-6, 2.7, 1.8, 0.9, 0.5e-12)
    return fast_ota.firing(table, found, ota, gate_a, inject_a, 2.7, 1.8)


def test_large_droop_with_ota_a_fires_after_its_delay_and_is_shallower():
    loop = replace(FULL_LOAD, pass_gm_s=LineCurve.GM, pass_gds_s=LineCurve.GDS, rc_ohm=8e3, c_fb_f=0.3e-12,
                   cff_f=2e-12)
    plain = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=9.6e-6)
    firing = _firing(5e-6, 5e-6)
    helped = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=9.6e-6, enhance=firing)
    assert math.isnan(plain.delay_s) and plain.firings == 0
    assert helped.firings >= 1
    assert helped.crossing_s < helped.firing_s
    assert helped.delay_s == pytest.approx(helped.firing_s - helped.crossing_s)
    assert helped.crossing_fb_rate_v_per_s > 0 and helped.crossing_vout_rate_v_per_s > 0
    assert helped.early_v < plain.early_v and helped.peak_v < plain.peak_v
    # a path that fires without current leaves the droop as it was
    idle = ldo.large_droop(LineCurve(), loop, 2.7, 1.8, slew_a=9.6e-6, enhance=replace(firing, gate_a=0.0,
                                                                                       inject_a=0.0))
    assert idle.early_v == pytest.approx(plain.early_v, rel=1e-3)


def test_large_droop_window_past_edge_is_refused():
    with pytest.raises(FiglioError, match="outlasts"):
        ldo.large_droop(LineCurve(), FULL_LOAD, 2.7, 1.8, 5e-6, window_s=1.1e-6)


def test_integrated_droop_window_past_edge_is_refused():
    with pytest.raises(FiglioError, match="outlasts"):
        ramp_droop(FULL_LOAD, 10e-3, 1e-6, 1.1e-6)


# ----------------------------------------------------------------------------
# Injector
# ----------------------------------------------------------------------------

def test_slew_time_of_gate():
    # 0.5 V x (1.5 pF + 5 pF) / 10 uA
    assert ldo.slew_time(0.5, 1.5e-12, 5e-12, 10e-6) == pytest.approx(325e-9, rel=1e-3)


@pytest.mark.parametrize("delay, slew, charge", [
    (50e-9, 400e-9, 1e4 / 2 * (1e-12 - 0.95e-6 ** 2)),                   # EA keeps the slope
    (50e-9, 2e-6,   1e4 / 2 * 1e-12 - 5e3 / 2 * 0.95e-6 ** 2),           # EA at 10 mA / 2 us
    (1.2e-6, 400e-9, 1e4 / 2 * 1e-12),                                   # EA too late for the edge
])
def test_deficit_charge(delay, slew, charge):
    assert ldo.deficit_charge(10e-3, 1e-6, delay, slew) == pytest.approx(charge, rel=1e-3)


def test_injector_ratio_beside_the_letter():
    mpu = ldo.injector(4.875e-10, 1e-6, 500.0, 60.0)
    # 0.4875 mA at 60 uA/um is 8.125 um, and 500 / 8.125 = 61.54
    assert mpu.current_a == pytest.approx(0.4875e-3, rel=1e-3)
    assert mpu.width_um == pytest.approx(8.125, rel=1e-3)
    assert mpu.m0_per_mpu == pytest.approx(61.54, rel=1e-3)
    assert mpu.letter_m0_per_mpu == 60.0


def test_injector_without_charge_is_refused():
    with pytest.raises(FiglioError, match="deficit charge must be positive"):
        ldo.injector(0.0, 1e-6, 500.0, 60.0)


# ----------------------------------------------------------------------------
# Specification and report
# ----------------------------------------------------------------------------

def test_limits_of_sky130(kit):
    spec = ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml")
    assert len(spec.corners) == 9
    assert spec.corners[0] == ("tt", "tt", 27.0, "nom")
    assert ("ff_hot", "ff", 125.0, "low") in spec.corners
    assert spec.load_reg_ohm == 1.0
    assert spec.undershoot_v == pytest.approx(0.1, rel=1e-9)
    assert spec.quiescent_a == pytest.approx(60e-6, rel=1e-9)


def test_limits_without_row_is_refused(kit, tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(FiglioError, match="no row load_regulation"):
        ldo.limits(kit, path)


@pytest.mark.parametrize("case, message", [("spec_garbled", "garbled"), ("spec_absent", "missing")])
def test_bad_limits_file_is_refused(kit, case, message):
    with pytest.raises(FiglioError, match=message):
        ldo.limits(kit, CASES / f"{case}.toml")


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

HAND = ROOT / "designs" / "sky130" / "hand.toml"


@pytest.mark.parametrize("name, kind", [("sky130", bias.ReferenceCell), ("sg13g2", bias.BiasCell)])
def test_committed_designs_are_read(name, kind):
    design, cell = ldo.read_design(ROOT / "designs" / name / "hand.toml")
    assert design.pass_finger_um == 10.0
    assert isinstance(cell, kind)


@pytest.mark.parametrize("old, new, message", [
    ("cc_f             = 8e-12\n", "", "missing cc_f"),
    ("cc_f             = 8e-12", 'cc_f = "big"', "cc_f is not a number"),
    ("cc_f             = 8e-12", "cc_f = -5e-12", "cc_f must be positive"),
    ("rc_ohm           = 20e3", "rc_ohm = -1.0", "rc_ohm must not be negative"),
    ("cc_f             = 8e-12", "cc_f = 5e-12\ncolour = 1", "unknown colour"),
    ('divider_resistor = "high_po"', "divider_resistor = 3", "not a resistor name"),
    ("[reference]", "[referencing]", "missing bias or reference, unknown referencing"),
    ("second_share    = 0.25", "second_share    = 1.5", "second_share must lie from 0 up to 1"),
    ("nfet_fingers    = 2", "nfet_fingers    = 1.5", "nfet_fingers must be a whole number"),
    ("cc_f             = 8e-12", "cc_f = = 5", "garbled"),
])
def test_bad_design_file_is_refused(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "hand.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(FiglioError, match=message):
        ldo.read_design(path)


def test_missing_design_file_is_refused(tmp_path):
    with pytest.raises(FiglioError, match="missing"):
        ldo.read_design(tmp_path / "hand.toml")


# ----------------------------------------------------------------------------
# Worst values over corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_least_or_greatest_in_either_order(order):
    margins = [ldo.Figure("loop_pm_deg", 34.4, "ss_hot", "3.6v_0ma_100pf"),
               ldo.Figure("loop_pm_deg", 43.7, "tt", "2.7v_0ma_100pf")]
    currents = [ldo.Figure("quiescent_ua", 50.3, "ff_hot", "3.6v"),
                ldo.Figure("quiescent_ua", 35.4, "tt", "3.6v")]
    assert ldo.worst([margins[i] for i in order], "loop_pm_deg").corner == "ss_hot"
    assert ldo.worst([currents[i] for i in order], "quiescent_ua").corner == "ff_hot"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_tie_goes_by_corner_name(order):
    tied = [ldo.Figure("loop_pm_deg", 40.0, "ss_hot", "a"), ldo.Figure("loop_pm_deg", 40.0, "ff_cold", "a")]
    assert ldo.worst([tied[i] for i in order], "loop_pm_deg").corner == "ff_cold"


@pytest.mark.parametrize("figures, name, message", [
    ([ldo.Figure("loop_pm_deg", 40.0, "tt", "a")], "colour", "no sense is known"),
    ([ldo.Figure("loop_pm_deg", 40.0, "tt", "a")], "quiescent_ua", "no value of the figure"),
    ([ldo.Figure("loop_pm_deg", math.nan, "tt", "a")], "loop_pm_deg", "not finite"),
])
def test_bad_worst_question_is_refused(figures, name, message):
    with pytest.raises(FiglioError, match=message):
        ldo.worst(figures, name)


# ----------------------------------------------------------------------------
# One design at three corners of the tables
# ----------------------------------------------------------------------------

THREE = ("tt", "ff_hot", "ss_cold")


@pytest.fixture(scope="module")
def three(tables, kit):
    spec = ldo.limits(kit, ROOT / "signoff" / "ldo_sky130.limits.toml")
    corners = tuple(corner for corner in spec.corners if corner[0] in THREE)
    design, cell = ldo.read_design(HAND)
    found = {name: lookup(tables, "sky130", name) for name in THREE}
    forward = ldo.evaluate(kit, found, design, cell, replace(spec, corners=corners))
    backward = ldo.evaluate(kit, found, design, cell, replace(spec, corners=corners[::-1]))
    return {"spec": spec, "corners": corners, "design": design, "cell": cell, "tables": found,
            "forward": forward, "backward": backward}


def figures_of(lines):
    return dict(line.split(" = ", 1) for line in lines)


def test_worst_values_do_not_depend_on_corner_order(three):
    assert ldo.report(three["forward"]) == ldo.report(three["backward"])


def test_one_m0_for_every_corner(three):
    design = three["design"]
    widths = {name: ldo.size_pass_device(three["tables"][name], 1.8, design.pass_gm_id, design.pass_finger_um,
                                         design.pass_l_um).width_um for name in THREE}
    assert len(set(widths.values())) == 3
    assert three["forward"].design["pass_width_um"] == max(widths.values())
    assert three["forward"].design["pass_sized_at"] == max(widths, key=widths.get)


def test_phase_margin_is_least_over_corners_vin_loads_and_cl(three):
    margins = [figure for figure in three["forward"].figures if figure.name == "loop_pm_deg"]
    assert len(margins) == len(THREE) * len(ldo.VINS_V) * len(ldo.LOADS_A) * len(ldo.CAPS_F)
    least = min(margins, key=lambda figure: figure.value)
    figures = figures_of(ldo.report(three["forward"]))
    assert float(figures["loop_pm_deg"]) == pytest.approx(least.value, rel=1e-3)
    assert figures["loop_pm_deg_at"] == f"{least.corner} {least.case}"


def test_corner_detail_marks_invalid_closed_form(three, kit):
    # the committed design has C_f and C_ff, which the closed form leaves out
    committed = figures_of(ldo.report(three["forward"], "tt"))
    assert committed["two_pole_pm_deg_2.7v_10ma_0pf"].endswith("invalid: C_f and C_ff left out")
    # without them the closed form holds at 10 mA and 0 pF, not at no load and 100 pF
    plain = replace(three["design"], cf_f=0.0, cff_f=0.0)
    evaluation = ldo.evaluate(kit, three["tables"], plain, three["cell"], replace(three["spec"], corners=three["corners"]))
    figures = figures_of(ldo.report(evaluation, "tt"))
    assert figures["two_pole_pm_deg_2.7v_0ma_100pf"].endswith("invalid: p2 below 2 x unity gain")
    assert "invalid" not in figures["two_pole_pm_deg_2.7v_10ma_0pf"]


def test_bias_worst_at_its_target(three):
    figures = figures_of(ldo.report(three["forward"]))
    assert float(figures["bias_ua"]) == pytest.approx(three["design"].bias_a * 1e6, rel=1e-3)


def test_report_for_corner_outside_specification_is_refused(three):
    with pytest.raises(FiglioError, match="corner ff_warm is not in the specification"):
        ldo.report(three["forward"], "ff_warm")


def test_evaluation_without_a_table_is_refused(three, kit):
    partial = {name: table for name, table in three["tables"].items() if name != "ss_cold"}
    with pytest.raises(FiglioError, match="no gm/ID table for corner ss_cold"):
        ldo.evaluate(kit, partial, three["design"], three["cell"], replace(three["spec"], corners=three["corners"]))


class UnknownKit(FakeKit):
    NAME = "nokit"


def test_evaluation_for_unknown_kit_is_refused(three):
    with pytest.raises(FiglioError, match="no VOUT for kit nokit"):
        ldo.evaluate(UnknownKit(), three["tables"], three["design"], three["cell"], three["spec"])
